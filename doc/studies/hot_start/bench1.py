import argparse
import time

from common import cell, osc_core

parser = argparse.ArgumentParser()
parser.add_argument("cell")
parser.add_argument("corner")
parser.add_argument("io", type=float)
parser.add_argument("--tail", type=int)
parser.add_argument("--cycles", type=int)
args = parser.parse_args()

text = cell(args.cell)
if args.tail:
    text = osc_core.with_tail(text, args.tail)
start = time.time()
tag = f"b_{args.cell.split('.')[0]}_{args.corner}_{args.io * 1e9:g}n_{args.tail or 'd'}"
figures = osc_core.run_bench(tag, text, args.corner, args.io, cycles=args.cycles)
print(tag, {name: round(value, 3) for name, value in figures.items()}, f"{time.time() - start:.0f} s")
