import argparse
import itertools
import math

import numpy as np

from common import cell, osc_core
from benches import wave


def decay_gain(record, skip=3):
    """Small-signal G_eff from the envelope of a decaying OUTI, as 1 + ln(swing ratio per cycle) / 2 pi."""
    io = float(record["io"][-1])
    crossings, swings = wave.cycles(record["time"], record["outi"], io)
    if swings.size < skip + 4:
        return float("nan"), swings.size
    cycles = np.arange(swings.size)[skip:]
    slope = np.polyfit(cycles, np.log(swings[skip:]), 1)[0]
    return 1 + slope / (2 * math.pi), swings.size


def one(name, corner, io, tail, cycles):
    text = osc_core.with_tail(cell(name), tail)
    tag = f"decay_{name.split('.')[0]}_{corner}_{io * 1e9:g}n_{tail}"
    osc_core.spice.run_deck(osc_core.RUNS / tag, osc_core.bench_deck(text, corner, io, cycles=cycles), timeout=1800)
    record = wave.read_record(osc_core.RUNS / tag / "osc.txt")
    gain, count = decay_gain(record)
    return name, corner, io, tail, gain, count


parser = argparse.ArgumentParser()
parser.add_argument("--cells", required=True)
parser.add_argument("--corners", required=True)
parser.add_argument("--currents", default="2e-9")
parser.add_argument("--tail", type=int, default=28)
parser.add_argument("--cycles", type=int, default=80)
args = parser.parse_args()
points = list(itertools.product(args.cells.split(","), args.corners.split(","), map(float, args.currents.split(","))))
for name, corner, io, tail, gain, count in osc_core.run_all([(one, *point, args.tail, args.cycles) for point in points]):
    print(f"{name:22s} {corner:8s} {io * 1e9:5g} nA  tail {tail}  G_eff {gain:.4f}  at {osc_core.tail_fingers(cell(name))} drawn {gain * osc_core.tail_fingers(cell(name)) / tail:.4f}  ({count} cycles)")
