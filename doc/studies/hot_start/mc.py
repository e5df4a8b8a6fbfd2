import argparse

import numpy as np

from common import cell, osc_core

parser = argparse.ArgumentParser()
parser.add_argument("cell")
parser.add_argument("--io", type=float, default=20e-9)
parser.add_argument("--seeds", type=int, default=30)
args = parser.parse_args()

text = cell(args.cell)
name = args.cell.split(".")[0]
seeds = range(1, args.seeds + 1)
jobs = [(osc_core.run_bench, f"mc_{name}_{args.io * 1e9:g}n_s{seed}", text, "tt", args.io, seed) for seed in seeds]
results = osc_core.run_all(jobs)
alive = [figures for figures in results if osc_core.alive(figures)]
frequencies = np.array([figures["f_khz"] for figures in alive])
thd = np.array([max(figures["thd_pct_outi"], figures["thd_pct_outq"]) for figures in alive])
settled = sum(figures["settle_pct"] <= 5 for figures in results)
print(f"{name}: tt_mm {args.io * 1e9:g} nA, seeds 1 to {args.seeds}: {len(alive)} oscillate, {settled} settle within 5 %, "
      f"f {frequencies.min():.2f} to {frequencies.max():.2f} kHz, THD above 5 % in {int(np.sum(thd > 5))} of {len(alive)}, "
      f"worst THD {thd.max():.2f} %")
