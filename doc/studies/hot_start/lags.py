import argparse

from common import cell, osc_core

parser = argparse.ArgumentParser()
parser.add_argument("cell")
parser.add_argument("corner")
parser.add_argument("io", type=float)
parser.add_argument("--tail", type=int)
args = parser.parse_args()

text = cell(args.cell)
if args.tail:
    text = osc_core.with_tail(text, args.tail)
osc_core.RUNS = osc_core.RUNS / f"lags_{args.cell.split('.')[0]}_{args.io * 1e9:g}n_{args.tail or 'd'}"
osc_core.report_lags(text, args.corner, args.io)
