#!/usr/bin/env python3
"""Leakage into the slow nodes gc and z of osc_core at ff, 85 C and 2 nA, with
the loop opened: both nodes are held by sources at their settled voltages and
every device that drives them on purpose is turned off, so that what the
sources still supply is leakage (junctions, off channels, clamps), counted
high because the devices turned off here carry their off-state channel
current as well."""
import argparse
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[3]
KIT = "/opt/pdk/sky130A/libs.tech/combined"

# DESIGNED DRIVERS TURNED OFF
OFF = [
    ("XR gc gd VSS VSS", "XR gc VSS VSS VSS"),          # reference sink
    ("XD5 gc r5 la VDD", "XD5 gc la la VDD"),            # detector halves
    ("XD6 gc r6 la VDD", "XD6 gc la la VDD"),
    ("XPB X GB s VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=2 m=2",
     "XPB X VSS s VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=2 m=2"),   # servo discharge
]
SERVO_MOC = "XMOC X PCAS mo VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1\n.ends servo"


def opened(text):
    for old, new in OFF:
        if text.count(old) != 1:
            raise SystemExit(f"error: expected one line starting '{old}'")
        text = text.replace(old, new)
    if text.count(SERVO_MOC) != 1:
        raise SystemExit("error: servo charge output XMOC not found")
    return text.replace(SERVO_MOC, SERVO_MOC.replace("X PCAS mo", "X VDD mo"))


def removed(text):
    """The designed drivers taken out whole, so only the clamps, gates and
    wells that stay on the nodes leak."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] in (["XR"], ["XD5"], ["XD6"]):
            continue
        if words[:2] == ["XPB", "X"] or words[:2] == ["XMOC", "X"]:
            if "servo" in current:
                continue
        lines.append(line)
        if line.startswith(".subckt"):
            current.clear(); current.add(words[1])
    return "\n".join(lines) + "\n"


current = set()


def deck(cells, vgc, vz):
    corner = "ff"
    return f"""* slow node leakage
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {KIT}/continuous/parameters_fet_{corner}.spice
.include {KIT}/continuous/parameters_res_high.spice
.include {KIT}/continuous/parameters_cap_high.spice
.include {KIT}/continuous/models_global.spice
.include {KIT}/continuous/models_fet.spice
.include {KIT}/continuous/models_capacitors.spice
.include {KIT}/corners/{corner}.spice
.include {KIT}/rescap/res_high__cap_high.spice
.temp 85
.include {cells}
VSUP vdd 0 3.3
IIO vdd io 2n
VOI vdd outi 0
VOQ vdd outq 0
XDUT vdd 0 io outi outq osc_core
VGC xdut.gc 0 {vgc}
VZ xdut.z 0 {vz}
.control
set num_threads=1
op
let igc = -i(vgc)
let iz = -i(vz)
echo "igc = $&igc"
echo "iz = $&iz"
.endc
.end
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vgc", type=float, required=True, help="settled gc voltage at ff_hot, 2 nA")
    parser.add_argument("--vz", type=float, required=True, help="settled z voltage at ff_hot, 2 nA")
    parser.add_argument("--folder", type=pathlib.Path, default=ROOT / "build/studies/slow_node_leakage")
    args = parser.parse_args(argv)
    args.folder.mkdir(parents=True, exist_ok=True)
    text = (ROOT / "cells/osc_core.spice").read_text()
    results = {}
    for name, cell in (("designed", text), ("opened", opened(text)), ("removed", removed(text))):
        cells = args.folder / f"{name}.spice"
        cells.write_text(cell)
        run = args.folder / f"{name}.sp"
        run.write_text(deck(cells, args.vgc, args.vz))
        (args.folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
        out = subprocess.run(["ngspice", "-b", run.name], cwd=args.folder, capture_output=True, text=True)
        values = {("vgc" if key == "igc" else "vz"): value for key, value in re.findall(r"^(igc|iz) = (\S+)$", out.stdout, flags=re.MULTILINE)}
        if set(values) != {"vgc", "vz"}:
            print(out.stdout[-2000:], out.stderr[-2000:], file=sys.stderr)
            raise SystemExit(f"error: ngspice gave no source currents for {name}")
        results[name] = {key: float(value) for key, value in values.items()}
    for name, values in results.items():
        print(f"{name:9s} into gc {-values['vgc'] * 1e12:9.3f} pA   into z {-values['vz'] * 1e12:9.3f} pA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
