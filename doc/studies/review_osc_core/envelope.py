#!/usr/bin/env python3
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve()
sys.path[0] = str(HERE.parents[3])

from benches import wave  # noqa: E402


def growth(path):
    record = wave.read_record(path)
    time, outi, io = record["time"], record["outi"], float(record["io"][-1])
    crossings, swings = wave.cycles(time, outi, io)
    swings = swings / io
    rows = []
    for index in range(1, swings.size):
        ratio = swings[index] / swings[index - 1]
        rows.append((index, swings[index], (np.log(ratio) / (2 * np.pi)) + 1))
    return rows


# Envelope growth per cycle of OUTI. With x'' - 2(G - 1)x' + x = 0 the swing grows by
# exp(2 pi (G - 1)) a cycle, so G_eff = 1 + ln(ratio) / (2 pi) while the swing is small.
for name in sys.argv[1:]:
    rows = growth(name)
    print(name)
    for index, swing, g_eff in rows[:: max(1, len(rows) // 12)]:
        print(f"  cycle {index:3d}  swing {swing:7.4f} I_O  G_eff {g_eff:.4f}")
