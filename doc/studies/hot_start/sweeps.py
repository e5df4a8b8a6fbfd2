import argparse
import itertools

from common import MAIN, cell, osc_core, spice
from benches import supply_post, tune_post, wave

BENCHES = {
    "tune": (MAIN / "benches" / "tune.sp", tune_post, wave.COLUMNS),
    "supply": (MAIN / "benches" / "supply.sp", supply_post, supply_post.COLUMNS),
}


def deck(text, bench, corner):
    body = BENCHES[bench][0].read_text().splitlines()
    return "\n".join([f"* {bench} study {corner}"] + osc_core.header(corner, 20e-9) + [text] + body[1:]) + "\n"


def one(name, bench, corner, tail):
    text = cell(name)
    if tail:
        text = osc_core.with_tail(text, tail)
    folder = spice.run_deck(osc_core.RUNS / f"{bench}_{name.split('.')[0]}_{corner}_{tail or 'd'}", deck(text, bench, corner), timeout=3600)
    _, post, columns = BENCHES[bench]
    records = [wave.read_record(folder / record, columns) for record in post.RECORDS]
    return name, bench, corner, post.figures(records)


parser = argparse.ArgumentParser()
parser.add_argument("--cells", required=True)
parser.add_argument("--benches", default="tune,supply")
parser.add_argument("--corners", default=",".join(osc_core.CORNERS))
parser.add_argument("--tail", type=int)
args = parser.parse_args()
points = list(itertools.product(args.cells.split(","), args.benches.split(","), args.corners.split(",")))
for name, bench, corner, figures in osc_core.run_all([(one, *point, args.tail) for point in points]):
    print(f"{name:16s} {bench:7s} {corner:8s} " + " ".join(f"{key} {value:.3f}" for key, value in figures))
