#!/usr/bin/env python3
"""Operating point of the F cell alone at x = 0 with OUT held: node voltages and the current ratios of M1 to M6."""
import sys

import fout
import review

CAPS = {"ss": "low", "sf": "low", "ff": "high", "fs": "high", "tt": None}
NODES = ("x", "z", "xf.xin", "xf.ra", "xf.q2", "xf.rb", "xf.w", "xf.vg", "xf.vgg", "xf.nco", "xf.o6", "xf.t", "xf.nz", "xf.nzm", "xf.nt", "out")
DEVICES = ("xm1", "xm2", "xm3", "xm4", "xm5", "xm6", "xta", "xtb", "xto", "xnz", "xnt", "xpf1", "xpf2", "xxf", "xpn")


def deck(text, lines, voltage):
    body = [fout.BIAS, "VSUP vdd 0 {vdd}", "IIO vdd io {io}", "XB vdd 0 io pb pcas nc2 fbias",
            "IX vdd x {io}", "XXS x x 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2",
            "IZ vdd z {io}", "XZS z z 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2",
            f"VOUT out 0 {voltage}", "XF vdd 0 x z out pb pcas nc2 f_lp",
            ".control", "set num_threads=1", "op"]
    body += [f"print v({node})" for node in NODES]
    for device in DEVICES:
        model = "pfet" if device.startswith("xp") else "nfet"
        body.append(f"print @m.xf.{device}.msky130_fd_pr__{model}_g5v0d10v5[id] @m.xf.{device}.msky130_fd_pr__{model}_g5v0d10v5[vds]")
    body += [".endc", ".end"]
    return "\n".join(["* F cell operating point"] + list(lines) + [text] + body) + "\n"


def main(argv):
    tree, process, temperature, supply, io, voltage = argv[0], argv[1], float(argv[2]), float(argv[3]), float(argv[4]), float(argv[5])
    text = review.cell_text(tree)
    lines = review.point_header(process, temperature, CAPS[process], supply, io)
    tag = f"fop_{tree}_{process}_{temperature:g}_{supply:g}_{io * 1e9:g}n_{voltage:g}"
    folder = review.spice.run_deck(review.RUNS / tag, deck(text, lines, voltage))
    values = review.read_nodes((folder / "ngspice.log").read_text())
    print(f"{tree} {process} {temperature:g} C {supply:g} V {io * 1e9:g} nA, OUT at {voltage:g} V, x = 0")
    print("  " + "  ".join(f"{node}={values[f'v({node})']:.4f}" for node in NODES))
    for device in DEVICES:
        model = "pfet" if device.startswith("xp") else "nfet"
        key = f"@m.xf.{device}.msky130_fd_pr__{model}_g5v0d10v5"
        print(f"  {device:5s} id/I_O {abs(values[key + '[id]']) / io:7.4f}  vds {values[key + '[vds]']:+.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
