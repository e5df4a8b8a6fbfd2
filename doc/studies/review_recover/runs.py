#!/usr/bin/env python3
import argparse
import importlib.util
import concurrent.futures
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from benches import wave  # noqa: E402
from benches import recover_post  # noqa: E402

# the model lines of the regulated build's decks, loaded from that study's file
_spec = importlib.util.spec_from_file_location("regulated_runs", ROOT / "doc/studies/regulated_build/runs.py")
regulated = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(regulated)

RUNS = ROOT / "build/studies/review_recover"
BENCH = ROOT / "benches/recover.sp"
PROBES = ("gc", "gd", "z", "kl", "lp", "zh", "a1", "b1", "kap", "x1", "x2", "gm", "nk", "fk", "r5", "r6")

# CORNERS
# process, models of res and cap, temperature, nominal supply
CORNERS = {
    "tt": ("tt", "nom", "nom", "typical", 27, 3.3),
    "ss_cold": ("ss", "low", "low", "low", -40, 3.3),
    "ff_hot": ("ff", "high", "high", "high", 85, 3.3),
    "sf_cold": ("sf", "low", "low", "low", -40, 3.3),
    "fs_hot": ("fs", "high", "high", "high", 85, 3.3),
    "ss_hot_3v6": ("ss", "low", "low", "low", 85, 3.6),
    "sf_hot_3v6": ("sf", "low", "low", "low", 85, 3.6),
    "ff_cold_3v0": ("ff", "high", "high", "high", -40, 3.0),
    "fs_cold_3v0": ("fs", "high", "high", "high", -40, 3.0),
    "ss_hot": ("ss", "low", "low", "low", 85, 3.3),
    "ff_cold": ("ff", "high", "high", "high", -40, 3.3),
    "sf_hot": ("sf", "low", "low", "low", 85, 3.3),
    "fs_cold": ("fs", "high", "high", "high", -40, 3.3),
    "sf_hot_3v0": ("sf", "low", "low", "low", 85, 3.0),
}

# VARIANTS
# Each is the working-tree schematic with lines replaced. "before" undoes the
# whole change (the dummy counts do not matter to the simulation).
FLOOR = ("XLC ", "XLS1 ", "XLS2 ", "XLS3 ", "XLS4 ", "XLP ", "XLL ")
CEILING = ("XZY ", "XZR ", "XZH ", "XZM ", "XZN1 ", "XZN2 ", "XZL1 ", "XZL2 ")
RETURN = ("XKAP ", "XKAM ", "XKAL ")
KA1_NEW = "XKA1 kap k1_ct a1 VSS"
KA1_OLD = "XKA1 VDD k1_ct a1 VSS"


def variant(name):
    lines = (ROOT / "cells/osc_core.spice").read_text().splitlines()
    dropped = {"change": (), "no_floor": FLOOR, "no_ceiling": CEILING, "no_return": RETURN,
               "before": FLOOR + CEILING + RETURN}[name]
    kept = [line for line in lines if not line.startswith(dropped)] if dropped else lines
    text = "\n".join(kept) + "\n"
    if name in ("no_return", "before"):
        if text.count(KA1_NEW) != 1:
            raise SystemExit("error: XKA1 line not found")
        text = text.replace(KA1_NEW, KA1_OLD)
    return text


# CASES
# eventN takes the bench as given. The others replace its sources by a PWL of
# their own: (time, supply, I_O) points, times in units of the starting period.
def custom(vdd, io0, io1, points, after):
    period = 1 / (2.2e12 * io0)
    supply = " ".join(f"{t * period:.6g} {v:.6g}" for t, v, _ in points)
    control = " ".join(f"{t * period:.6g} {i:.6g}" for t, _, i in points)
    stop = points[-1][0] * period + after / (2.2e12 * io1)
    step = 0.01 / (2.2e12 * max(io0, io1))
    return f"""VSUP vdd 0 PWL({supply})
IIO vdd iom PWL({control})
VIO iom io 0
VOI vdd outi 0
VOQ vdd outq 0
XDUT vdd 0 io outi outq osc_core
.tran {step:.6g} {stop:.6g} 0 {step:.6g}
"""


def case(name, vdd):
    if name.startswith("event"):
        return None
    hold = 60
    if name.startswith("step_"):  # step_A_B: I_O from A nA to B nA in 10 us at vdd
        first, last = (float(value) * 1e-9 for value in name.split("_")[1:3])
        edge = 10e-6 * 2.2e12 * first
        return custom(vdd, first, last, [(0, 0, 0), (2, vdd, first), (2 + hold, vdd, first),
                                         (2 + hold + edge, vdd, last)], 240)
    if name.startswith("brownout_"):  # supply and I_O to 0 for 20 us, back in 1 us
        io = float(name.split("_")[1]) * 1e-9
        scale = 2.2e12 * io
        down = 2 + hold
        return custom(vdd, io, io, [(0, 0, 0), (2, vdd, io), (down, vdd, io), (down + 1e-6 * scale, 0, 0),
                                    (down + 21e-6 * scale, 0, 0), (down + 22e-6 * scale, vdd, io)], 240)
    if name.startswith("late_"):  # I_O ramps in 1 us, 25 periods after the supply
        io = float(name.split("_")[1]) * 1e-9
        scale = 2.2e12 * io
        return custom(vdd, io, io, [(0, 0, 0), (2, vdd, 0), (27, vdd, 0), (27 + 1e-6 * scale, vdd, io)], 240)
    if name.startswith("run_"):  # plain power-up, 2-period ramp, 180 periods
        io = float(name.split("_")[1]) * 1e-9
        return custom(vdd, io, io, [(0, 0, 0), (2, vdd, io)], 180)
    raise SystemExit(f"error: unknown case {name}")


def present(cells):
    body = cells.split(".subckt osc_core")[1].splitlines()
    nets = {word for line in body if not line.startswith("*") for word in line.split()}
    return [net for net in PROBES if net in nets]


def deck(corner, name, seed, probed):
    process, res, cap, rescap, temp, vdd = CORNERS[corner]
    sources = case(name, vdd)
    if sources is None:
        bench = BENCH.read_text()
        body = bench[bench.index("VSUP"):bench.index(".control")]
        event = f".param event={int(name[5:])}\n"
        body = event + bench[:bench.index("VSUP")] + body
    else:
        body = sources
    probes = " ".join(f"v(xdut.{net})" for net in probed)
    return f"""* osc_core recover review, {name} at {corner}
{regulated.models(process, res, cap, rescap, temp, seed)}.param vdd={vdd}
.include cells.spice
{body}
{control(probes)}"""


def control(extra):
    """The recover bench's control block, writing `extra` vectors beside its own."""
    return f""".control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
let outi = i(voi)
let outq = i(voq)
let idd = -i(vsup)
let io = i(vio)
wrdata recover.txt outi outq idd io vdd {extra}
.endc
.end
"""


# FIGURES
def figures(folder, probed):
    names = recover_post.COLUMNS + tuple(f"v(xdut.{net})" for net in probed)
    record = wave.read_record(folder / "recover.txt", names)
    lines = dict(recover_post.figures([record]))
    start = recover_post.event_end(record)
    after = record["time"] >= start
    time = record["time"][after]
    io = float(record["io"][-1])
    crossings, swings = wave.cycles(time, record["outi"][after], io)
    text = f"cycles {lines['cycles']:4d} settle {lines['settle_pct']:7.2f} % idd {lines['idd_ua']:.4f} uA"
    if lines["settle_pct"] < 100 and crossings.size > 11:
        text += f" f {wave.frequency(crossings) / 1e3:7.3f} kHz swing {swings[-1] / io:.3f}"
        if crossings.size > 17:
            text += f" thd {100 * wave.coherent_thd(time, record['outi'][after], crossings)[0]:.2f} %"
    tail = time > time[-1] - 0.1 * (time[-1] - time[0])
    for net in [net for net in ("gc", "z", "kl", "b1", "kap") if net in probed]:
        values = record[f"v(xdut.{net})"][after][tail]
        text += f" {net} {values.min():.3f}/{values.max():.3f}"
    return text


def one(job):
    name, corner, bench, seed = job
    folder = RUNS / name / f"{corner}_{bench}_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    cells = variant(name)
    probed = present(cells)
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(deck(corner, bench, seed, probed))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode or not (folder / "recover.txt").exists():
        return job, "simulation failed"
    try:
        return job, figures(folder, probed)
    except ValueError as error:
        return job, f"error: {error}"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("variants", help="comma list: change, before, no_floor, no_ceiling, no_return")
    parser.add_argument("corners", help="comma list of corners")
    parser.add_argument("cases", help="comma list: event1..event5, step_A_B, brownout_N, late_N, run_N")
    parser.add_argument("--seeds", default="0", help="comma list or range A-B, 0 for no mismatch")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    if re.fullmatch(r"\d+-\d+", args.seeds):
        low, high = map(int, args.seeds.split("-"))
        seeds = list(range(low, high + 1))
    else:
        seeds = [int(seed) for seed in args.seeds.split(",")]
    jobs = [(name, corner, bench, seed) for name in args.variants.split(",")
            for corner in args.corners.split(",") for bench in args.cases.split(",") for seed in seeds]
    with concurrent.futures.ProcessPoolExecutor(min(args.jobs, 3)) as pool:
        for (name, corner, bench, seed), line in pool.map(one, jobs):
            print(f"{name:10s} {corner:12s} {bench:14s} seed {seed:2d}  {line}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
