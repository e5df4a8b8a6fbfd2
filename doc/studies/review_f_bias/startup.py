#!/usr/bin/env python3
"""Power-up variants of the osc bench: ramp length and the order of supply and control current."""
import concurrent.futures
import os
import sys

import numpy as np

import review
from analysis import osc_core, spice
from benches import osc_post, wave

CAPS = {"ss": "low", "sf": "low", "ff": "high", "fs": "high", "tt": None}
# name: (supply source, control source, cycles)
RAMPS = {
    "bench": (None, None, 80),
    "slow_40": ("VSUP vdd 0 PWL(0 0 {40/fest} {vdd})", "IIO vdd iom PWL(0 0 {40/fest} {io})", 160),
    "io_late": ("VSUP vdd 0 PWL(0 0 {ramp} {vdd})", "IIO vdd iom PWL(0 0 {ramp} 0 {3*ramp} {io})", 100),
    "io_first": ("VSUP vdd 0 PWL(0 0 {10/fest} {vdd})", "IIO vdd iom PWL(0 0 {0.01/fest} {io})", 100),
    "fast_1us": ("VSUP vdd 0 PWL(0 0 1u {vdd})", "IIO vdd iom PWL(0 0 1u {io})", 80),
}


def bench_text(supply_line, control_line, cycles):
    lines = osc_core.BENCH.read_text().splitlines()
    out = []
    for line in lines:
        if line.startswith(".param cycles="):
            line = f".param cycles={cycles}"
        elif supply_line and line.startswith("VSUP "):
            line = supply_line
        elif control_line and line.startswith("IIO "):
            line = control_line
        out.append(line)
    return "\n".join(out) + "\n"


def buildup_cycle(record):
    """First cycle of OUTI whose swing reaches 90 % of the mean of the last 10."""
    io, outputs = osc_post.cycles(record)
    swings = outputs["outi"][1]
    if swings.size < 10:
        return -1
    final = swings[-10:].mean()
    above = np.nonzero(swings >= 0.9 * final)[0]
    return int(above[0]) if above.size else -1


def run(tree, ramp, process, temperature, supply, io):
    supply_line, control_line, cycles = RAMPS[ramp]
    lines = osc_core.corner_header(process, temperature, CAPS[process], supply, io)
    tag = f"start_{tree}_{ramp}_{process}_{temperature:g}_{supply:g}_{io * 1e9:g}n"
    bench = review.RUNS / f"{tag}.sp"
    bench.parent.mkdir(parents=True, exist_ok=True)
    bench.write_text(bench_text(supply_line, control_line, cycles))
    deck = osc_core.deck(bench, f"* start-up {ramp}", lines, review.cell_text(tree))
    folder = spice.run_deck(review.RUNS / tag, deck, timeout=3600)
    record = wave.read_record(folder / "osc.txt")
    figures = osc_core.named_figures(osc_post.figures(record))
    return figures, buildup_cycle(record)


def main(argv):
    tree, process, temperature, supply, io = argv[0], argv[1], float(argv[2]), float(argv[3]), float(argv[4])
    ramps = argv[5].split(",") if len(argv) > 5 else list(RAMPS)
    with concurrent.futures.ThreadPoolExecutor(int(os.environ.get("WORKERS", "3"))) as pool:
        results = list(pool.map(lambda ramp: run(tree, ramp, process, temperature, supply, io), ramps))
    print(f"{tree} {process} {temperature:g} C {supply:g} V {io * 1e9:g} nA")
    for ramp, (figures, cycle) in zip(ramps, results):
        print(f"  {ramp:9s} cycles {figures['cycles']:4d}  f {figures['f_khz']:9.3f} kHz  settle {figures['settle_pct']:7.3f} %  "
              f"THD {figures['thd_pct_outi']:6.2f} / {figures['thd_pct_outq']:6.2f} %  90 % swing at cycle {cycle}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
