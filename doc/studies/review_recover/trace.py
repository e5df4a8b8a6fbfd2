#!/usr/bin/env python3
import pathlib
import sys

import numpy as np

import runs  # noqa: F401, puts the project root on the path
from analysis import spice

# SAMPLES
# Supply, I_O, the outi peak to peak over the period before each time, and
# every probe node the record holds, at evenly spaced times.
folder = pathlib.Path(sys.argv[1])
count = int(sys.argv[2]) if len(sys.argv) > 2 else 24
columns = spice.read_wrdata(folder / "recover.txt")
time, io, outi = columns["time"], columns["io"], columns["outi"]
nodes = [name for name in columns if name.startswith("v(")]
print("time_ms vdd io_na outi_pp_na " + " ".join(name[7:-1] for name in nodes))
for moment in np.linspace(time[0], time[-1], count + 1)[1:]:
    index = min(np.searchsorted(time, moment), time.size - 1)
    period = 1 / (2.2e12 * max(io[index], 1e-10))
    span = (time > moment - period) & (time <= moment)
    swing = np.ptp(outi[span]) if np.count_nonzero(span) > 1 else 0.0
    values = " ".join(f"{columns[name][index]:.3f}" for name in nodes)
    print(f"{moment * 1e3:7.3f} {columns['vdd'][index]:.3f} {io[index] * 1e9:.2f} {swing * 1e9:.3f} {values}")
