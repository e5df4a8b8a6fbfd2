#!/usr/bin/env python3
import argparse
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from benches import osc_post, wave  # noqa: E402

KIT = "/opt/pdk/sky130A/libs.tech/combined"
OUT = ROOT / "build/studies/review_amp_loop"

# name: process, temperature, res and cap
CORNERS = {
    "tt": ("tt", 27, "typical", "nom", "nom"),
    "ss_cold": ("ss", -40, "low", "low", "low"),
    "ff_hot": ("ff", 85, "high", "high", "high"),
    "sf_cold": ("sf", -40, "low", "low", "low"),
    "fs_hot": ("fs", 85, "high", "high", "high"),
}

# PROBES
# Each adds a zero-volt source in one branch, so the deck can write its current.
# Vectors are not named ge or tail, because ngspice reads ge as an operator.
PROBES = [
    ("XTO t TD VSS VSS", "XTO t_probe TD VSS VSS", "VTAIL t t_probe 0"),
    ("XGE gd gc gm VDD", "XGE ge_probe gc gm VDD", "VGE ge_probe gd 0"),
    ("XNKO gd nk VSS VSS", "XNKO nko_probe nk VSS VSS", "VNKO gd nko_probe 0"),
]
SAVED = "outi outq idd io gm vdd gc z itail ige inko"


def probed(text):
    for old, new, source in PROBES:
        if text.count(old) != 1:
            raise SystemExit(f"error: expected one line with '{old}'")
        text = text.replace(old, f"{source}\n{new}")
    return text


def header(corner, seed):
    process, temp, rescap, res, cap = CORNERS[corner]
    mismatch = 0 if seed is None else 1
    lines = [
        f"* review probe at {corner}",
        f".param MC_MM_SWITCH={mismatch}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {KIT}/continuous/parameters_fet_{process}.spice",
        f".include {KIT}/continuous/parameters_res_{res}.spice",
        f".include {KIT}/continuous/parameters_cap_{cap}.spice",
    ]
    lines += [f".include {KIT}/continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [
        f".include {KIT}/corners/{process}.spice",
        f".include {KIT}/corners/{process}/specialized_cells.spice",
        f".include {KIT}/rescap/res_{rescap}__cap_{rescap}.spice",
        f".include {KIT}/rescap/res_{rescap}__cap_{rescap}__lin.spice",
        f".option seed={1 if seed is None else seed}",
        f".temp {temp}",
    ]
    return "\n".join(lines) + "\n"


def deck(corner, seed, vdd, io, cycles, nodes=()):
    voltages = " ".join(f"v(xdut.{node})" for node in nodes)
    extra = f"wrdata nodes.txt {voltages}\n" if nodes else ""
    return header(corner, seed) + f"""\
.param vdd={vdd}
.param io={io}
.include cells.spice
.param cycles={cycles}
.param fest={{2.2e12*io}}
.param ramp={{2/fest}}
VSUP vdd 0 PWL(0 0 {{ramp}} {{vdd}})
IIO vdd iom PWL(0 0 {{ramp}} {{io}})
VIO iom io 0
VOI vdd outi 0
VOQ vdd outq 0
XDUT vdd 0 io outi outq osc_core
.tran {{0.01/fest}} {{cycles/fest}} 0 {{0.01/fest}}
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
let outi = i(voi)
let outq = i(voq)
let idd = -i(vsup)
let io = i(vio)
let gm = v(xdut.gm)
let gc = v(xdut.gc)
let z = v(xdut.z)
let itail = i(v.xdut.xf.vtail)
let ige = i(v.xdut.vge)
let inko = i(v.xdut.vnko)
wrdata osc.txt {SAVED}
{extra}.endc
.end
"""


def simulate(folder, corner, seed, vdd, io, cycles, hsa=True, schematic=ROOT / "cells/osc_core.spice", nodes=()):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(probed(pathlib.Path(schematic).read_text()))
    (folder / "run.sp").write_text(deck(corner, seed, vdd, io, cycles, nodes))
    init = "set num_threads=1\nset ng_nomodcheck\n" + ("set ngbehavior=hsa\n" if hsa else "")
    (folder / ".spiceinit").write_text(init)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (folder / "osc.txt").exists():
        raise SystemExit(f"error: ngspice failed in {folder}")
    return wave.read_record(folder / "osc.txt", ("time",) + tuple(SAVED.split()))


def temperature(corner):
    return CORNERS[corner][1]


def figures(record, corner, schematic=ROOT / "cells/osc_core.spice"):
    """The bench's own figures, and beside them the tail, GE and NKO currents
    over the same window."""
    environment = {"SIGNOFF_TEMP": str(temperature(corner))}
    bias = osc_post.Bias(osc_post.g_max(schematic), osc_post.thermal_voltage(environment))
    lines = dict()
    for name, value in osc_post.figures(record, bias):
        lines.setdefault(name, []).append(value)
    io = float(record["io"][-1])
    start, stop = osc_post.window(record)
    time = record["time"]
    mean = lambda name: wave.window_mean(time, record[name], start, stop)
    lines["tail_g"] = [mean("itail") / io]
    lines["ge_frac"] = [mean("ige") / (io / 2)]
    lines["nko_share"] = [mean("inko") / mean("ige")]
    lines["gc_v"] = [mean("gc")]
    lines["z_v"] = [mean("z")]
    lines["window_us"] = [1e6 * start, 1e6 * stop]
    return lines


def envelope(record, name="outi"):
    """Peak to peak of each cycle of one output, in units of I_O."""
    io, outputs = osc_post.cycles(record)
    return outputs[name][1] / io if name in outputs else np.array([])


def show(lines):
    return ", ".join(f"{name}=" + "..".join(f"{value:.4g}" for value in values)
                     for name, values in lines.items())


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--vdd", type=float, default=3.3)
    parser.add_argument("--io", default="20n")
    parser.add_argument("--cycles", type=int, default=60)
    parser.add_argument("--no-hsa", action="store_true")
    parser.add_argument("--envelope", action="store_true")
    parser.add_argument("--nodes", nargs="*", default=[], help="inner nets whose last voltage is printed")
    args = parser.parse_args(argv)
    name = f"{args.corner}_{args.io}_v{args.vdd}_c{args.cycles}_s{args.seed}" + ("_nohsa" if args.no_hsa else "")
    record = simulate(OUT / "probe" / re.sub(r"[^\w.]", "_", name), args.corner, args.seed,
                      args.vdd, args.io, args.cycles, hsa=not args.no_hsa, nodes=args.nodes)
    print(f"{name}: {show(figures(record, args.corner))}")
    if args.envelope:
        print("swing per cycle (I_O):", " ".join(f"{value:.3f}" for value in envelope(record)))
    if args.nodes:
        folder = OUT / "probe" / re.sub(r"[^\w.]", "_", name)
        last = np.loadtxt(folder / "nodes.txt", skiprows=1, ndmin=2)[-1]
        print("last voltages:", ", ".join(f"{node}={value:.3f}" for node, value in zip(args.nodes, last[1:])))
    return 0


if __name__ == "__main__":
    sys.exit(main())
