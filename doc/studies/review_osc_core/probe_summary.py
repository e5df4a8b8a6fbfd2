#!/usr/bin/env python3
import sys

import numpy as np


def columns(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {name: data[:, index] for index, name in enumerate(names)}


# Range of every probed node over the last half of the record, and the state
# currents seen at the moment each integrator's shared source s is lowest.
for folder in sys.argv[1:]:
    probe = columns(f"{folder}/probe.txt")
    bench = columns(f"{folder}/osc.txt")
    time = probe["time"]
    late = time > 0.5 * time[-1]
    io = bench["io"][-1]
    print(folder)
    for name, values in probe.items():
        if name != "time":
            print(f"  {name:22s} min {values[late].min():8.4f} V  max {values[late].max():8.4f} V")
    for stage, output in (("xi1", "outi"), ("xi2", "outq")):
        source = probe[f"v(xdut.{stage}.s)"]
        index = np.flatnonzero(late)[np.argmin(source[late])]
        state = 2 * np.interp(time[index], bench["time"], bench[output]) / io
        print(f"  {stage}: s lowest {source[index] * 1e3:.2f} mV where I(state)/I_O = {state:.3f}, "
              f"dd there {probe[f'v(xdut.{stage}.dd)'][index]:.3f} V")
