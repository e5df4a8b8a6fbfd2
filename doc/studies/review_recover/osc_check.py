#!/usr/bin/env python3
import argparse
import concurrent.futures
import subprocess
import sys

import runs
from benches import osc_post, wave

OSC = runs.ROOT / "benches/osc.sp"


def deck(corner, io, seed):
    process, res, cap, rescap, temp, vdd = runs.CORNERS[corner]
    head = runs.deck(corner, "run_20", seed, [])
    head = head[:head.index(".include cells.spice")]
    return f"{head}.param io={io}\n.include cells.spice\n{OSC.read_text().split(chr(10), 1)[1]}"


def one(job):
    name, corner, io, seed = job
    folder = runs.RUNS / "osc" / name / f"{corner}_{io}_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    (folder / "cells.spice").write_text(runs.variant(name))
    (folder / "run.sp").write_text(deck(corner, io, seed))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode or not (folder / "osc.txt").exists():
        return job, "simulation failed"
    record = wave.read_record(folder / "osc.txt", osc_post.COLUMNS)
    return job, "  ".join(f"{key} {value:.4g}" for key, value in osc_post.figures(record))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("variants")
    parser.add_argument("corners")
    parser.add_argument("currents", help="comma list, for example 2n,20n")
    parser.add_argument("--seeds", default="0")
    args = parser.parse_args(argv)
    if "-" in args.seeds:
        low, high = map(int, args.seeds.split("-"))
        seeds = list(range(low, high + 1))
    else:
        seeds = [int(seed) for seed in args.seeds.split(",")]
    jobs = [(name, corner, io, seed) for name in args.variants.split(",") for corner in args.corners.split(",")
            for io in args.currents.split(",") for seed in seeds]
    with concurrent.futures.ProcessPoolExecutor(3) as pool:
        for (name, corner, io, seed), line in pool.map(one, jobs):
            print(f"{name:10s} {corner:12s} {io:5s} seed {seed:2d}  {line}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
