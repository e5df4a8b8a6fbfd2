#!/usr/bin/env python3
"""Reruns the osc bench's extracted runs at one current with the time step
and the run length changed, which leave the circuit as it is, and prints
idd_ua, f_khz and settle_pct of each, with the least and greatest mean of
idd over one nominal period in the bench's window. It shows how far the
figures of the extracted block depend on the run rather than on the circuit.

    signoff sim signoff/osc.toml osc --at io=20n,1n --samples 0 --out build/x
    python3 doc/studies/extracted_idd/runs.py build/x/spec/osc [--current 1n]
"""
import argparse
import concurrent.futures
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from benches import osc_post  # noqa: E402
from benches import wave  # noqa: E402

RUNS = ROOT / "build/studies/extracted_idd"
# (time step as a share of the bench's, nominal cycles); the first is the bench
VARIANTS = ((1.0, 60), (0.7, 60), (0.5, 60), (1.0, 70), (1.0, 80))
TRAN = ".tran {0.01/fest} {cycles/fest} 0 {0.01/fest}"


def deck(text, step, cycles):
    """The bench deck with its step scaled and its length set; either line
    missing is an error, so a changed bench can't pass unaltered."""
    if text.count(TRAN) != 1 or len(re.findall(r"^\.param cycles=60$", text, re.M)) != 1:
        raise ValueError("the deck's .tran or cycles line is not the bench's")
    text = text.replace(TRAN, f".tran {{{0.01 * step}/fest}} {{cycles/fest}} 0 {{{0.01 * step}/fest}}")
    return re.sub(r"^\.param cycles=60$", f".param cycles={cycles}", text, flags=re.M)


def figures(path):
    record = wave.read_record(path, osc_post.COLUMNS)
    lines = dict(osc_post.figures(record))
    io, outputs = osc_post.cycles(record)
    start, stop = osc_post.window(record, io, outputs)
    period = 1 / (2.2e12 * io)
    edges = np.arange(start, stop - period / 2, period)
    means = [wave.window_mean(record["time"], record["idd"], a, a + period) for a in edges]
    return lines["idd_ua"], lines["f_khz"], lines["settle_pct"], 1e6 * min(means), 1e6 * max(means)


def one(job):
    label, source, step, cycles = job
    folder = RUNS / label / source.name / f"step{step:g}_cycles{cycles}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(source / "cells.spice", folder / "cells.spice")
    (folder / "run.sp").write_text(deck((source / "run.sp").read_text(), step, cycles))
    # signoff runs ngspice in HSPICE compatibility, as this does
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode or not (folder / "osc.txt").exists():
        return job, None
    return job, figures(folder / "osc.txt")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("runs", type=pathlib.Path, help="spec/osc folder of a signoff sim run")
    parser.add_argument("--current", default="20n", help="the bench's io value, as in the run folders' names")
    parser.add_argument("--label", default="run", help="folder name under build/studies/extracted_idd")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    sources = sorted(path for path in args.runs.glob(f"*_io_{args.current}") if (path / "run.sp").exists())
    if not sources:
        print(f"error: no *_io_{args.current} run in {args.runs}", file=sys.stderr)
        return 1
    jobs = [(args.label, source, step, cycles) for source in sources for step, cycles in VARIANTS]
    failed = 0
    with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
        for (_, source, step, cycles), result in pool.map(one, jobs):
            name = source.name.replace(f"_io_{args.current}", "")
            if result is None:
                failed += 1
                print(f"{name:8s} step {step:3.1f} cycles {cycles:3d}  simulation failed")
                continue
            idd, frequency, settle, least, greatest = result
            print(f"{name:8s} step {step:3.1f} cycles {cycles:3d}  idd_ua {idd:.4f}  f_khz {frequency:7.3f}"
                  f"  settle_pct {settle:7.2f}"
                  f"  one-period means {least:.3f} to {greatest:.3f} uA", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
