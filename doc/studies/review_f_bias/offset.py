#!/usr/bin/env python3
"""F-cell balance point: the x at which I(M5) = I(M6), with OUT held at given voltages."""
import sys

import numpy as np

import fout
import review

CAPS = {"ss": "low", "sf": "low", "ff": "high", "fs": "high", "tt": None}


def deck(text, lines, voltages, paths):
    body = [fout.BIAS, "VSUP vdd 0 {vdd}", "IIO vdd io {io}", "XB vdd 0 io pb pcas nc2 fbias",
            "IX vdd x {io}", "XXS x x 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2",
            "IZ vdd z {io}", "XZS z z 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2",
            "VOUT out 0 0.5", "XF vdd 0 x z out pb pcas nc2 f_lp",
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    vectors = " ".join(f"@m.{path}.msky130_fd_pr__nfet_g5v0d10v5[id]" for path in paths)
    body.append(f"save all {vectors}")
    for index, voltage in enumerate(voltages):
        body += [f"alter @vout[dc] = {voltage}", "let low = 0.8 * @iio[dc]", "let high = 1.2 * @iio[dc]",
                 "let step = 0.002 * @iio[dc]", "dc IX $&low $&high $&step",
                 f"wrdata balance_{index}.txt {vectors} v(xf.t)", "destroy all"]
    body += [".endc", ".end"]
    return "\n".join(["* F cell balance"] + list(lines) + [text] + body) + "\n"


def balance(tree, process, temperature, supply, io, voltages):
    text = review.cell_text(tree)
    lines = review.point_header(process, temperature, CAPS[process], supply, io)
    paths = ["xf.xm5", "xf.xm6", "xf.xto"]
    tag = f"bal_{tree}_{process}_{temperature:g}_{supply:g}_{io * 1e9:g}n"
    folder = review.spice.run_deck(review.RUNS / tag, deck(text, lines, voltages, paths), timeout=1800)
    rows = []
    for index, voltage in enumerate(voltages):
        columns = review.spice.read_wrdata(folder / f"balance_{index}.txt")
        current = next(iter(columns.values()))
        pick = lambda path: np.abs(review.spice.pick(columns, f"@m.{path}.msky130_fd_pr__nfet_g5v0d10v5[id]"))
        i5, i6, tail = pick("xf.xm5"), pick("xf.xm6"), pick("xf.xto")
        x = current / io - 1
        difference = i5 - i6
        x0 = float(np.interp(0.0, -difference, x)) if difference[0] > 0 > difference[-1] else float("nan")
        centre = np.argmin(np.abs(x))
        rows.append((voltage, x0, tail[centre] / (2 * io), i5[centre] / io, i6[centre] / io))
    return rows


def main(argv):
    tree, process, temperature, supply, io = argv[0], argv[1], float(argv[2]), float(argv[3]), float(argv[4])
    voltages = [float(value) for value in argv[5].split(",")]
    print(f"{tree} {process} {temperature:g} C {supply:g} V {io * 1e9:g} nA")
    print("  V(OUT)   x0 (I5 = I6)   I(TO)/2I_O   I5/I_O   I6/I_O  (at x = 0)")
    for voltage, x0, gain, i5, i6 in balance(tree, process, temperature, supply, io, voltages):
        print(f"  {voltage:6.3f}   {x0:+.4f}        {gain:.4f}       {i5:.4f}   {i6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
