#!/usr/bin/env python3
"""Osc-bench runs of the regulated osc_core schematic and of the variants that
the design review's B rows and AR1 compare it with, at the five corners or
over the 30 mismatch seeds at tt. Run folders go to build/studies/regulated."""
import argparse
import concurrent.futures
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from benches import wave  # noqa: E402

KIT = "/opt/pdk/sky130A/libs.tech/combined"
CORNERS = {
    "tt": ("tt", "nom", "nom", "typical", 27),
    "ss_cold": ("ss", "low", "low", "low", -40),
    "ff_hot": ("ff", "high", "high", "high", 85),
    "sf_cold": ("sf", "low", "low", "low", -40),
    "fs_hot": ("fs", "high", "high", "high", 85),
}
CURRENTS = ("2n", "20n", "200n")
PROBES = ("gc", "gm", "z", "x1", "x2", "a1", "b1")

# VARIANTS
# Each is the committed schematic with a few lines changed back to what a
# step of the build had. All finger counts are unit fingers.
SERVO_BIAS = """XSSA ssam pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XSSAC sa pcas ssam VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XSSB ssbm pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XSSBC sb pcas ssbm VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1
XS VDD VSS sa sb z pb pcas nc2 servo"""


def mult(name, old, new, head):
    return (f"{head} w=4 l=1 mult={old} m={old}" if name == "n" else f"{head} w=8 l=1 mult={old} m={old}",
            f"{head} w=4 l=1 mult={new} m={new}" if name == "n" else f"{head} w=8 l=1 mult={new} m={new}")


VARIANTS = {
    "final": [],
    # B5: no tail halves into a1 and b1, fixed sources of 5 and 2 I_O
    "no_tail_halves": [
        mult("p", 9, 10, "XSA1 sa1m pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5"),
        mult("p", 3, 4, "XSB1 sb1m pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5"),
        ("XTA1 sa1m tp VDD VDD", "XTA1 tp tp VDD VDD"),
        ("XTB1 sb1m tp VDD VDD", "XTB1 tp tp VDD VDD"),
    ],
    # B6: no catches on a1 and b1
    "no_ab_catch": [("XKA1 VDD k1_ct a1 VSS", "XKA1 VSS VSS VSS VSS"), ("XKB1 VDD k1_ct b1 VSS", "XKB1 VSS VSS VSS VSS")],
    # B7: fixed I_O/2 biases on the servo's input diodes
    "servo_bias": [("XS VDD VSS sa sb z pb pcas nc2 servo", SERVO_BIAS)],
    # B8: no start-up clamp on z
    "no_z_clamp": [("XZD VDD zk z VSS", "XZD VSS VSS VSS VSS")],
    # B9: G_max 1.8
    "gmax_1p8": [mult("n", 26, 18, "XTO t TD VSS VSS sky130_fd_pr__nfet_g5v0d10v5"),
                 mult("n", 13, 9, "XTH tp gd VSS VSS sky130_fd_pr__nfet_g5v0d10v5")],
    # AR1: discharge limited to the charge current (LA 2 I(GD) against R of I(GD)),
    # with the detector scaled up to balance near the same amplitude
    "limit_1x": [mult("p", 1, 2, "XLA la hp VDD VDD sky130_fd_pr__pfet_g5v0d10v5"),
                 mult("n", 2, 5, "XR gc gd VSS VSS sky130_fd_pr__nfet_g5v0d10v5"),
                 mult("p", 3, 8, "XD5 gc r5 la VDD sky130_fd_pr__pfet_g5v0d10v5"),
                 mult("p", 3, 8, "XD6 gc r6 la VDD sky130_fd_pr__pfet_g5v0d10v5")],
    # the planted faults, on the schematic alone
    "fault_g_below_one": [mult("n", 26, 6, "XTO t TD VSS VSS sky130_fd_pr__nfet_g5v0d10v5")],
    "fault_aref_four_times": [mult("n", 2, 8, "XR gc gd VSS VSS sky130_fd_pr__nfet_g5v0d10v5")],
    "fault_half_capacitor": [("XC1_3 x1 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66\n"
                              "XC1_4 x1 VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66\n", "")],
}


# WIRING GROUPS
# Extracted runs drop the wiring capacitors that touch one group of nets.
AGC = {"r5", "r6", "sa", "sb", "nk", "gd", "la", "hp", "fk", "fq", "kn", "zk", "gm", "gc", "tp",
       "k1_ct", "xf_ts", "ec1", "ec2", "ec3", "zp1", "zp2", "zp3"}
GROUPS = {
    "none": lambda net: False,
    "all": lambda net: True,
    "agc": lambda net: net in AGC,
    "loop": lambda net: net.startswith(("xf_", "xi1_", "xi2_")) or net in ("a1", "b1", "a2", "b2"),
    "servo": lambda net: net.startswith("xs_") or net == "z",
    "states": lambda net: net in ("x1", "x2"),
}


def extracted(group):
    path = ROOT / "build/reduced/osc_core.spice"
    if not path.exists():
        raise SystemExit(f"error: {path} is missing, run make reduced")
    drop = GROUPS[group]
    kept = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("Cw") and (drop(words[1]) or drop(words[2])):
            continue
        kept.append(line)
    return "\n".join(kept) + "\n"


def variant(name):
    if name.startswith("extracted_"):
        return extracted(name[len("extracted_"):])
    text = (ROOT / "cells/osc_core.spice").read_text()
    for old, new in VARIANTS[name]:
        if text.count(old) != 1:
            raise SystemExit(f"error: variant {name}: '{old[:60]}' found {text.count(old)} times")
        text = text.replace(old, new)
    return text


def models(process, res, cap, rescap, temp, seed):
    """Model, corner and seed lines of a schematic deck."""
    return f""".param MC_MM_SWITCH={1 if seed else 0}
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {KIT}/continuous/parameters_fet_{process}.spice
.include {KIT}/continuous/parameters_res_{res}.spice
.include {KIT}/continuous/parameters_cap_{cap}.spice
.include {KIT}/continuous/models_global.spice
.include {KIT}/continuous/models_fet.spice
.include {KIT}/continuous/models_capacitors.spice
.include {KIT}/corners/{process}.spice
.include {KIT}/rescap/res_{rescap}__cap_{rescap}.spice
.option seed={seed or 1}
.temp {temp}
"""


def deck(corner, io, cycles, seed):
    probes = " ".join(f"v(xdut.{net})" for net in PROBES)
    return f"""* regulated osc_core, osc bench
{models(*CORNERS[corner], seed)}.param vdd=3.3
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
wrdata run.txt outi outq idd io {probes}
.endc
.end
"""


def one(job):
    name, corner, io, seed, cycles = job
    folder = ROOT / "build/studies/regulated" / name / f"{corner}_{io}_{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(variant(name))
    (folder / "run.sp").write_text(deck(corner, io, cycles, seed))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    if result.returncode or not (folder / "run.txt").exists():
        return job, "simulation failed"
    record = wave.read_record(folder / "run.txt", ("time", "outi", "outq", "idd", "io"))
    time, current = record["time"], record["io"][-1]
    parts = []
    for output in ("outi", "outq"):
        crossings, swings = wave.cycles(time, record[output], current)
        if not wave.oscillating(swings, current):
            parts.append(f"{output} dead")
            continue
        thd = wave.coherent_thd(time, record[output], crossings)[0]
        final = swings[-1]
        late = np.nonzero(np.abs(swings / final - 1) > 0.01)[0]
        settled = late[-1] + 1 if late.size else 0
        parts.append(f"{output} f {wave.frequency(crossings) / 1e3:.2f} kHz thd {100 * thd:.2f} % "
                     f"settle {100 * wave.settle_spread(swings):.2f} % 1% at {settled}/{swings.size} "
                     f"swing {final / current:.3f}")
    tail = time > time[-1] - 0.2 * (time[-1] - time[0])
    parts.append(f"idd {1e6 * wave.window_mean(time, record['idd'], time[tail][0], time[-1]):.3f} uA")
    return job, " | ".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=("corners", "mc"))
    parser.add_argument("variant", choices=sorted(VARIANTS) + [f"extracted_{group}" for group in GROUPS],
                        help="a schematic variant, or extracted_GROUP: build/reduced/osc_core.spice "
                             "without the wiring capacitors on GROUP's nets")
    parser.add_argument("--cycles", type=int, default=60)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    if args.kind == "corners":
        jobs = [(args.variant, corner, io, 0, args.cycles) for corner in CORNERS for io in CURRENTS]
    else:
        jobs = [(args.variant, "tt", "20n", seed, args.cycles) for seed in range(1, 31)]
    starts = 0
    with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
        for (name, corner, io, seed, _), line in pool.map(one, jobs):
            alive = "dead" not in line and "failed" not in line
            starts += alive
            print(f"{corner:8s} {io:5s} seed {seed:2d}  {line}")
    print(f"{starts} of {len(jobs)} oscillate on both outputs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
