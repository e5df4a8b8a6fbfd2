import argparse
import itertools

from common import cell, osc_core

parser = argparse.ArgumentParser()
parser.add_argument("--cells", required=True)
parser.add_argument("--corners", required=True)
parser.add_argument("--currents", default="2e-9")
parser.add_argument("--tail", type=int)
parser.add_argument("--cycles", type=int)
args = parser.parse_args()


def one(name, corner, io):
    text = cell(name)
    if args.tail:
        text = osc_core.with_tail(text, args.tail)
    tag = f"b_{name.split('.')[0]}_{corner}_{io * 1e9:g}n_{args.tail or 'd'}" + (f"_c{args.cycles}" if args.cycles else "")
    return name, corner, io, osc_core.run_bench(tag, text, corner, io, cycles=args.cycles)


points = list(itertools.product(args.cells.split(","), args.corners.split(","), map(float, args.currents.split(","))))
for name, corner, io, figures in osc_core.run_all([(one, *point) for point in points]):
    print(f"{name:20s} {corner:8s} {io * 1e9:6g} nA  f {figures['f_khz']:8.3f} kHz  settle {figures['settle_pct']:7.3f} %  "
          f"THD {figures['thd_pct_outi']:6.2f} / {figures['thd_pct_outq']:6.2f} %  idd {figures['idd_ua']:.4f} uA")
