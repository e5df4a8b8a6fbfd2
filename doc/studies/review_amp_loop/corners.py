#!/usr/bin/env python3
import argparse
import concurrent.futures
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import probe  # noqa: E402

CURRENTS = ("2n", "20n", "200n")


def one(corner, io, cycles):
    folder = probe.OUT / "corners" / f"{corner}_{io}_c{cycles}"
    record = probe.simulate(folder, corner, None, 3.3, io, cycles)
    lines = probe.figures(record, corner)
    swings = probe.envelope(record)
    final = float(np.mean(swings[-10:])) if swings.size >= 10 else 0.0
    settled = next((index for index in range(swings.size)
                    if np.all(np.abs(swings[index:] / final - 1) <= 0.01)), -1) if final else -1
    return corner, io, lines, final, settled


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--cycles", type=int, default=60)
    parser.add_argument("--workers", type=int, default=3)
    args = parser.parse_args(argv)
    jobs = [(corner, io, args.cycles) for corner in probe.CORNERS for io in CURRENTS]
    with concurrent.futures.ProcessPoolExecutor(args.workers) as pool:
        results = list(pool.map(one, *zip(*jobs)))

    print(f"{'corner':>8} {'io':>5} {'cycles':>6} {'f_khz':>8} {'settle':>6} {'g_reg':>6} {'tail_g':>6} "
          f"{'g_frac':>6} {'tail/2.6':>8} {'swing':>6} {'1%_cycle':>8}")
    for corner, io, lines, final, settled in results:
        print(f"{corner:>8} {io:>5} {lines['cycles'][0]:6.0f} {lines['f_khz'][0]:8.2f} {lines['settle_pct'][0]:6.2f} "
              f"{lines['g_reg'][0]:6.3f} {lines['tail_g'][0]:6.3f} {lines['g_frac'][0]:6.3f} "
              f"{lines['tail_g'][0] / 2.6:8.3f} {final:6.3f} {settled:8d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
