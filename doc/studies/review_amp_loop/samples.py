#!/usr/bin/env python3
import argparse
import concurrent.futures
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import probe  # noqa: E402


def one(corner, io, cycles, seed):
    tag = "nominal" if seed is None else f"seed_{seed}"
    folder = probe.OUT / "samples" / f"{corner}_{io}_c{cycles}" / tag
    record = probe.simulate(folder, corner, seed, 3.3, io, cycles)
    lines = probe.figures(record, corner)
    swings = probe.envelope(record)
    lines["swing"] = [float(np.mean(swings[-10:])) if swings.size >= 10 else 0.0]
    return seed, lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(probe.CORNERS), default="tt")
    parser.add_argument("--io", default="20n")
    parser.add_argument("--cycles", type=int, default=60)
    parser.add_argument("--seeds", type=int, default=30)
    parser.add_argument("--workers", type=int, default=3)
    args = parser.parse_args(argv)

    seeds = [None] + list(range(1, args.seeds + 1))
    with concurrent.futures.ProcessPoolExecutor(args.workers) as pool:
        results = dict(pool.map(one, *zip(*[(args.corner, args.io, args.cycles, seed) for seed in seeds])))

    nominal = results[None]["swing"][0]
    print(f"{'seed':>7} {'f_khz':>7} {'settle':>7} {'thd_max':>7} {'idd_ua':>7} {'g_reg':>6} {'tail_g':>6} "
          f"{'g_frac':>6} {'tail/2.6':>8} {'headroom':>8} {'A/A_nom':>7}")
    for seed in seeds:
        lines = results[seed]
        ratio = lines["swing"][0] / nominal
        print(f"{seed if seed else 'nominal':>7} {lines['f_khz'][0]:7.2f} {lines['settle_pct'][0]:7.2f} "
              f"{max(lines['thd_pct']):7.2f} {lines['idd_ua'][0]:7.3f} {lines['g_reg'][0]:6.3f} "
              f"{lines['tail_g'][0]:6.3f} {lines['g_frac'][0]:6.3f} {lines['tail_g'][0] / 2.6:8.3f} "
              f"{lines['headroom'][0]:8.3f} {ratio:7.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
