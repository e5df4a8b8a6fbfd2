#!/usr/bin/env python3
import math
import re

import numpy as np
from scipy.integrate import solve_ivp
from scipy.stats import norm

MODELS = "/opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice"
SLOPE = 1.3                       # weak-inversion slope factor n, assumed
THERMAL = 0.02585                 # U_T at 27 C
G_DESIGN = 33 / 32
THD_EDGE = 1.1                    # G_eff above which THD climbs past 5 %


def pelgrom(device):
    text = open(MODELS).read()
    return float(re.search(rf"sw_mm_vth0_sky130_fd_pr__{device}\s*=\s*([0-9.eE+-]+)", text).group(1))


def limit_cycle(gain):
    def field(_, state):
        x, y = state
        return [2 * gain * x / (1 + x * x) - 2 * x - y, x]

    solution = solve_ivp(field, (0, 600), [0.05, 0], max_step=0.05, rtol=1e-8, atol=1e-10)
    x = solution.y[0][solution.t > 400]
    return x.max() - x.min()


# MISMATCH OF G_EFF
nfet, pfet = pelgrom("nfet_g5v0d10v5"), pelgrom("pfet_g5v0d10v5")
scale = SLOPE * THERMAL
terms = [
    ("damping copy DMP, w=16", nfet / math.sqrt(16)),
    ("x charge mirror MA/MO, two w=8 pfets", math.sqrt(2) * pfet / math.sqrt(8)),
    ("x integrator PA/PB, two w=16", math.sqrt(2) * nfet / math.sqrt(16)),
    ("F input XXF, ZC, low-pass PA and PB, four w=8", 2 * nfet / math.sqrt(8)),
]
print(f"A_VT nfet {nfet * 1e3:.1f} mV um, pfet {pfet * 1e3:.1f} mV um, n U_T {scale * 1e3:.1f} mV")
total = 0.0
for name, sigma_vt in terms:
    share = sigma_vt / scale
    total += share ** 2
    print(f"  {name:48s} sigma(dVt) {sigma_vt * 1e3:5.2f} mV  sigma(G_eff)/G_eff {100 * share:5.1f} %")
sigma = math.sqrt(total)
inside = norm.cdf((THD_EDGE / G_DESIGN - 1) / sigma) - norm.cdf((1 / G_DESIGN - 1) / sigma)
only_damping = norm.cdf((1 / G_DESIGN - 1) / (terms[0][1] / scale))
print(f"combined sigma(G_eff)/G_eff {100 * sigma:.1f} %, design margin G - 1 = {100 * (G_DESIGN - 1):.1f} %")
print(f"share of samples with G_eff below 1 from DMP alone: {100 * only_damping:.0f} %")
print(f"share of samples with 1 < G_eff < {THD_EDGE}: {100 * inside:.0f} %, "
      f"chance that 30 of 30 fall inside: {inside ** 30:.1e}")

# G_EFF FROM A MEASURED SWING
print("peak-to-peak x of x' = G F(x) - 2x - y, y' = x, against G")
for gain in (1.01, G_DESIGN, 1.05, 1.1, 1.15, 1.2, 1.3):
    print(f"  G {gain:.3f}  swing {limit_cycle(gain):.3f}")
