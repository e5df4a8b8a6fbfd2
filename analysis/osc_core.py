import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import sys

import numpy as np

from analysis import loop, spice
from benches import osc_post, wave

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELL = ROOT / "cells" / "osc_core.spice"
BENCH = ROOT / "benches" / "osc.sp"
RUNS = ROOT / "build" / "studies" / "osc_core"
WORKERS = int(os.environ.get("EIS_WORKERS", "4"))

# corner: (model section, temperature in C, MiM corner or None)
CORNERS = {
    "tt": ("tt", 27.0, None),
    "ss_cold": ("ss", -40.0, "low"),
    "ff_hot": ("ff", 85.0, "high"),
    "sf_cold": ("sf", -40.0, "low"),
    "fs_hot": ("fs", 85.0, "high"),
}
CAP_FILES = {"low": "parameters_cap_low.spice", "high": "parameters_cap_high.spice"}
CURRENTS = (2e-9, 20e-9, 200e-9)
NOMINAL_IO = 20e-9
VDD = 3.3
TAIL = "XTO"                     # F output tail, G_max = fingers / 10
TAIL_RANGE = (20, 52)
SEEDS = tuple(range(1, 31))
STEP_UP = 4                       # fingers, search above the drawn tail
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
STATE_FINGERS = 2                 # gate reference of a state current
UNIT_CURRENT = 0.5                # I_O per pfet source finger

# NETLIST
def read_cell(path=CELL):
    text = pathlib.Path(path).read_text()
    if ".subckt osc_core" not in text:
        raise ValueError(f"{path}: no osc_core subcircuit")
    return text


def tail_fingers(text):
    matches = re.findall(rf"^{TAIL}\s.*\bw=4\s+l=1\s+mult=(\d+)\s+m=\1\s*$", text, flags=re.MULTILINE)
    if len(matches) != 1:
        raise ValueError(f"expected one {TAIL} line, found {len(matches)}")
    return int(matches[0])


def with_tail(text, fingers):
    if not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"tail fingers must be a positive integer, not {fingers!r}")
    tail_fingers(text)
    return re.sub(rf"^({TAIL}\s.*\bw=4\s+l=1\s+)mult=\d+\s+m=\d+[ \t]*$",
                  lambda match: f"{match.group(1)}mult={fingers} m={fingers}",
                  text, flags=re.MULTILINE)


def parse_subcircuits(text):
    """{name: (ports, [(instance, nodes, model, parameters)])} of a flat SPICE file."""
    cells, current = {}, None
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            cells[current] = (words[2:], [])
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x") and current:
            nodes = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            cells[current][1].append((words[0], nodes[:-1], nodes[-1], parameters))
        elif current:
            raise ValueError(f"line {number}: cannot read {raw!r}")
    return cells


def flatten(cells, top="osc_core"):
    """Flat device list (path, model, {terminal: node}, parameters) with top-level node names."""
    devices = []

    def walk(cell, prefix, mapping):
        ports, lines = cells[cell]
        for instance, nodes, model, parameters in lines:
            names = [mapping.get(node, f"{prefix}{node}") for node in nodes]
            if model in cells:
                walk(model, f"{prefix}{instance.lower()}.", dict(zip(cells[model][0], names)))
            elif model in (NFET, PFET):
                terminals = dict(zip(("d", "g", "s", "b"), names))
                devices.append((f"{prefix}{instance.lower()}", model, terminals, parameters))
    if top not in cells:
        raise ValueError(f"no subcircuit {top}")
    walk(top, "", {port: port for port in cells[top][0]})
    return devices


def supply_branches(devices):
    """Devices that take current straight from VDD: pfets with their source on it and
    nfets with their drain on it."""
    branches = []
    for path, model, terminals, _ in devices:
        if model == PFET and terminals["s"] == "VDD" and terminals["d"] != "VDD":
            branches.append(path)
        elif model == NFET and terminals["d"] == "VDD" and terminals["s"] != "VDD":
            branches.append(path)
    return branches


def vector(path, model):
    return f"@m.xdut.{path}.m{model}[id]"


# DECKS
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


def corner_header(process, temperature, cap=None, supply=VDD, io=None, seed=None):
    """Model, temperature and parameter lines of one process point. Without io
    the deck is left to set its own control current."""
    if process not in PROCESSES:
        raise ValueError(f"unknown process {process!r}")
    if not math.isfinite(temperature):
        raise ValueError(f"temperature {temperature!r} is not finite")
    if cap is not None and cap not in CAP_FILES:
        raise ValueError(f"unknown MiM corner {cap!r}")
    if not (supply > 0 and math.isfinite(supply)):
        raise ValueError(f"supply {supply!r} is not positive")
    if io is not None and not (io > 0 and math.isfinite(io)):
        raise ValueError(f"control current {io!r} is not positive")
    library = spice.model_library()
    lines = [f".lib {library} {process}_mm" if seed is not None else f".lib {library} {process}"]
    if cap:
        lines.append(f".include {library.parent / 'continuous' / CAP_FILES[cap]}")
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines.append(f".option temp={temperature:g}")
    lines.append(f".param vdd={supply:g}" + (f" io={io:g}" if io is not None else ""))
    return lines


def header(corner, io, seed=None, supply=VDD):
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}")
    if not (io > 0 and math.isfinite(io)):
        raise ValueError(f"control current {io!r} is not positive")
    section, temperature, cap = CORNERS[corner]
    return corner_header(section, temperature, cap, supply, io, seed)


def deck(bench, title, lines, text, cycles=None):
    """A bench with its title line replaced, the header lines and the cell put
    in front, and optionally its cycle count changed."""
    body = pathlib.Path(bench).read_text().splitlines()
    if not body or not body[0].startswith("*"):
        raise ValueError(f"{bench}: no title line")
    if cycles is not None:
        body = [f".param cycles={cycles}" if line.startswith(".param cycles=") else line for line in body]
    return "\n".join([title] + list(lines) + [text] + body[1:]) + "\n"


def bench_deck(text, corner, io, seed=None, cycles=None):
    return deck(BENCH, f"* osc study {corner} {io:g}", header(corner, io, seed), text, cycles)


def operating_deck(text, corner, io, probes, seed=None):
    lines = [f"* osc operating point {corner} {io:g}"] + header(corner, io, seed) + [text]
    lines += ["VSUP vdd 0 {vdd}", "IIO vdd io {io}", "VOI vdd outi 0", "VOQ vdd outq 0",
              "XDUT vdd 0 io outi outq osc_core", ".control", "set num_threads=1", "op",
              "print -i(vsup)", "print i(voi)", "print i(voq)"]
    lines += [f"print {probe}" for probe in probes]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_prints(log, names):
    """Values of 'print' lines, by their printed name; every name exactly once."""
    return spice.read_measures(log, names, name=r"[^\s=]+")


# RUNS
def run_bench(tag, text, corner, io, seed=None, cycles=None):
    folder = spice.run_deck(RUNS / tag, bench_deck(text, corner, io, seed, cycles), timeout=1800)
    return named_figures(osc_post.figures(wave.read_record(folder / "osc.txt")))


def named_figures(lines):
    """The post script's lines as a dict, its two thd_pct lines as OUTI then OUTQ."""
    figures, thd = {}, []
    for name, value in lines:
        if name == "thd_pct":
            thd.append(value)
        elif name in figures:
            raise ValueError(f"{name} printed twice")
        else:
            figures[name] = value
    if len(thd) != 2:
        raise ValueError(f"expected two thd_pct lines, found {len(thd)}")
    figures["thd_pct_outi"], figures["thd_pct_outq"] = thd
    return figures


def alive(figures):
    return figures["f_khz"] > 0


def run_all(jobs):
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda job: job[0](*job[1:]), jobs))


def start_threshold(probe, low=TAIL_RANGE[0], high=TAIL_RANGE[1]):
    """Smallest tail finger count for which probe(fingers) oscillates, by bisection.
    probe(high) must oscillate and probe(low) must not."""
    if not low < high:
        raise ValueError(f"empty tail range {low} to {high}")
    if probe(low):
        raise ValueError(f"already oscillates at {low} fingers")
    if not probe(high):
        raise ValueError(f"does not oscillate at {high} fingers")
    while high - low > 1:
        middle = (low + high) // 2
        if probe(middle):
            high = middle
        else:
            low = middle
    return high


def g_start_point(text, corner, io, seed=None):
    tag = f"gstart_{corner}_{io * 1e9:g}n" + (f"_s{seed}" if seed is not None else "")
    cache = {}

    def probe(fingers):
        if fingers not in cache:
            figures = run_bench(f"{tag}_{fingers}", with_tail(text, fingers), corner, io, seed)
            cache[fingers] = alive(figures)
        return cache[fingers]
    high = upper_start(probe, tail_fingers(text))
    if high is None:
        return float("inf")
    if probe(TAIL_RANGE[0]):
        return float("-inf")
    # the threshold lies between the last dead and the first live count
    return start_threshold(probe, TAIL_RANGE[0], high) - 0.5


def upper_start(probe, design, step=STEP_UP):
    """First count from the drawn one upwards, in steps, that oscillates. Far above
    the threshold the cycle clips and the bench may call it dead, so the search
    starts at the drawn count rather than at the top of the range."""
    fingers = design
    while fingers <= TAIL_RANGE[1]:
        if probe(fingers):
            return fingers
        fingers += step
    return None


def relative_spread(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("need two or more positive finite values")
    centre = math.sqrt(values.max() * values.min())
    return values.max() / centre - 1, values.min() / centre - 1


def sample_sigma(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("need two or more finite values")
    return float(np.std(values, ddof=1))


# OFFSETS
def state_current(voltage, reference_voltage, reference_current, slope):
    return reference_current * math.exp((voltage - reference_voltage) / slope)


def offsets(point, nominal, gain):
    """Integrator offsets b1, b2 and the F input offset x0 of one operating point.
    point and nominal hold the currents of the state copies (ix, iy, in A) and of
    the F output pair (i5, i6); nominal fixes the state scale."""
    for name in ("ix", "iy", "i5", "i6"):
        for record in (point, nominal):
            if not record.get(name, 0) > 0:
                raise ValueError(f"{name} must be a positive current")
    scale = nominal["ix"]
    x = point["ix"] / scale - 1
    y = point["iy"] / scale - 1
    f = (point["i6"] - point["i5"]) / (point["i6"] + point["i5"])
    if abs(f) >= 1:
        raise ValueError("F output pair fully switched")
    x0 = math.tanh(math.atanh(f) / 2)   # f(u) = 2u/(1 + u^2), inverted
    return {"b2": x, "b1": 2 * x + y - gain * f, "x0": x0}


OP_PROBES = {
    "ix": ("xdmp", NFET),          # 2 I_x from the damping copy
    "iy": ("xya1", NFET),
    "i5": ("xf.xm5", NFET),
    "i6": ("xf.xm6", NFET),
}


def operating_point(tag, text, corner, io, seed=None):
    probes = [vector(path, model) for path, model in OP_PROBES.values()]
    folder = spice.run_deck(RUNS / tag, operating_deck(text, corner, io, probes, seed))
    log = (folder / "ngspice.log").read_text()
    values = read_prints(log, [probe.lower() for probe in probes])
    point = {name: abs(values[vector(path, model).lower()]) for name, (path, model) in OP_PROBES.items()}
    point["ix"] /= 2   # the damping copy has twice the state fingers
    return point


# IN-LOOP LAG
# Two-finger copies of each state with their drains held at 0.6 V, near the
# input diodes, and a zero-volt source in series with the F output. From one
# settled run the lag of each integrator is the phase of its output's derivative
# against its input current, and the F lag the phase of its output against x.
PROBES = """
VFO a1 a1f 0
XPX px x1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=2 m=2
VPX pxv px 0
VPXV pxv VSS 0.6
XPY py x2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=2 m=2
VPY pyv py 0
VPYV pyv VSS 0.6
"""


def with_probes(text):
    line = re.search(r"^XF VDD VSS x1 z a1 (.*)$", text, flags=re.MULTILINE)
    if not line or "\n.ends osc_core" not in text:
        raise ValueError("no F instance on a1 or no end of osc_core")
    text = text.replace(line.group(0), f"XF VDD VSS x1 z a1f {line.group(1)}")
    return text.replace("\n.ends osc_core", PROBES.rstrip() + "\n.ends osc_core")


def probe_deck(text, corner, io):
    deck = bench_deck(with_probes(text), corner, io)
    extra = ("let fo = i(v.xdut.vfo)\nlet px = i(v.xdut.vpx)\nlet py = i(v.xdut.vpy)\n"
             "wrdata probes.txt fo px py\n")
    if "wrdata osc.txt" not in deck:
        raise ValueError("bench writes no osc.txt")
    return deck.replace("wrdata osc.txt", extra + "wrdata osc.txt", 1)


def harmonic(time, signal, start, stop, periods, order=1):
    grid = np.linspace(start, stop, periods * 256, endpoint=False)
    samples = np.interp(grid, time, signal)
    spectrum = np.fft.rfft(samples - samples.mean()) / grid.size * 2
    return spectrum[periods * order]


def loop_lags(time, x, y, sink, periods=8):
    """Lag in rad of integrator 1 (input -(sink + 2x + y)), integrator 2 (input x)
    and the F cell (output -sink against x), all currents, from the last whole
    periods of x. sink is the current that F's output draws from a1."""
    f = -sink
    crossings, _ = wave.rising_crossings(time, x - np.mean(x[time > time[-1] / 2]))
    if crossings.size < periods + 1:
        raise ValueError(f"{crossings.size} crossings, need {periods + 1}")
    start, stop = crossings[-periods - 1], crossings[-1]
    omega = 2 * math.pi * periods / (stop - start)
    hx, hy, hf = (harmonic(time, signal, start, stop, periods) for signal in (x, y, f))
    derivative = lambda h: 1j * omega * h
    lag = lambda out, inp: float(-np.angle(out / inp))
    return {"f_khz": omega / (2 * math.pi * 1e3),
            "integrator_1": lag(derivative(hx), hf - 2 * hx - hy),
            "integrator_2": lag(derivative(hy), hx),
            "f_cell": lag(hf, hx),
            "rate_1": abs(derivative(hx) / (hf - 2 * hx - hy)) / (2 * math.pi * 1e3),
            "rate_2": abs(derivative(hy) / hx) / (2 * math.pi * 1e3)}


def report_lags(text, corner="tt", io=NOMINAL_IO):
    folder = spice.run_deck(RUNS / f"lags_{corner}", probe_deck(text, corner, io), timeout=1800)
    record = spice.read_wrdata(folder / "probes.txt")
    time = record["time"]
    lags = loop_lags(time, spice.pick(record, "px"), spice.pick(record, "py"), spice.pick(record, "fo"))
    print(f"In-loop lags, {corner}, {io * 1e9:g} nA, {lags['f_khz']:.2f} kHz")
    print(spice.rst_table(("part", "lag (rad)", "unity rate (kHz)"), [
        ("integrator 1", f"{lags['integrator_1']:.3f}", f"{lags['rate_1']:.1f}"),
        ("integrator 2", f"{lags['integrator_2']:.3f}", f"{lags['rate_2']:.1f}"),
        ("F cell", f"{lags['f_cell']:.3f}", "")]))
    return lags


# REPORTS
def report_g_start(text, corners=tuple(CORNERS), currents=CURRENTS):
    points = [(corner, io) for corner in corners for io in currents]
    thresholds = run_all([(g_start_point, text, corner, io) for corner, io in points])
    design = tail_fingers(text)
    rows = []
    for (corner, io), threshold in zip(points, thresholds):
        rows.append((corner, f"{io * 1e9:g}", f"{threshold:.1f}", f"{threshold / 10:.3f}", f"{design / threshold:.3f}"))
    print(f"G_start from the tail finger count at which the osc bench first oscillates (bisection, "
          f"{design} fingers as drawn, G_max = fingers/10, G_max/G_start = {design}/threshold)")
    print(spice.rst_table(("corner", "I_O (nA)", "threshold", "G_start", "G_eff"), rows))
    effective = [design / threshold for threshold in thresholds if math.isfinite(threshold)]
    outside = len(thresholds) - len(effective)
    if outside:
        print(f"{outside} points have their threshold outside {TAIL_RANGE[0]} to {TAIL_RANGE[1]} fingers (inf: "
              f"never starts in that range, -inf: starts at its low end) and are left out of the spread")
    high, low = relative_spread(effective)
    print(f"G_eff from {min(effective):.3f} to {max(effective):.3f}, {100 * low:+.1f} / {100 * high:+.1f} % about the geometric centre")
    return dict(zip(points, thresholds))


def report_monte_carlo(text, seeds=SEEDS, io=NOMINAL_IO):
    design = tail_fingers(text)
    nominal = operating_point("op_nominal", text, "tt", io)
    points = run_all([(operating_point, f"op_s{seed}", text, "tt", io, seed) for seed in seeds])
    benches = run_all([(run_bench, f"mc_s{seed}", text, "tt", io, seed) for seed in seeds])
    thresholds = run_all([(g_start_point, text, "tt", io, seed) for seed in seeds])
    rows, table = [], {"b1": [], "b2": [], "x0": [], "g": []}
    for seed, point, figures, threshold in zip(seeds, points, benches, thresholds):
        values = offsets(point, nominal, design / 10)
        gain = design / threshold if math.isfinite(threshold) else float("nan")
        for name in ("b1", "b2", "x0"):
            table[name].append(values[name])
        table["g"].append(gain)
        rows.append((seed, f"{values['b1']:+.3f}", f"{values['b2']:+.3f}", f"{values['x0']:+.3f}",
                     f"{gain:.3f}", "yes" if alive(figures) else "no", f"{figures['f_khz']:.2f}",
                     f"{figures['settle_pct']:.2f}", *(f"{value:.2f}" for value in thd_pair(figures))))
    print(f"Monte Carlo, tt_mm, 27 C, {io * 1e9:g} nA, seeds {seeds[0]} to {seeds[-1]}, tail {design} fingers")
    print(spice.rst_table(("seed", "b1", "b2", "x0", "G_eff", "starts", "f (kHz)", "settle (%)", "THD I (%)", "THD Q (%)"), rows))
    gains = np.array([gain for gain in table["g"] if math.isfinite(gain)])
    print(f"sigma: b1 {sample_sigma(table['b1']):.3f}, b2 {sample_sigma(table['b2']):.3f}, "
          f"x0 {sample_sigma(table['x0']):.3f}, G_eff {100 * sample_sigma(gains) / gains.mean():.2f} % "
          f"(mean {gains.mean():.3f}, {len(gains)} samples with a threshold inside {TAIL_RANGE[0]} to {TAIL_RANGE[1]} fingers)")
    started = sum(alive(figures) for figures in benches)
    thd = np.array([thd_pair(figures) for figures in benches])
    print(f"{started} of {len(seeds)} samples start; worst THD {thd[:, 0].max():.2f} % (OUTI), {thd[:, 1].max():.2f} % (OUTQ)")
    return table


def thd_pair(figures):
    return figures["thd_pct_outi"], figures["thd_pct_outq"]


def report_branches(text, io=NOMINAL_IO, corner="tt"):
    devices = flatten(parse_subcircuits(text))
    branches = supply_branches(devices)
    models = {path: model for path, model, _, _ in devices}
    probes = [vector(path, models[path]) for path in branches]
    folder = spice.run_deck(RUNS / "branches", operating_deck(text, corner, io, probes))
    log = (folder / "ngspice.log").read_text()
    values = read_prints(log, [probe.lower() for probe in probes] + ["-i(vsup)", "i(voi)", "i(voq)"])
    total = values.pop("-i(vsup)")
    outputs = values.pop("i(voi)") + values.pop("i(voq)")
    groups = {}
    for path in branches:
        group = path.split(".")[0] if "." in path else path
        groups[group] = groups.get(group, 0.0) + abs(values[vector(path, models[path]).lower()])
    rows = [(group, f"{current / io:.2f}") for group, current in sorted(groups.items(), key=lambda item: -item[1])]
    counted = sum(groups.values()) + io + outputs
    rows.append(("OUTI and OUTQ", f"{outputs / io:.2f}"))
    rows.append(("IO itself", "1.00"))
    rows.append(("sum", f"{counted / io:.2f}"))
    print(f"Supply current by branch, {corner}, operating point at {io * 1e9:g} nA, in units of I_O")
    print(spice.rst_table(("branch", "I / I_O"), rows))
    print(f"supply source: {total / io:.2f} I_O = {total * 1e6:.3f} uA; branches sum to {counted / total:.4f} of it")
    return groups, total


LOW_PASS_RATE = 1 / 16           # w_l, the low-pass against the integrators


def report_compare(text, threshold, corner="tt", io=NOMINAL_IO):
    """The revised-loop model beside the transistor loop at one point: G from the
    measured start threshold, f0 from the integrators' measured unity rates."""
    lags = report_lags(text, corner, io)
    figures = run_bench(f"compare_{corner}", text, corner, io)
    gain = tail_fingers(text) / threshold
    f0 = math.sqrt(lags["rate_1"] * lags["rate_2"])
    ratio, thd = figures["f_khz"] / f0, figures["thd_pct_outi"] / 100
    rows = []
    for case, options in (("no lag", {}),
                          ("measured lags", {"f_lag": lags["f_cell"],
                                             "loop_lag": lags["integrator_1"] + lags["integrator_2"]})):
        result = loop.compare(gain, LOW_PASS_RATE, ratio, thd, effective=True, form="circuit", **options)
        rows.append((case, f"{result.gain:.4f}", f"{result.model_ratio:.3f}", f"{100 * result.model_thd:.2f}",
                     f"{ratio:.3f}", f"{100 * thd:.2f}"))
    print(f"Revised loop against the transistor loop, {corner}, {io * 1e9:g} nA, G_eff = {gain:.3f}, "
          f"w_l = {LOW_PASS_RATE:g}, circuit form, f0 = {f0:.1f} kHz from the unity rates")
    print(spice.rst_table(("model", "G", "f/f0 model", "THD x model (%)", "f/f0 transistor", "THD x transistor (%)"), rows))


def main(argv=None):
    parser = argparse.ArgumentParser(description="transistor-level studies of cells/osc_core.spice")
    parser.add_argument("--g-start", action="store_true")
    parser.add_argument("--monte-carlo", action="store_true")
    parser.add_argument("--branches", action="store_true")
    parser.add_argument("--lags", action="store_true")
    parser.add_argument("--compare", type=float, metavar="THRESHOLD",
                        help="tail fingers at which the tt loop starts, from --g-start")
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args(argv)
    text = read_cell()
    if not (args.g_start or args.monte_carlo or args.branches or args.lags or args.compare):
        parser.error("choose --g-start, --monte-carlo, --branches, --lags or --compare")
    if args.compare:
        report_compare(text, args.compare)
    if args.lags:
        report_lags(text)
    if args.branches:
        report_branches(text)
    if args.g_start:
        report_g_start(text, corners=tuple(args.corners.split(",")))
    if args.monte_carlo:
        report_monte_carlo(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
