import json
import sys

from common import osc_core

UT = {"tt": 0.02585, "ff_hot": 0.03086, "fs_hot": 0.03086, "ss_cold": 0.02008, "sf_cold": 0.02008}
N_SLOPE = 2.2

for tag in sys.argv[1:]:
    scan = json.loads((osc_core.RUNS / tag / "scan.json").read_text())
    io, ut = scan["io"], UT[scan["corner"]]
    parts = []
    for node in ("x1", "x2", "z"):
        loss = {}
        for path, record in scan["devices"].items():
            terminals = record["terminals"]
            if terminals["d"] == node and terminals["g"] != node:
                loss[path] = record["gds"]
            elif terminals["s"] == node:
                loss[path] = abs(record["id"]) / ut
        # conductance against the integrator rate 2 I_O / (n C U_T), as a damping ratio
        scale = N_SLOPE * ut / (2 * io)
        total = sum(loss.values()) * scale
        parts.append(f"{node} {total:.3f} (" + ", ".join(f"{path} {value * scale:.3f}" for path, value in loss.items()) + ")")
    print(f"{tag:30s} " + "  ".join(parts))
