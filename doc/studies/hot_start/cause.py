import argparse
import itertools

import numpy as np

import acprobe
import opscan
from common import cell, osc_core

# oscillation frequency of each point, near enough for the small-signal ratios
FREQUENCY = {"tt": 2.3e12, "ss_cold": 3.4e12, "ff_hot": 1.7e12, "sf_cold": 3.2e12, "fs_hot": 1.75e12}
TAILS = ("xf.xta", "xf.xtb", "xf.xto")


def point(name, corner, io):
    text = cell(name)
    tag = f"{name.split('.')[0]}_{corner}_{io * 1e9:g}n"
    scan = opscan.scan(text, corner, io, f"cause_op_{tag}")
    ratios = acprobe.measure(text, corner, io, FREQUENCY[corner] * io, f"cause_ac_{tag}")
    devices = scan["devices"]
    row = [name.split(".")[0], corner, f"{io * 1e9:g}"]
    row += [f"{1e3 * devices[path]['vds']:.0f}" for path in TAILS]
    row += [f"{devices['xf.xto']['id'] / io:.2f}",
            f"{devices['xf.xm5']['id'] / io:.2f} / {devices['xf.xm6']['id'] / io:.2f}",
            f"{abs(ratios['F']):.3f}", f"{abs(ratios['F']) / (2 * osc_core.tail_fingers(text) / 32):.3f}",
            f"{abs(ratios['damping']):.3f}"]
    return row


parser = argparse.ArgumentParser()
parser.add_argument("--cells", default="base.spice,osc_core_fix.spice")
parser.add_argument("--points", default="ff_hot:2e-9,fs_hot:2e-9,tt:2e-9,ff_hot:20e-9,tt:20e-9,ss_cold:200e-9")
args = parser.parse_args()
points = [(corner, float(io)) for corner, io in (item.split(":") for item in args.points.split(","))]
jobs = [(point, name, corner, io) for name, (corner, io) in itertools.product(args.cells.split(","), points)]
rows = osc_core.run_all(jobs)
print(osc_core.spice.rst_table(("cell", "corner", "I_O (nA)", "vds TA (mV)", "vds TB (mV)", "vds TO (mV)",
                                "I(TO)/I_O", "I(M5)/I(M6) in I_O", "dI(OUT)/dI(x)", "over 2 G_F", "damping"), rows))
