import json
import re
import sys

import opscan
from common import cell, osc_core

# The cell gives no ad, as, pd or ps, so the kit models carry no junction at all.
# Each finger here gets its own drain and source of 0.5 um beyond the gate, which
# overstates the area of shared diffusions.
EXTENT = 0.5


def with_junctions(text):
    def add(match):
        line = match.group(0)
        width = float(re.search(r"\bw=(\S+)", line).group(1))
        fingers = int(re.search(r"\bnf=(\d+)", line).group(1))
        finger = width / fingers
        # the kit sets scale=1u, so areas are in um^2 and perimeters in um
        area = fingers * finger * EXTENT
        perimeter = fingers * 2 * (finger + EXTENT)
        return f"{line} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
    return re.sub(r"^X\S+ .*sky130_fd_pr__[np]fet_g5v0d10v5 .*$", add, text, flags=re.MULTILINE)


if __name__ == "__main__":
    for item in sys.argv[1:]:
        name, corner, io = item.split(":")
        text = ".option gmin=1e-18\n" + with_junctions(cell(name))
        tag = f"op_junction_{name.split('.')[0]}_{corner}_{float(io) * 1e9:g}n"
        result = opscan.scan(text, corner, float(io), tag)
        (osc_core.RUNS / tag / "scan.json").write_text(json.dumps(result, indent=1))
        print(tag)
