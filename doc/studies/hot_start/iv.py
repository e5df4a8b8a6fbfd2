import sys

import numpy as np

from common import osc_core, spice

DECK = """
VD d 0 0.5
VG g 0 0
XN d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1
VDP dp 0 2.8
VGP gp 0 3.3
VB b 0 3.3
XP dp gp b b sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1
.control
set num_threads=1
dc VG 0 0.6 0.01
let in = -i(vd)
wrdata n.txt in
dc VGP 3.3 2.7 -0.01
let ip = i(vdp)
wrdata p.txt ip
.endc
.end
"""

for corner in sys.argv[1:]:
    lines = [f"* iv {corner}"] + osc_core.header(corner, 2e-9)
    folder = spice.run_deck(osc_core.RUNS / f"iv_{corner}", "\n".join(lines) + DECK)
    n = np.loadtxt(folder / "n.txt")
    p = np.loadtxt(folder / "p.txt")
    picks = [0, 10, 20, 30, 40, 50]
    print(corner, "nfet 4/1 at vds 0.5 V:", ", ".join(f"vgs {n[k, 0]:.2f} {n[k, 1] * 1e12:.3g} pA" for k in picks))
    slope = np.diff(np.log(n[:, 1])) / 0.01
    print(corner, "  n U_T (mV) at vgs 0.1..0.3:", ", ".join(f"{1e3 / slope[k]:.1f}" for k in (10, 20, 30)))
    print(corner, "pfet 8/1 at vsd 0.5 V:", ", ".join(f"vsg {3.3 - p[k, 0]:.2f} {p[k, 1] * 1e12:.3g} pA" for k in picks))
