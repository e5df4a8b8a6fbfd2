import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
CORNERS = {"tt": ("tt", "nom", "typical", "typical", 27), "ss_cold": ("ss", "low", "low", "low", -40),
           "sf_cold": ("sf", "low", "low", "low", -40), "ff_hot": ("ff", "high", "high", "high", 85),
           "fs_hot": ("fs", "high", "high", "high", 85)}


def header(corner):
    fet, param, res, cap, temp = CORNERS[corner]
    lines = [f"* flat against merged fingers at {corner}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for part in (f"continuous/parameters_fet_{fet}.spice", f"continuous/parameters_res_{param}.spice",
                 f"continuous/parameters_cap_{param}.spice", "continuous/models_global.spice",
                 "continuous/models_fet.spice", "continuous/models_capacitors.spice",
                 f"corners/{fet}.spice", f"rescap/res_{res}__cap_{cap}.spice"):
        lines.append(f".include {KIT / part}")
    lines.append(f".temp {temp}")
    return lines


def run(deck):
    with tempfile.TemporaryDirectory(dir="/tmp") as folder:
        path = Path(folder) / "run.sp"
        path.write_text("\n".join(deck) + "\n.end\n")
        result = subprocess.run(["nice", "-n", "10", "ngspice", "-b", str(path)], capture_output=True,
                                text=True, cwd=folder, timeout=600)
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    if not values:
        sys.exit(result.stdout[-2000:] + result.stderr[-2000:])
    return values


# SINGLE DEVICE
# eight 4/1 fingers in parallel against one instance w=32 nf=8, same gate drive
def single(corner, kind, fingers, vgs):
    model = f"sky130_fd_pr__{kind}_g5v0d10v5"
    unit = 4 if kind == "nfet" else 8
    deck = header(corner)
    if kind == "nfet":
        deck += [f"VG g 0 {vgs}", "VDA da 0 1.5", "VDB db 0 1.5"]
        deck += [f"XF{i} da g 0 0 {model} w={unit} l=1" for i in range(fingers)]
        deck += [f"XM db g 0 0 {model} w={unit * fingers} l=1 nf={fingers}"]
    else:
        deck += ["VS s 0 3.3", f"VG g 0 {3.3 - vgs}", "VDA da 0 1.8", "VDB db 0 1.8"]
        deck += [f"XF{i} da g s s {model} w={unit} l=1" for i in range(fingers)]
        deck += [f"XM db g s s {model} w={unit * fingers} l=1 nf={fingers}"]
    deck += [".control", "op", "let flat = abs(i(vda))", "let merged = abs(i(vdb))", "print flat",
             "print merged", ".endc"]
    text = run(deck)
    flat, merged = text["flat"], text["merged"]
    return flat, merged


if __name__ == "__main__":
    corners = sys.argv[1:] or list(CORNERS)
    print("single device, weak inversion, current of 8 merged fingers against 8 flat ones")
    print(f"{'corner':8} {'kind':5} {'flat nA':>9} {'merged nA':>10} {'error %':>8}")
    for corner in corners:
        for kind, vgs in (("nfet", 0.55), ("pfet", 0.65)):
            flat, merged = single(corner, kind, 8, vgs)
            print(f"{corner:8} {kind:5} {flat * 1e9:9.3f} {merged * 1e9:10.3f} {100 * (merged / flat - 1):8.2f}")
