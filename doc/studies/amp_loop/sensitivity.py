#!/usr/bin/env python3
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[3]))

from analysis import amp_loop, spice  # noqa: E402

STEPS = {"delta": (-0.04, -0.02, 0.02, 0.04), "d": (-0.05, 0.05), "x0": (-0.4, -0.2, 0.2, 0.4),
         "e": (-0.4, 0.4), "lag": (0.2, 0.4), "b2": (0.25,)}


def main():
    changes = [{}] + [{name: value} for name, values in STEPS.items() for value in values]
    rows = []
    for detector in amp_loop.DETECTORS:
        cases = [amp_loop.Case(detector=detector, start="kick", **change) for change in changes]
        for change, result in zip(changes, amp_loop.simulate(cases)):
            name, value = next(iter(change.items())) if change else ("nominal", 0.0)
            rows.append([detector, name, f"{value:+g}", f"{100 * (result.amplitude - 1):+.1f}",
                         amp_loop.number(result.g_reg), amp_loop.number(100 * result.thd_x, 2),
                         amp_loop.number(result.settle_cycle, 1), ", ".join(result.misses) or "pass"])
    print(spice.rst_table(["detector", "parameter", "value", "A / A_ref - 1 (%)", "g_reg", "THD x (%)",
                           "settled (periods)", "verdict"], rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
