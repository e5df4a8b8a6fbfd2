#!/usr/bin/env python3
"""Output current of the F cell over the a1 range seen in oscillation, from out/hr_* and a static sweep."""
import pathlib
import re
import sys

import fout

HERE = pathlib.Path(__file__).resolve().parent
CAPS = {"ss": "low", "sf": "low", "ff": "high", "fs": "high", "tt": None}


def a1_range(tree, process, temperature, supply, io):
    name = HERE / "out" / f"hr_{tree}_{process}_{temperature}_{supply}_{io}.txt"
    for line in name.read_text().splitlines():
        if line.startswith("xdut.a1"):
            return tuple(float(word) for word in line.split()[1:4])
    raise ValueError(f"{name}: no a1 line")


def main(argv):
    tree, process, temperature, supply, io = argv
    low, mean, high = a1_range(tree, process, temperature, supply, io)
    current = float(io)
    curves = fout.sweep(tree, process, float(temperature), CAPS[process], float(supply), current,
                        start=1.2, stop=max(0.1, low - 0.1), step=-0.005)
    level = lambda x, voltage: fout.at(curves, x, voltage) / current
    gain = lambda voltage: -(fout.at(curves, 0.02, voltage) - fout.at(curves, -0.02, voltage)) / 0.04 / (2 * current)
    print(f"{tree} {process} {temperature} C {supply} V {current * 1e9:g} nA, a1 {low:.3f} to {high:.3f} V")
    for label, voltage in (("a1 min", low), ("a1 mean", mean), ("a1 max", high), ("1.0 V", 1.0)):
        print(f"  {label:8s} {voltage:6.3f} V  I(x=0) {level(0.0, voltage):.4f}  I(x=-0.4) {level(-0.4, voltage):.4f}  "
              f"I(x=+0.4) {level(0.4, voltage):.4f}  G {gain(voltage):.4f}  (I_O units)")
    swing = (level(0.0, high) - level(0.0, low)) / level(0.0, mean)
    peak = (level(-0.4, 1.0) - level(-0.4, low)) / level(-0.4, 1.0)
    print(f"  I(x=0) change over the a1 swing {100 * swing:.2f} %, I(x=-0.4) at a1 min {100 * peak:.2f} % below 1.0 V, "
          f"G at a1 mean {100 * (gain(mean) / gain(1.0) - 1):+.2f} % against 1.0 V")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
