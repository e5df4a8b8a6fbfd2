#!/usr/bin/env python3
"""Osc-bench runs of build/reduced/osc_core.spice with the wiring capacitors
kept on one group of nets only (keep_GROUP) or dropped on one group
(drop_GROUP), to find which wiring stops the extracted block. A capacitor
belongs to a group when either of its nets does. The device junctions stay
in every variant.

    make reduced
    python3 doc/studies/extracted_wiring/runs.py keep_states,drop_states 20n
"""
import argparse
import concurrent.futures
import importlib.util
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[3]
_spec = importlib.util.spec_from_file_location("regulated_runs", ROOT / "doc/studies/regulated_build/runs.py")
regulated = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(regulated)

# GROUPS
# regulated_build's groups, its loop group split into the F cell and the
# integrators, and nets by name (net_A+B)
GROUPS = {name: test for name, test in regulated.GROUPS.items() if name not in ("none", "all")}
GROUPS["fcell"] = lambda net: net.startswith("xf_")
GROUPS["integrators"] = lambda net: net.startswith(("xi1_", "xi2_")) or net in ("a1", "b1", "a2", "b2")


def member(group):
    if group.startswith("net_"):
        names = set(group[4:].split("+"))
        return lambda net: net in names
    if group not in GROUPS:
        raise SystemExit(f"error: unknown group {group}")
    return GROUPS[group]


def cells(variant):
    path = ROOT / "build/reduced/osc_core.spice"
    if not path.exists():
        raise SystemExit(f"error: {path} is missing, run make reduced")
    mode, group = variant.split("_", 1)
    if mode not in ("keep", "drop"):
        raise SystemExit(f"error: variant {variant} is not keep_GROUP or drop_GROUP")
    inside = member(group)
    lines, wiring = [], 0
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("Cw"):
            wiring += 1
            touched = inside(words[1]) or inside(words[2])
            if touched != (mode == "keep"):
                continue
        lines.append(line)
    if not wiring:
        raise SystemExit(f"error: no wiring capacitor in {path}")
    return "\n".join(lines) + "\n"


# regulated_build's runs take their netlist from here
regulated.variant = cells


def one(job):
    variant, corner, io = job
    return job, regulated.one((variant, corner, io, 0, 60))[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("variants", help="comma list of keep_GROUP and drop_GROUP, GROUP one of "
                        f"{', '.join(GROUPS)} or net_A+B")
    parser.add_argument("currents", help="comma list, such as 20n or 2n,20n")
    parser.add_argument("--corners", default=",".join(regulated.CORNERS))
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    variants = args.variants.split(",")
    for variant in variants:
        cells(variant)
    jobs = [(variant, corner, io) for variant in variants for corner in args.corners.split(",")
            for io in args.currents.split(",")]
    alive = 0
    with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
        for (variant, corner, io), line in pool.map(one, jobs):
            alive += "dead" not in line and "failed" not in line
            print(f"{variant:14s} {corner:8s} {io:5s} {line}", flush=True)
    print(f"{alive} of {len(jobs)} oscillate on both outputs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
