#!/usr/bin/env python3
import argparse
import collections
import concurrent.futures
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[3]))

from analysis import amp_loop, spice  # noqa: E402

CHUNK = 128
KINDS = ("dead", "settle ", "THD x", "THD y", "1 % settling")


def run(cases, workers):
    chunks = [cases[k:k + CHUNK] for k in range(0, len(cases), CHUNK)]
    with concurrent.futures.ProcessPoolExecutor(workers) as pool:
        return [result for part in pool.map(amp_loop.simulate, chunks) for result in part]


def kinds(results):
    counts = collections.Counter()
    for result in results:
        for miss in result.misses:
            counts[next(kind for kind in KINDS if miss.startswith(kind)).strip()] += 1
    return ", ".join(f"{name} {count}" for name, count in sorted(counts.items())) or "none"


def by_corner(results):
    """Failing runs for each pair of e and x0."""
    counts = collections.Counter((result.case.e, result.case.x0) for result in results if result.misses)
    totals = collections.Counter((result.case.e, result.case.x0) for result in results)
    return {key: f"{counts[key]} of {totals[key]}" for key in sorted(totals)}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--draws", type=int, default=500)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(argv)

    sets = {
        "extremes": lambda detector: amp_loop.grid(amp_loop.EXTREMES, detector=detector),
        "full grid": lambda detector: amp_loop.grid(amp_loop.FULL, detector=detector),
        "full grid, power-up with c at -6": lambda detector: amp_loop.grid(
            amp_loop.FULL, starts=("c-low",), detector=detector),
        "full grid, power-up with z at +3": lambda detector: amp_loop.grid(
            amp_loop.FULL, starts=("z-high",), detector=detector),
        f"draws {arguments.draws}, seed {arguments.seed}": lambda detector: amp_loop.draws(
            arguments.draws, arguments.seed, detector=detector),
    }
    for name, make in sets.items():
        results = {detector: run(make(detector), arguments.workers) for detector in amp_loop.DETECTORS}
        headings, rows = amp_loop.summary_rows(results, group=1 if "power-up with" in name else 2)
        rows.append(["misses by kind"] + [kinds(figures) for figures in results.values()])
        print(name)
        print()
        print(spice.rst_table(headings, rows))
        print()
        if name == "full grid":
            corners = {detector: by_corner(figures) for detector, figures in results.items()}
            keys = list(corners["rectifier"])
            print("failing runs of the full grid by e and x0")
            print()
            print(spice.rst_table(["e", "x0"] + list(corners),
                                  [[f"{e:+.1f}", f"{x0:+.1f}"] + [corners[detector][(e, x0)] for detector in corners]
                                   for e, x0 in keys]))
            print()
    return 0


if __name__ == "__main__":
    sys.exit(main())
