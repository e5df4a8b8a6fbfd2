#!/usr/bin/env python3
"""The osc bench on the old cell, the new cell and the new cell with one part of the change undone."""
import concurrent.futures
import sys

import review
from analysis import osc_core, spice
from benches import osc_post, wave

NEW = review.cell_text("new")
OLD = review.cell_text("old")


def swap(text, old, new):
    if text.count(old) != 1:
        raise ValueError(f"expected one {old!r}")
    return text.replace(old, new)


def with_cascode(text):
    text = swap(text, "XM5 OUT q2 t VSS", "XM5 o5 q2 t VSS")
    return swap(text, "XC6 VDD nco o6 VSS", "XC5 OUT nco o5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=4\nXC6 VDD nco o6 VSS")


def with_old_stacks(text):
    text = swap(text, "XBG vg vg vgr VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=4",
                "XBG vg vg vgr VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 nf=8")
    text = swap(text, "XBGR vgr vgr VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1",
                "XBGR vgr vgr VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 nf=8")
    text = swap(text, "XBO nco nco nor VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1",
                "XBO nco nco nor VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2")
    return swap(text, "XBOR nor nor VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1",
                "XBOR nor nor VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=2")


VARIANTS = {
    "old": OLD,
    "old_to34": osc_core.with_tail(OLD, 34),
    "new_to33": osc_core.with_tail(NEW, 33),
    "new_cascode": with_cascode(NEW),
    "new_old_stacks": with_old_stacks(NEW),
    "new": NEW,
}
CAPS = {"ss": "low", "sf": "low", "ff": "high", "fs": "high", "tt": None}


def run(variant, process, temperature, supply, io):
    lines = osc_core.corner_header(process, temperature, CAPS[process], supply, io)
    tag = f"var_{variant}_{process}_{temperature:g}_{supply:g}_{io * 1e9:g}n"
    deck = osc_core.deck(osc_core.BENCH, f"* variant {variant}", lines, VARIANTS[variant])
    folder = spice.run_deck(review.RUNS / tag, deck, timeout=3600)
    return osc_core.named_figures(osc_post.figures(wave.read_record(folder / "osc.txt")))


def main(argv):
    process, temperature, supply, io = argv[0], float(argv[1]), float(argv[2]), float(argv[3])
    names = argv[4].split(",") if len(argv) > 4 else list(VARIANTS)
    with concurrent.futures.ThreadPoolExecutor(int(__import__("os").environ.get("WORKERS", "3"))) as pool:
        results = list(pool.map(lambda name: run(name, process, temperature, supply, io), names))
    print(f"{process} {temperature:g} C {supply:g} V {io * 1e9:g} nA")
    for name, figures in zip(names, results):
        print(f"  {name:15s} f {figures['f_khz']:9.3f} kHz  settle {figures['settle_pct']:7.3f} %  "
              f"THD {figures['thd_pct_outi']:6.2f} / {figures['thd_pct_outq']:6.2f} %  idd {figures['idd_ua']:.4f} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))


def write_tree(name, text):
    """A copy of the new tree with this variant's cell, for signoff sim and headroom.py."""
    import shutil
    target = review.HERE / "variants" / name
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(review.TREES["new"], target, ignore=shutil.ignore_patterns("build", "__pycache__"))
    (target / "cells" / "osc_core.spice").write_text(text)
    return target
