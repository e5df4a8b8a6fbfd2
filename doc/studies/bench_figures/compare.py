#!/usr/bin/env python3
import argparse
import hashlib
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from analysis import osc_core, spice  # noqa: E402
from benches import osc_post, wave  # noqa: E402

RUNS = ROOT / "build" / "studies" / "bench_figures"
POST = ROOT / "benches" / "osc_post.py"
LIMIT = f"@m.xdut.xgl.m{osc_post.PFET}[id]"
TAIL = f"@m.xdut.xf.xto.m{osc_post.NFET}[id]"
PROBE = f"@m.xprobe.m{osc_post.PFET}[id]"
PROBE_DROP = 0.5                  # V across the probe, about 20 U_T
SAVED = ("v(vdd)", "v(xdut.gm)", "v(xdut.pb)", "i(voi)", "i(voq)", LIMIT, TAIL, PROBE)
LAW_DROPS = (0.005, 0.01, 0.015, 0.025, 0.05, 0.1)   # V, source to drain


# BENCH
def bench_cycles():
    counts = re.findall(r"^\.param cycles=(\d+)\s*$", osc_core.BENCH.read_text(), flags=re.MULTILINE)
    if len(counts) != 1:
        raise ValueError(f"{osc_core.BENCH}: {len(counts)} cycle counts, 1 expected")
    return int(counts[0])


# DECKS
def comparison_deck(text, corner, io, cycles, limit_fingers):
    """The osc bench with the device currents saved, an ascii rawfile written
    beside its record and a copy of XGL on pb held PROBE_DROP below the supply,
    which carries the saturated current that XGL would carry at the same gate."""
    deck = osc_core.deck(osc_core.BENCH, f"* bench figures {corner} {io:g}", osc_core.header(corner, io), text, cycles)
    instance = "XDUT vdd 0 io outi outq osc_core\n"
    start = "set num_threads=1\nrun\n"
    if deck.count(instance) != 1 or deck.count(start) != 1 or deck.count(".endc") != 1:
        raise ValueError("the osc bench no longer has one XDUT line, one run and one control block")
    # ngspice names the inner net of the flattened cell xdut.pb, so the probe's gate joins it
    probe = [f"VPD vdd pd {PROBE_DROP:g}",
             f"XPROBE pd xdut.pb vdd vdd {osc_post.PFET} w=8 l=1 mult={limit_fingers} m={limit_fingers}"]
    deck = deck.replace(instance, instance + "\n".join(probe) + "\n")
    deck = deck.replace(start, f"set num_threads=1\nsave all {LIMIT} {TAIL} {PROBE}\nrun\n")
    return deck.replace(".endc", f"set filetype=ascii\nwrite osc.raw {' '.join(SAVED)}\n.endc")


def law_deck(corner, gate_drive, limit_fingers):
    """A lone copy of XGL at the window's gate drive, at PROBE_DROP and then at each of LAW_DROPS."""
    lines = [f"* pfet triode law {corner}", *osc_core.header(corner, osc_core.NOMINAL_IO),
             f"VS s 0 {osc_core.VDD:g}", f"VG s g {gate_drive:.6g}", f"VD s d {PROBE_DROP:g}",
             f"XL d g s s {osc_post.PFET} w=8 l=1 mult={limit_fingers} m={limit_fingers}",
             ".control", "set num_threads=1", "op", "print -i(vd)"]
    for drop in LAW_DROPS:
        lines += [f"alter vd dc={drop:g}", "op", "print -i(vd)"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


# RAW FILE
def read_raw(path):
    """{name: vector} of an ascii rawfile of one real plot."""
    lines = pathlib.Path(path).read_text().splitlines()
    fields, first = {}, None
    for index, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key in ("Flags", "No. Variables", "No. Points"):
            fields[key] = value.strip()
        elif key == "Variables":
            first = index + 1
        elif key == "Values":
            values = index + 1
            break
    else:
        raise ValueError(f"{path}: no Values section")
    if fields.get("Flags") != "real" or first is None:
        raise ValueError(f"{path}: not one real plot with its variables")
    count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    names = [lines[first + number].split()[1].lower() for number in range(count)]
    numbers = " ".join(lines[values:]).split()
    if len(numbers) != points * (count + 1):
        raise ValueError(f"{path}: {len(numbers)} values, {points * (count + 1)} expected")
    table = np.array(numbers, dtype=float).reshape(points, count + 1)
    if not np.array_equal(table[:, 0], np.arange(points)) or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: point numbers out of order or a non-finite value")
    return dict(zip(names, table[:, 1:].T))


def vector(raw, name):
    for key in (name.lower(), f"i({name.lower()})"):
        if key in raw:
            return raw[key]
    raise ValueError(f"rawfile holds no {name}")


# FIGURES
def post_figures(record, temperature):
    """The post script's lines for the record, run as signoff runs it."""
    environment = dict(os.environ, SIGNOFF_TEMP=f"{temperature:g}")
    result = subprocess.run([sys.executable, str(POST), str(record)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, check=False)
    if result.returncode != 0:
        raise ValueError(f"osc_post failed: {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures.setdefault(name, []).append(float(value))
    return {name: values if name == "thd_pct" else values[0] for name, values in figures.items()}


def device_figures(raw, start, stop, io, fingers):
    time = raw["time"]
    mean = lambda values: wave.window_mean(time, values, start, stop)
    least = lambda values: wave.window_least(time, values, start, stop)

    # The kit reports both drain currents as positive, so a mean that is not
    # positive means a changed model or vector and stops the comparison.
    limit, tail, probe = (vector(raw, name) for name in (LIMIT, TAIL, PROBE))
    for name, values in ((LIMIT, limit), (TAIL, tail), (PROBE, probe)):
        if not mean(values) > 0:
            raise ValueError(f"{name} has a mean of {mean(values):g} A in the window, a positive current expected")

    saturated = fingers["XGL"] * io / 2
    supply = vector(raw, "v(vdd)")
    return {
        "g_frac": mean(limit) / saturated,
        "g_frac_probe": mean(limit / probe),
        "g_reg": mean(tail) / io,
        "headroom_i": least(2 * vector(raw, "i(voi)") / io),
        "headroom_q": least(2 * vector(raw, "i(voq)") / io),
        "probe": mean(probe) / saturated,
        "mirror": mean(tail) / mean(limit) * fingers["XGD"] / fingers["XTO"],
        "drop": mean(supply - vector(raw, "v(xdut.gm)")),
        "gate_drive": mean(supply - vector(raw, "v(xdut.pb)")),
    }


def triode_law(corner, gate_drive, limit_fingers):
    """(drop, current over the current at PROBE_DROP) of a lone copy of XGL."""
    folder = spice.run_deck(RUNS / f"law_{corner}", law_deck(corner, gate_drive, limit_fingers), timeout=None)
    log = (folder / "ngspice.log").read_text()
    currents = [float(value) for value in re.findall(r"^-i\(vd\) = (\S+)$", log, flags=re.MULTILINE)]
    if len(currents) != len(LAW_DROPS) + 1 or not all(current > 0 for current in currents):
        raise ValueError(f"the law run printed {currents}, {len(LAW_DROPS) + 1} positive currents expected")
    return [(drop, current / currents[0]) for drop, current in zip(LAW_DROPS, currents[1:])]


# REPORT
def report(cell, corner, io, cycles, post, device, law, thermal, g_max, window):
    digest = hashlib.sha256(cell.read_bytes()).hexdigest()[:12]
    print(f"osc bench on {cell} (sha256 {digest}), {corner}, {io * 1e9:g} nA, {cycles} cycles, "
          f"G_max {g_max:g}, U_T {thermal * 1e3:.2f} mV")
    print(f"window {window[0] * 1e6:.2f} to {window[1] * 1e6:.2f} us, f {post['f_khz']:.2f} kHz, "
          f"settle {post['settle_pct']:.2f} %, THD {post['thd_pct'][0]:.2f} / {post['thd_pct'][1]:.2f} %")
    print(f"mean V(VDD) - V(gm) {device['drop'] * 1e3:.2f} mV, mean V(VDD) - V(pb) {device['gate_drive']:.4f} V")
    print(f"probe current over N_GL I_O / 2 {device['probe']:.4f}, "
          f"I(XTO) over (N_TO / N_GD) I(XGL) {device['mirror']:.4f}")
    print()
    rows = [
        ("g_frac", "I(XGL) / (N_GL I_O / 2)", post["g_frac"], device["g_frac"]),
        ("g_frac", "I(XGL) / I(probe)", post["g_frac"], device["g_frac_probe"]),
        ("g_reg", "I(XTO) / I_O", post["g_reg"], device["g_reg"]),
        ("headroom", "least of 2 I(VOI) / I_O", post["headroom"], device["headroom_i"]),
        ("headroom", "least of 2 I(VOQ) / I_O", post["headroom"], device["headroom_q"]),
    ]
    print(spice.rst_table(("figure", "from the devices", "osc_post", "devices", "difference"),
                          [(name, source, f"{ours:.4f}", f"{theirs:.4f}", f"{ours - theirs:+.4f}")
                           for name, source, ours, theirs in rows]))
    print()
    print(f"lone copy of XGL at {device['gate_drive']:.4f} V gate drive, current over its current at {PROBE_DROP:g} V")
    print(spice.rst_table(("V(S) - V(D) (mV)", "kit", "1 - exp(-V/U_T)"),
                          [(f"{drop * 1e3:g}", f"{ratio:.4f}", f"{1 - np.exp(-drop / thermal):.4f}")
                           for drop, ratio in law]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="osc_post's g_frac, g_reg and headroom against device currents")
    parser.add_argument("--corner", default="tt", choices=tuple(osc_core.CORNERS))
    parser.add_argument("--io", type=float, default=osc_core.NOMINAL_IO)
    parser.add_argument("--cycles", type=int, default=None, help="the bench's own count if not given")
    parser.add_argument("--cell", type=pathlib.Path, default=osc_core.CELL)
    args = parser.parse_args(argv)

    try:
        text = osc_core.read_cell(args.cell)
        fingers = osc_post.gain_fingers(args.cell)
        g_max = osc_post.g_max(args.cell)
        temperature = osc_core.CORNERS[args.corner][1]
        thermal = osc_post.thermal_voltage({"SIGNOFF_TEMP": f"{temperature:g}"})
        cycles = args.cycles or bench_cycles()

        folder = RUNS / f"{args.corner}_{args.io * 1e9:g}n"
        # The cycle count bounds the run, so no wall-clock limit is set.
        spice.run_deck(folder, comparison_deck(text, args.corner, args.io, cycles, fingers["XGL"]), timeout=None)
        record = wave.read_record(folder / "osc.txt", osc_post.COLUMNS)
        post = post_figures(folder / "osc.txt", temperature)
        window = osc_post.window(record)
        device = device_figures(read_raw(folder / "osc.raw"), *window, float(record["io"][-1]), fingers)
        law = triode_law(args.corner, device["gate_drive"], fingers["XGL"])
    except (OSError, ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    report(args.cell, args.corner, args.io, cycles, post, device, law, thermal, g_max, window)
    return 0


if __name__ == "__main__":
    sys.exit(main())
