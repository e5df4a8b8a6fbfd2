#!/usr/bin/env python3
"""Osc bench at ss -40 C, 200 nA below the 3.0 V floor, old and new cell, to size the bias-stack margin."""
import concurrent.futures

import variants

POINTS = [(name, supply) for supply in (3.0, 2.9, 2.8, 2.7) for name in ("old", "new")]
with concurrent.futures.ThreadPoolExecutor(3) as pool:
    results = list(pool.map(lambda point: variants.run(point[0], "ss", -40.0, point[1], 200e-9), POINTS))
for (name, supply), figures in zip(POINTS, results):
    print(f"{name:4s} {supply:.1f} V  f {figures['f_khz']:8.2f} kHz  settle {figures['settle_pct']:7.3f} %  "
          f"THD {figures['thd_pct_outi']:6.2f} / {figures['thd_pct_outq']:6.2f} %")
