import argparse
import re

import numpy as np

from acprobe import probed
from common import cell, osc_core, spice

DEVICES = ("XXF", "XM1", "XM2", "XM3", "XM4", "XM5", "XM6", "XTA", "XTB", "XTO", "XPF1", "XPF2", "XZC", "XNZ", "XNT")


def with_drain_sources(text):
    start = text.index(".subckt f_lp")
    stop = text.index(".ends f_lp", start)
    body = text[start:stop].splitlines()
    added = []
    for index, line in enumerate(body):
        words = line.split()
        if words and words[0] in DEVICES:
            drain = words[1]
            words[1] = f"{drain}_{words[0].lower()}"
            body[index] = " ".join(words)
            added.append(f"V{words[0]} {drain} {words[1]} 0")
    return text[:start] + "\n".join(body + added) + "\n" + text[stop:]


def deck(text, corner, io, frequency):
    lines = [f"* f cell probe {corner} {io:g}"] + osc_core.header(corner, io) + [probed(with_drain_sources(text))]
    lines += ["VSUP vdd 0 {vdd}", "IIO vdd io {io}", "VOI vdd outi 0", "VOQ vdd outq 0",
              "XDUT vdd 0 io outi outq osc_core", ".control", "set num_threads=1",
              f"ac lin 1 {frequency:g} {frequency:g}", "let hx = i(v.xdut.vpx)"]
    for device in DEVICES:
        lines.append(f"let r_{device.lower()} = i(v.xdut.xf.v{device.lower()}) / hx")
        lines.append(f"print real(r_{device.lower()}) imag(r_{device.lower()})")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("io", type=float)
    parser.add_argument("frequency", type=float)
    args = parser.parse_args()
    tag = f"fp_{args.cell.split('.')[0]}_{args.corner}_{args.io * 1e9:g}n"
    folder = spice.run_deck(osc_core.RUNS / tag, deck(cell(args.cell), args.corner, args.io, args.frequency))
    values = {}
    for line in (folder / "ngspice.log").read_text().splitlines():
        match = re.match(r"^\s*(real|imag)\(r_(\w+)\)\s*=\s*(\S+)", line)
        if match:
            values.setdefault(match.group(2), [0, 0])[match.group(1) == "imag"] = float(match.group(3))
    print(f"{tag:24s} " + " ".join(f"{name[1:]} {pair[0]:+.3f}" for name, pair in values.items()))
