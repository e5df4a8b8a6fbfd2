#!/usr/bin/env python3
import argparse
import concurrent.futures
import importlib.util
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from benches import osc_post, recover_post, wave  # noqa: E402


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# corners, model lines and the figure line of the earlier review
base = load("review_recover_runs", "doc/studies/review_recover/runs.py")
RUNS = ROOT / "build/studies/review_latch"
BENCH = ROOT / "benches/recover.sp"
OSC = ROOT / "benches/osc.sp"
PROBES = ("gc", "z", "kl", "a1", "b1", "x1", "x2", "kap", "kx", "km")
DEVICES = ("xkx", "xka1")
HOLD = 60
AFTER = 240


# VARIANTS
# change is the schematic of this checkout, committed the one at HEAD, and
# kal_N the change with N fingers in KAL (one finger limits the sink to I_O/2).
# Mismatch draws follow the device order, so a seed gives committed another
# draw than change. unsunk (KX drain on VSS) and returned (KAM into b1, KXD and
# KX idle) keep the change's device list and with it the draw of each seed.
EDITS = {
    "unsunk": [("XKX x1 kx VSS VSS", "XKX VSS kx VSS VSS")],
    "returned": [("XKAM kx kap km VDD", "XKAM b1 kap km VDD"), ("XKXD kx kx VSS VSS", "XKXD VSS VSS VSS VSS"),
                 ("XKX x1 kx VSS VSS", "XKX VSS VSS VSS VSS")],
}


def variant(name):
    if name == "committed":
        return subprocess.run(["git", "-C", str(ROOT), "show", "HEAD:cells/osc_core.spice"],
                              capture_output=True, text=True, check=True).stdout
    text = (ROOT / "cells/osc_core.spice").read_text()
    if name == "change":
        return text
    if name in EDITS:
        for old, new in EDITS[name]:
            if text.count(old) != 1:
                raise SystemExit(f"error: {old} not found")
            text = text.replace(old, new)
        return text
    match = re.fullmatch(r"kal_(\d+)", name)
    if match:
        old = "XKAL km pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1"
        if text.count(old) != 1:
            raise SystemExit("error: XKAL line not found")
        count = int(match.group(1))
        return text.replace(old, old.replace("mult=1 m=1", f"mult={count} m={count}"))
    raise SystemExit(f"error: unknown variant {name}")


# CASES
# Each case is a list of (time in periods of the starting I_O, supply, I_O)
# points, the final I_O and the cycles simulated after the last point.
def period(io):
    return 1 / (2.2e12 * io)


def numbers(name):
    return [float(word) for word in name.split("_")[1:]]


def points(name, vdd):
    values = numbers(name)
    if name.startswith("io_"):  # io_A_B[_E]: I_O from A to B nA in E us (1 us)
        first, last = values[0] * 1e-9, values[1] * 1e-9
        edge = (values[2] if len(values) > 2 else 1.0) * 1e-6 / period(first)
        start = 2 + HOLD
        return [(0, 0, 0), (2, vdd, first), (start, vdd, first), (start + edge, vdd, last)], first, last
    if name.startswith("brown_"):  # brown_N[_D]: supply and I_O to 0 for D us (20), edges 1 us
        io = values[0] * 1e-9
        scale = 1e-6 / period(io)
        length = values[1] if len(values) > 1 else 20.0
        start = 2 + HOLD
        return [(0, 0, 0), (2, vdd, io), (start, vdd, io), (start + scale, 0, 0),
                (start + (1 + length) * scale, 0, 0), (start + (2 + length) * scale, vdd, io)], io, io
    if name.startswith("dip_"):  # dip_N_V[_D]: supply to V for D us (20), I_O held, edges 1 us
        io = values[0] * 1e-9
        low = values[1]
        scale = 1e-6 / period(io)
        length = values[2] if len(values) > 2 else 20.0
        start = 2 + HOLD
        return [(0, 0, 0), (2, vdd, io), (start, vdd, io), (start + scale, low, io),
                (start + (1 + length) * scale, low, io), (start + (2 + length) * scale, vdd, io)], io, io
    if name.startswith("late_"):  # late_N[_P]: I_O in 1 us, P periods (25) after a 1 us supply ramp
        io = values[0] * 1e-9
        scale = 1e-6 / period(io)
        delay = values[1] if len(values) > 1 else 25.0
        return [(0, 0, 0), (scale, vdd, 0), (scale + delay, vdd, 0), (2 * scale + delay, vdd, io)], io, io
    if name.startswith("vstep_"):  # vstep_N_A_B[_E]: supply from A to B volts in E us (1) at N nA
        io = values[0] * 1e-9
        scale = 1e-6 / period(io)
        edge = (values[3] if len(values) > 3 else 1.0) * scale
        start = 2 + HOLD
        return [(0, 0, 0), (2, values[1], io), (start, values[1], io), (start + edge, values[2], io)], io, io
    if name.startswith("bounce_"):  # bounce_A_B_K: K round trips A to B and back, 1 us edges, 20 periods each, then to B
        first, last = values[0] * 1e-9, values[1] * 1e-9
        edge = 1e-6 / period(first)
        dwell = {first: 20, last: 20 * period(last) / period(first)}
        trace = [(0, 0, 0), (2, vdd, first), (2 + HOLD, vdd, first)]
        for _ in range(int(values[2])):
            time = trace[-1][0]
            trace += [(time + edge, vdd, last), (time + edge + dwell[last], vdd, last)]
            time = trace[-1][0]
            trace += [(time + edge, vdd, first), (time + edge + dwell[first], vdd, first)]
        trace.append((trace[-1][0] + edge, vdd, last))
        return trace, first, last
    if name.startswith("run_"):  # run_N: power-up ramp of two periods, as the osc bench
        io = values[0] * 1e-9
        return [(0, 0, 0), (2, vdd, io)], io, io
    raise SystemExit(f"error: unknown case {name}")


def sources(name, vdd, fine, gear):
    if name.startswith("event"):
        bench = BENCH.read_text()
        body = bench[bench.index("VSUP"):bench.index(".control")]
        return f".param event={int(name[5:])}\n" + bench[:bench.index("VSUP")] + body
    trace, first, last = points(name, vdd)
    supply = " ".join(f"{t * period(first):.9g} {v:.6g}" for t, v, _ in trace)
    control = " ".join(f"{t * period(first):.9g} {i:.6g}" for t, _, i in trace)
    stop = trace[-1][0] * period(first) + AFTER * period(last)
    # The bench's step is 1 % of the final period. A fall of more than a decade
    # would leave the running before it with under 10 steps a period, so the step
    # is held to 10 % of the starting period. Fine runs take half of it.
    step = min(0.01 * period(last), 0.1 * period(first)) / (2 if fine else 1)
    return f"""VSUP vdd 0 PWL({supply})
IIO vdd iom PWL({control})
VIO iom io 0
VOI vdd outi 0
VOQ vdd outq 0
XDUT vdd 0 io outi outq osc_core
{".options method=gear" if gear else ""}
.tran {step:.6g} {stop:.6g} 0 {step:.6g}
"""


def device(path):
    return f"@m.xdut.{path}.msky130_fd_pr__nfet_g5v0d10v5[id]"


def present(cells):
    """Probe nets and devices that the osc_core of a schematic holds."""
    body = cells.split(".subckt osc_core")[1].lower().splitlines()
    lines = [line.split() for line in body if line and not line.startswith("*")]
    nets = {word for line in lines for word in line[1:]}
    names = {line[0] for line in lines}
    return tuple(net for net in PROBES if net in nets), tuple(path for path in DEVICES if path in names)


def deck(corner, name, seed, fine, gear, nets, devices):
    process, res, cap, rescap, temp, vdd = base.CORNERS[corner]
    probes = " ".join(f"v(xdut.{net})" for net in nets)
    currents = " ".join(device(path) for path in devices)
    return f"""* osc_core latch review, {name} at {corner}
{base.regulated.models(process, res, cap, rescap, temp, seed)}.param vdd={vdd}
.include cells.spice
{sources(name, vdd, fine, gear)}
.save all {currents}
{base.control(probes + " " + currents)}"""


# FIGURES
def recover_figures(folder, nets, devices):
    names = recover_post.COLUMNS + tuple(f"v(xdut.{net})" for net in nets) + tuple(map(device, devices))
    record = wave.read_record(folder / "recover.txt", names)
    lines = dict(recover_post.figures([record]))
    start = recover_post.event_end(record)
    after = record["time"] >= start
    time = record["time"][after]
    io = float(record["io"][-1])
    outputs = {key: wave.cycles(time, record[key][after], io) for key in ("outi", "outq")}
    text = f"cycles {lines['cycles']:4d} settle {lines['settle_pct']:7.2f} % idd {lines['idd_ua']:.4f} uA"
    if lines["settle_pct"] < 100:
        crossings = outputs["outi"][0]
        text += f" f {wave.frequency(crossings) / 1e3:8.3f} kHz f/fest {wave.frequency(crossings) * period(io):.3f}"
        text += f" swing {outputs['outi'][1][-1] / io:.3f}/{outputs['outq'][1][-1] / io:.3f}"
    else:
        alive = [key for key, (_, swings) in outputs.items() if wave.oscillating(swings, io)]
        text += f" alive {','.join(alive) or 'none'}"
    tail = time > time[-1] - 0.1 * (time[-1] - time[0])
    for net in ("x1", "x2", "a1", "gc", "z", "kl"):
        values = record[f"v(xdut.{net})"][after][tail]
        text += f" {net} {values.min():.3f}/{values.max():.3f}"
    for path in devices:
        text += f" i({path})/io {wave.window_mean(time[tail], record[device(path)][after][tail], time[tail][0], time[-1]) / io:.3f}"
    return text


def simulate(folder, cells, text, record):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    return not result.returncode and (folder / record).exists()


def recover_job(job):
    name, corner, case, seed, fine, gear = job
    folder = RUNS / "recover" / name / f"{corner}_{case}_{seed}{'_fine' if fine else ''}{'_gear' if gear else ''}"
    cells = variant(name)
    nets, devices = present(cells)
    if not simulate(folder, cells, deck(corner, case, seed, fine, gear, nets, devices), "recover.txt"):
        return job, "simulation failed"
    try:
        return job, recover_figures(folder, nets, devices)
    except ValueError as error:
        return job, f"error: {error}"


# OSC BENCH
# The project's osc bench as it stands, with the KX and KA1 currents added.
def osc_deck(corner, io, seed, devices):
    process, res, cap, rescap, temp, vdd = base.CORNERS[corner]
    bench = OSC.read_text().split("\n", 1)[1]
    currents = " ".join(device(path) for path in devices)
    bench = bench.replace(".control", f".save all {currents}\n.control", 1)
    bench = bench.replace("wrdata osc.txt outi outq idd io gm vdd", f"wrdata osc.txt outi outq idd io gm vdd {currents}")
    return f"""* osc_core latch review, osc bench at {corner}
{base.regulated.models(process, res, cap, rescap, temp, seed)}.param vdd={vdd}
.param io={io}
.include cells.spice
{bench}"""


def osc_job(job):
    name, corner, io, seed = job
    folder = RUNS / "osc" / name / f"{corner}_{io}_{seed}"
    cells = variant(name)
    devices = present(cells)[1]
    if not simulate(folder, cells, osc_deck(corner, io, seed, devices), "osc.txt"):
        return job, "simulation failed"
    record = wave.read_record(folder / "osc.txt", osc_post.COLUMNS + tuple(map(device, devices)))
    text = "  ".join(f"{key} {value:.4g}" for key, value in osc_post.figures(record))
    current = float(record["io"][-1])
    start, stop = osc_post.window(record)
    for path in devices:
        values = record[device(path)]
        mean = wave.window_mean(record["time"], values, start, stop)
        peak = values[record["time"] >= start].max()
        text += f"  i({path}) mean/peak {mean / current:.4f}/{peak / current:.4f} io"
    return job, text


def seeds_of(text):
    if re.fullmatch(r"\d+-\d+", text):
        low, high = map(int, text.split("-"))
        return list(range(low, high + 1))
    return [int(seed) for seed in text.split(",")]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=("recover", "osc"))
    parser.add_argument("variants", help="comma list: change, committed, unsunk, returned, kal_N")
    parser.add_argument("corners", help="comma list of corners of review_recover/runs.py")
    parser.add_argument("cases", help="recover: eventN, io_A_B[_E], brown_N[_D], dip_N_V[_D], late_N[_P], "
                                      "vstep_N_A_B[_E], bounce_A_B_K, run_N; osc: currents such as 2n,20n")
    parser.add_argument("--seeds", default="0", help="comma list or range A-B, 0 for no mismatch")
    parser.add_argument("--fine", action="store_true", help="recover: half the time step")
    parser.add_argument("--gear", action="store_true", help="recover: gear integration instead of trap")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)

    product = [(name, corner, case, seed) for name in args.variants.split(",") for corner in args.corners.split(",")
               for case in args.cases.split(",") for seed in seeds_of(args.seeds)]
    if args.mode == "recover":
        work, jobs = recover_job, [job + (args.fine, args.gear) for job in product]
    else:
        work, jobs = osc_job, product
    with concurrent.futures.ProcessPoolExecutor(min(args.jobs, 4)) as pool:
        for job, line in pool.map(work, jobs):
            print(f"{job[0]:9s} {job[1]:12s} {job[2]:16s} seed {job[3]:2d}  {line}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
