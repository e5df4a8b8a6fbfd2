#!/usr/bin/env python3
"""Per-sample figures of the tt mismatch runs of the old and new cell, side by side."""
import csv
import pathlib
import re

RUNS = pathlib.Path(__file__).resolve().parent / "runs"


def samples(tree):
    table = {}
    for row in csv.DictReader(open(RUNS / f"sim_{tree}_mc" / "spec" / "values.csv")):
        match = re.search(r"sample (\d+)", row["where"])
        if match and row["row"].endswith("_mc"):
            table.setdefault(int(match.group(1)), {}).setdefault(row["row"], []).append(float(row["value"]))
    return table


old, new = samples("old"), samples("new")
print("sample  f old   f new   THD old (max)  THD new (max)")
changed = 0
for seed in sorted(old):
    fo, fn = old[seed]["freq_20n_mc"][0], new[seed]["freq_20n_mc"][0]
    to, tn = max(old[seed]["thd_20n_mc"]), max(new[seed]["thd_20n_mc"])
    flag = " *" if (fo > 0) != (fn > 0) else ""
    changed += bool(flag)
    print(f"{seed:6d} {fo:7.2f} {fn:7.2f} {to:13.2f} {tn:13.2f}{flag}")
alive = lambda table: [seed for seed in table if table[seed]["freq_20n_mc"][0] > 0]
print(f"start: old {len(alive(old))}, new {len(alive(new))}; samples that changed state {changed}")
both = [seed for seed in alive(old) if seed in alive(new)]
print("THD of samples alive in both, mean of max: old {:.2f} %, new {:.2f} %".format(
    sum(max(old[s]["thd_20n_mc"]) for s in both) / len(both), sum(max(new[s]["thd_20n_mc"]) for s in both) / len(both)))
