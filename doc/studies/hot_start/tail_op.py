import sys

import opscan
from common import cell, osc_core

name = sys.argv[1] if len(sys.argv) > 1 else "base.spice"
for corner, io in (("ff_hot", 2e-9), ("fs_hot", 2e-9), ("tt", 2e-9)):
    for fingers in (33, 40, 52):
        text = osc_core.with_tail(cell(name), fingers)
        scan = opscan.scan(text, corner, io, f"tailop_{name.split('.')[0]}_{corner}_{io * 1e9:g}n_{fingers}")
        to, m5, m6 = (scan["devices"][path] for path in ("xf.xto", "xf.xm5", "xf.xm6"))
        print(f"{name.split('.')[0]} {corner} {io * 1e9:g} nA  TO {fingers} fingers: I(TO) {to['id'] / io:.2f} I_O "
              f"(drawn ratio {fingers / 16 * scan['devices']['xf.xnt']['id'] / io:.2f}), vds {1e3 * to['vds']:.0f} mV, "
              f"I(M5) {m5['id'] / io:.2f}, I(M6) {m6['id'] / io:.2f}")
