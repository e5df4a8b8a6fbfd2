import argparse
import re
import sys

import numpy as np

from common import cell, osc_core, spice

# small-signal copies of every a1 term and of both states
PROBES = osc_core.PROBES + """VDMP a1 a1d 0
VYA1 a1 a1y 0
IAC VSS x1 dc 0 ac 1e-12
"""


def probed(text):
    for old, new in (("XF VDD VSS x1 z a1 ", "XF VDD VSS x1 z a1f "),
                     ("XDMP a1 x1 ", "XDMP a1d x1 "),
                     ("XYA1 a1 x2 ", "XYA1 a1y x2 ")):
        if text.count(old) != 1:
            raise ValueError(f"cannot find {old!r}")
        text = text.replace(old, new)
    return text.replace("\n.ends osc_core", PROBES.rstrip() + "\n.ends osc_core")


def deck(text, corner, io, frequency):
    lines = [f"* ac probe {corner} {io:g}"] + osc_core.header(corner, io) + [probed(text)]
    lines += ["VSUP vdd 0 {vdd}", "IIO vdd io {io}", "VOI vdd outi 0", "VOQ vdd outq 0",
              "XDUT vdd 0 io outi outq osc_core", ".control", "set num_threads=1",
              f"ac lin 1 {frequency:g} {frequency:g}",
              "let hx = i(v.xdut.vpx)", "let hy = i(v.xdut.vpy)", "let hf = -i(v.xdut.vfo)",
              "let hd = i(v.xdut.vdmp)", "let hya = i(v.xdut.vya1)",
              "print real(hx) imag(hx) real(hy) imag(hy) real(hf) imag(hf) real(hd) imag(hd) real(hya) imag(hya)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(text, corner, io, frequency, tag):
    folder = spice.run_deck(osc_core.RUNS / tag, deck(text, corner, io, frequency))
    log = (folder / "ngspice.log").read_text()
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(real|imag)\((\w+)\)\s*=\s*(\S+)", line)
        if match:
            values.setdefault(match.group(2), [0, 0])[match.group(1) == "imag"] = float(match.group(3))
    h = {name: complex(*pair) for name, pair in values.items()}
    return {"F": h["hf"] / h["hx"], "damping": h["hd"] / h["hx"], "y_over_x": h["hy"] / h["hx"], "ya1_over_y": h["hya"] / h["hy"]}


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("io", type=float)
    parser.add_argument("frequency", type=float)
    parser.add_argument("--tail", type=int)
    args = parser.parse_args()
    text = cell(args.cell)
    if args.tail:
        text = osc_core.with_tail(text, args.tail)
    tag = f"ac_{args.cell.split('.')[0]}_{args.corner}_{args.io * 1e9:g}n_{args.tail or 'd'}"
    ratios = measure(text, args.corner, args.io, args.frequency, tag)
    print(f"{tag:28s} " + "  ".join(f"{name} {abs(value):.3f} at {np.degrees(np.angle(value)):+.1f} deg" for name, value in ratios.items()))
