#!/usr/bin/env python3
"""Drain-source margins of the F cell over the settled cycles, against 4 U_T and vdsat."""
import argparse
import sys

import numpy as np

import review


def margins(tree, process, temperature, cap, supply, io, prefix="xf.", tag=None, cycles=None):
    text = review.cell_text(tree)
    lines = review.point_header(process, temperature, cap, supply, io)
    tag = tag or f"hr_{tree}_{process}_{temperature:g}_{supply:g}_{io * 1e9:g}n"
    rows = review.devices(text, prefix)
    nodes = sorted({node for _, _, terminals, _ in rows for node in terminals.values()} - {"0"})
    saved = [review.device_vector(path, model, parameter)
             for path, model, _, _ in rows for parameter in ("vdsat", "id", "vgs", "vth")]
    figures, record, time, waves = review.run_transient(tag, text, lines, nodes, cycles=cycles, saved=saved)
    start, stop = review.settled_window(record)
    inside = (time >= start) & (time <= stop)
    volt = lambda node: np.zeros(inside.sum()) if node == "0" else waves[node][inside]
    unit = review.thermal_voltage(temperature)
    report = []
    for path, model, terminals, _ in rows:
        sign = 1 if model == review.osc_core.NFET else -1
        vds = sign * (volt(terminals["d"]) - volt(terminals["s"]))
        pick = lambda parameter: np.abs(waves[review.device_vector(path, model, parameter).lower()][inside])
        vdsat, current = pick("vdsat"), pick("id")
        overdrive = pick("vgs") - pick("vth")
        report.append({"device": path, "min": float(vds.min()), "mean": float(vds.mean()),
                       "max": float(vds.max()), "ut": float(vds.min() / unit),
                       "margin": float((vds - vdsat).min()), "overdrive": float(overdrive.mean()),
                       "id": float(current.mean()), "id_swing": float((current.max() - current.min()) / 2 / max(current.mean(), 1e-30)),
                       "diode": terminals["d"] == terminals["g"]})
    summary = {}
    for node in ("xdut.a1", "xdut.xf.t", "xdut.xf.o6", "xdut.xf.q2", "xdut.xf.vg", "xdut.xf.vgg", "xdut.xf.nco", "xdut.xf.nt", "vdd"):
        if node in waves:
            values = waves[node][inside]
            summary[node] = (float(values.min()), float(values.mean()), float(values.max()))
    return figures, report, unit, summary


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("tree", help="new, old or a folder under variants")
    parser.add_argument("process")
    parser.add_argument("temperature", type=float)
    parser.add_argument("supply", type=float)
    parser.add_argument("io", type=float)
    parser.add_argument("--cap", choices=("low", "high"))
    parser.add_argument("--all", action="store_true", help="every device that is not a diode")
    parser.add_argument("--prefix", default="xf.")
    args = parser.parse_args(argv)
    figures, report, unit, summary = margins(args.tree, args.process, args.temperature, args.cap, args.supply, args.io, args.prefix)
    print(f"{args.tree} {args.process} {args.temperature:g} C {args.supply:g} V {args.io * 1e9:g} nA: "
          f"f {figures['f_khz']:.3f} kHz, settle {figures['settle_pct']:.3f} %, "
          f"THD {figures['thd_pct_outi']:.2f} / {figures['thd_pct_outq']:.2f} %, 4 U_T = {4e3 * unit:.0f} mV")
    print("vds over the last 10 cycles; margin = min(vds - vdsat); overdrive = mean(|vgs| - |vth|); id mean and half swing over mean")
    print(f"{'device':10s} {'vds min':>8s} {'mean':>8s} {'max':>8s} {'min/U_T':>8s} {'margin':>8s} {'overdr':>8s} {'id':>10s} {'swing':>6s}")
    for row in report:
        if row["diode"]:
            continue
        low = row["min"] < 4 * unit or row["margin"] < 0.05
        if args.all or low:
            flag = " <" if low else ""
            print(f"{row['device']:10s} {row['min']:8.4f} {row['mean']:8.4f} {row['max']:8.4f} {row['ut']:8.2f} "
                  f"{row['margin']:8.4f} {row['overdrive']:8.4f} {row['id']:10.3e} {row['id_swing']:6.3f}{flag}")
    print("node          min      mean       max")
    for node, (low, mean, high) in summary.items():
        print(f"{node:12s} {low:8.4f} {mean:8.4f} {high:8.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
