#!/usr/bin/env python3
"""Reruns one run of `signoff sim ... recover --schematic` with inner nets
saved, and prints them at a few times, to find where the block rests."""
import argparse
import pathlib
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from analysis import spice  # noqa: E402

NETS = ("gc", "gm", "gd", "kl", "z", "x1", "x2", "a1", "b1", "kn")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="a run folder of signoff sim")
    parser.add_argument("--cells", type=pathlib.Path, help="schematic to use instead of the run's")
    parser.add_argument("--nets", nargs="+", default=list(NETS))
    parser.add_argument("--points", type=int, default=24)
    parser.add_argument("--span", type=float, nargs=2, metavar=("START", "STOP"), help="times printed, in ms")
    args = parser.parse_args(argv)

    folder = ROOT / "build/studies/recover" / args.run.resolve().name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(args.cells or args.run / "cells.spice", folder / "cells.spice")
    deck = (args.run / "run.sp").read_text()
    probes = " ".join(f"v(xdut.{net})" for net in args.nets)
    lines = [line + " " + probes if line.startswith("wrdata ") else line for line in deck.splitlines()]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    record = folder / next(line.split()[1] for line in lines if line.startswith("wrdata "))
    if result.returncode or not record.exists():
        print(result.stdout[-2000:], result.stderr[-2000:])
        return 1

    columns = spice.read_wrdata(record)
    time = spice.pick(columns, "time", record)
    names = ["vdd", "io", "idd"] + [f"v(xdut.{net})" for net in args.nets]
    values = {name: spice.pick(columns, name, record) for name in names}
    print("t_ms     " + " ".join(f"{name.replace('v(xdut.', '').rstrip(')'):>8s}" for name in names))
    start, stop = (time[0], time[-1]) if args.span is None else (1e-3 * args.span[0], 1e-3 * args.span[1])
    for moment in np.linspace(start, stop, args.points):
        row = [np.interp(moment, time, values[name]) for name in names]
        row[1] *= 1e9
        row[2] *= 1e6
        print(f"{moment * 1e3:8.3f} " + " ".join(f"{value:8.4f}" for value in row))
    return 0


if __name__ == "__main__":
    sys.exit(main())
