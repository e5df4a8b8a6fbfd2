#!/usr/bin/env python3
"""F cell alone: output current against the voltage forced on OUT, at several x, for the new and old cell."""
import argparse
import re
import sys

import numpy as np

import review

BIAS = """
.subckt fbias VDD VSS IO pb pcas nc2
XIOT IO IO iob VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
XIOD iob iob VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
XRS rsm iob VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
XRSC pb IO rsm VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
XPR pb pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=2
XPC1 pc1 pc1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=64 l=1 nf=8
XPC2 pcas pcas pc1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=64 l=1 nf=8
XPCS pcsm iob VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
XPCSC pcas IO pcsm VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
XNC1 nc1 nc1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
XNC2 nc2 nc2 nc1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2
XSNC sncm pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=2
XSNCC nc2 pcas sncm VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1
.ends fbias
"""
XS = (-0.4, -0.2, -0.02, 0.0, 0.02, 0.2, 0.4)


def bias_lines(text):
    """The bias section of osc_core, checked against the copy above."""
    for line in BIAS.strip().splitlines()[1:-1]:
        if line not in text:
            raise ValueError(f"osc_core no longer holds: {line}")


def deck(text, lines, start, stop, step):
    body = [BIAS, "VSUP vdd 0 {vdd}", "IIO vdd io {io}", "XB vdd 0 io pb pcas nc2 fbias",
            "IX vdd x {io}", "XXS x x 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2",
            "IZ vdd z {io}", "XZS z z 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2",
            "VOUT out 0 0.5", "XF vdd 0 x z out pb pcas nc2 f_lp",
            ".option itl1=500 itl2=500",
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, x in enumerate(XS):
        body += [f"let ix = {1 + x} * @iio[dc]",
                 "alter @ix[dc] = ix", f"dc VOUT {start} {stop} {step}",
                 "let iout = -i(vout)", f"wrdata sweep_{index}.txt iout", "destroy all"]
    body += [".endc", ".end"]
    return "\n".join(["* F cell output against OUT voltage"] + list(lines) + [text] + body) + "\n"


def sweep(tree, process, temperature, cap, supply, io, start=1.0, stop=0.4, step=-0.005):
    text = review.cell_text(tree)
    bias_lines(text)
    lines = review.point_header(process, temperature, cap, supply, io)
    tag = f"fout_{tree}_{process}_{temperature:g}_{supply:g}_{io * 1e9:g}n"
    folder = review.spice.run_deck(review.RUNS / tag, deck(text, lines, start, stop, step), timeout=1200)
    curves = {}
    for index, x in enumerate(XS):
        columns = review.spice.read_wrdata(folder / f"sweep_{index}.txt")
        voltage = next(iter(columns.values()))
        order = np.argsort(voltage)
        curves[x] = (voltage[order], review.spice.pick(columns, "iout")[order])
    return curves


def at(curves, x, voltage):
    grid, current = curves[x]
    return float(np.interp(voltage, grid, current))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("tree", choices=("new", "old"))
    parser.add_argument("process")
    parser.add_argument("temperature", type=float)
    parser.add_argument("supply", type=float)
    parser.add_argument("io", type=float)
    parser.add_argument("--cap", choices=("low", "high"))
    parser.add_argument("--at", default="0.1,0.15,0.2,0.25,0.3,0.4,0.5,0.7,1.0", help="OUT voltages to print")
    args = parser.parse_args(argv)
    curves = sweep(args.tree, args.process, args.temperature, args.cap, args.supply, args.io)
    io = args.io
    print(f"{args.tree} {args.process} {args.temperature:g} C {args.supply:g} V {io * 1e9:g} nA")
    print("V(OUT)  I(x=0)/I_O  G from slope at x=0  F(0.2) F(0.4)  (F(x) = 1 - I(x)/I(0), ideal 0.385, 0.690)")
    for voltage in (float(value) for value in args.at.split(",")):
        centre = at(curves, 0.0, voltage)
        slope = (at(curves, 0.02, voltage) - at(curves, -0.02, voltage)) / 0.04
        gain = -slope / (2 * io)
        f2 = 1 - at(curves, 0.2, voltage) / centre
        f4 = 1 - at(curves, 0.4, voltage) / centre
        fm4 = 1 - at(curves, -0.4, voltage) / centre
        print(f"{voltage:6.3f}  {centre / io:9.4f}  {gain:9.4f}  {f2:7.4f} {f4:7.4f} {fm4:7.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
