import argparse
import itertools

from common import cell, osc_core

parser = argparse.ArgumentParser()
parser.add_argument("cell")
parser.add_argument("--corners", default=",".join(osc_core.CORNERS))
parser.add_argument("--currents", default="2e-9,20e-9,200e-9")
parser.add_argument("--junctions", action="store_true", help="estimated drain and source junctions on every device")
args = parser.parse_args()

text = cell(args.cell)
name = args.cell.split(".")[0] + ("_j" if args.junctions else "")
if args.junctions:
    from leak_area import with_junctions
    plain = osc_core.run_bench
    osc_core.run_bench = lambda tag, deck_text, *rest, **options: plain(tag, with_junctions(deck_text), *rest, **options)
design = osc_core.tail_fingers(text)
points = list(itertools.product(args.corners.split(","), map(float, args.currents.split(","))))

# each point keeps its own run folders, so a cell variant never reads another's runs
osc_core.RUNS = osc_core.RUNS / f"gstart_{name}"
thresholds = osc_core.run_all([(osc_core.g_start_point, text, corner, io) for corner, io in points])

print(f"{name}: start threshold of tail {osc_core.TAIL} in fingers, {design} drawn")
rows = [(corner, f"{io * 1e9:g}", f"{threshold:.1f}", f"{design / threshold:.3f}") for (corner, io), threshold in zip(points, thresholds)]
print(osc_core.spice.rst_table(("corner", "I_O (nA)", "threshold", "G_eff"), rows))
