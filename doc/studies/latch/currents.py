#!/usr/bin/env python3
"""Reruns one run folder of `signoff sim ... recover --schematic` up to a
given time, with the drain currents of chosen devices and the voltages of
chosen nets saved, and prints both at a few times. A device is named by its
instance path below XDUT, as xf.xm6 or xka1."""
import argparse
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from analysis import spice  # noqa: E402


def device_kind(cells, path):
    """nfet or pfet of the kit device at an instance path, read from the schematic."""
    name = path.split(".")[-1]
    for line in cells.splitlines():
        if line.lower().startswith(name.lower() + " "):
            match = re.search(r"sky130_fd_pr__([np]fet_g5v0d10v5)", line)
            if match:
                return match.group(1)
    raise ValueError(f"no kit device {path} in the schematic")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="a run folder of signoff sim")
    parser.add_argument("--cells", type=pathlib.Path, help="schematic to use instead of the run's")
    parser.add_argument("--devices", nargs="+", default=[])
    parser.add_argument("--nets", nargs="+", default=[])
    parser.add_argument("--stop", type=float, required=True, help="end of the run, ms")
    parser.add_argument("--at", type=float, nargs="+", required=True, help="times printed, ms")
    args = parser.parse_args(argv)

    folder = ROOT / "build/studies/latch/currents" / args.run.resolve().name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(args.cells or args.run / "cells.spice", folder / "cells.spice")
    cells = (folder / "cells.spice").read_text()
    vectors = {}
    for path in args.devices:
        kind = device_kind(cells, path)
        vectors[path] = f"@m.xdut.{path}.msky130_fd_pr__{kind}[id]"
    for net in args.nets:
        vectors[net] = f"v(xdut.{net})"
    lines = []
    for line in (args.run / "run.sp").read_text().splitlines():
        if line.startswith(".tran "):
            words = line.split()
            words[2] = f"{args.stop}m"
            line = " ".join(words)
            lines.append(".save " + " ".join(vectors.values()))
        if line.startswith("wrdata "):
            lines.append("wrdata currents.txt " + " ".join(vectors.values()))
            continue
        lines.append(line)
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    record = folder / "currents.txt"
    if result.returncode or not record.exists():
        print(result.stdout[-3000:], result.stderr[-3000:])
        return 1

    columns = spice.read_wrdata(record)
    time = spice.pick(columns, "time", record)
    print("item" + "".join(f"{moment:>12.3f}" for moment in args.at) + "  (ms; currents in nA)")
    for name, vector in vectors.items():
        values = spice.pick(columns, vector, record)
        scale = 1e9 if name in args.devices else 1.0
        row = [scale * np.interp(1e-3 * moment, time, values) for moment in args.at]
        print(f"{name:12s}" + "".join(f"{value:12.4g}" for value in row))
    return 0


if __name__ == "__main__":
    sys.exit(main())
