import argparse
import collections
import concurrent.futures
import math
import pathlib
import re
import subprocess
import sys

import numpy as np

from analysis import osc_core, spice
from benches import wave

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "osc_core.spice"
EXTRACTED = ROOT / "build" / "reduced" / "osc_core.spice"
RUNS = ROOT / "build" / "branch_currents"

TOP = "osc_core"
PORTS = ("vdd", "vss", "io", "outi", "outq")
DECK_NODES = {"vdd": "vdd", "vss": "0", "io": "io", "outi": "outi", "outq": "outq"}
CORNER = "tt"
IO = osc_core.NOMINAL_IO
RELATIVE = 0.01
FLOOR = 1e-3 * IO                 # A, 20 pA at 20 nA
VOLTAGE = 1e-3                    # V
CYCLES = 60                       # nominal cycles of the osc bench
JUDGED = 5                        # last whole cycles of OUTI
WORKERS = 3
BEHAVIOR = "set ngbehavior=hsa"

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
KIT = re.compile(r"sky130_fd_pr__\w+$", re.IGNORECASE)
PARAMETER = re.compile(r"^(\w+)=(\S+)$")

Device = collections.namedtuple("Device", "path model nets parameters")
Comparison = collections.namedtuple("Comparison", "rows differing one_sided worst")


class NetlistError(ValueError):
    pass


# NETLIST
def statements(text, source):
    """(line number, words) of every statement, continuation lines joined."""
    result = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not result:
                raise NetlistError(f"{source}:{number}: continuation without a statement")
            result[-1][1].extend(line[1:].split())
            continue
        result.append((number, line.split()))
    return result


def instance(words, where):
    positional = []
    parameters = {}
    for word in words[1:]:
        match = PARAMETER.match(word)
        if match:
            value = spice.scaled_value(match.group(2))
            if value is None:
                raise NetlistError(f"{where}: parameter {word!r} is not a number")
            parameters[match.group(1).lower()] = value
        elif parameters or "=" in word:
            raise NetlistError(f"{where}: cannot read {word!r}")
        else:
            positional.append(word)
    if len(positional) < 2:
        raise NetlistError(f"{where}: instance without nodes and model")
    return words[0], positional[:-1], positional[-1], parameters


def parse(text, source="netlist"):
    """Subcircuits {name: (ports, instances)} and the count of capacitor
    elements, which are left out. Only subcircuit instances and capacitors
    are read, and only inside a subcircuit."""
    cells = {}
    current = None
    capacitors = 0
    for number, words in statements(text, source):
        where = f"{source}:{number}"
        keyword = words[0].lower()
        if keyword == ".end":
            break
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise NetlistError(f"{where}: misplaced .subckt")
            current = words[1].lower()
            if current in cells:
                raise NetlistError(f"{where}: subcircuit {current} defined twice")
            cells[current] = ([word.lower() for word in words[2:]], [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            current = None
        elif current is None:
            raise NetlistError(f"{where}: {words[0]!r} outside a subcircuit")
        elif keyword.startswith("c"):
            if len(words) != 4 or spice.scaled_value(words[3]) is None:
                raise NetlistError(f"{where}: cannot read capacitor {' '.join(words)!r}")
            capacitors += 1
        elif keyword.startswith("x"):
            cells[current][1].append(instance(words, where))
        else:
            raise NetlistError(f"{where}: element {words[0]!r} is not read")
    if current is not None:
        raise NetlistError(f"{source}: subcircuit {current} has no .ends")
    if TOP not in cells:
        raise NetlistError(f"{source}: no subcircuit {TOP}")
    if tuple(cells[TOP][0]) != PORTS:
        raise NetlistError(f"{source}: {TOP} ports {' '.join(cells[TOP][0])}, expected {' '.join(PORTS)}")
    return cells, capacitors


def flatten(cells, source="netlist"):
    """Kit devices with instance paths as ngspice names them below the bench
    instance, and nets in the extraction's flat form (x1.n becomes x1_n)."""
    devices = []
    nodes = {}

    def net(prefix, node):
        name = (prefix + node).lower()
        flat = name.replace(".", "_").replace("/", "_")
        deck = DECK_NODES.get(flat, f"xdut.{name}")
        if nodes.setdefault(flat, deck) != deck:
            raise NetlistError(f"{source}: nets {nodes[flat]} and {deck} both read as {flat}")
        return flat

    def walk(cell, prefix, mapping, stack):
        ports, lines = cells[cell]
        for name, pins, model, parameters in lines:
            where = f"{source}: {prefix}{name}"
            names = [mapping[pin.lower()] if pin.lower() in mapping else net(prefix, pin) for pin in pins]
            key = model.lower()
            if key in cells:
                if key in stack:
                    raise NetlistError(f"{where}: {key} instantiates itself")
                if len(names) != len(cells[key][0]):
                    raise NetlistError(f"{where}: {len(names)} nodes for the {len(cells[key][0])} ports of {key}")
                walk(key, f"{prefix}{name.lower()}.", dict(zip(cells[key][0], names)), stack | {key})
            elif MOS.match(model):
                if len(names) != 4:
                    raise NetlistError(f"{where}: {len(names)} nodes for a MOS device")
                devices.append(Device(f"{prefix}{name.lower()}", key, tuple(names), parameters))
            elif KIT.match(model):
                devices.append(Device(f"{prefix}{name.lower()}", key, tuple(names), parameters))
            else:
                raise NetlistError(f"{where}: unknown model {model}")

    walk(TOP, "", {port: net("", port) for port in cells[TOP][0]}, {TOP})
    return devices, nodes


def deck_text(cells):
    lines = []
    for name, (ports, instances) in cells.items():
        lines.append(f".subckt {name} {' '.join(ports)}")
        for instance_name, pins, model, parameters in instances:
            values = " ".join(f"{key}={value:.12g}" for key, value in parameters.items())
            lines.append(f"{instance_name} {' '.join(pins)} {model} {values}".rstrip())
        lines.append(f".ends {name}")
    return "\n".join(lines)


class Netlist:
    def __init__(self, text, source):
        self.source = source
        self.cells, self.capacitors = parse(text, source)
        self.devices, self.nodes = flatten(self.cells, source)
        self.mos = [device for device in self.devices if MOS.match(device.model)]
        if not self.mos:
            raise NetlistError(f"{source}: no MOS device")
        self.text = deck_text(self.cells)

    @classmethod
    def read(cls, path):
        path = pathlib.Path(path)
        if not path.is_file():
            raise FileNotFoundError(f"no netlist at {path}")
        return cls(path.read_text(), str(path))

    def probes(self):
        return {device.path: f"@m.xdut.{device.path}.m{device.model}[id]" for device in self.mos}

    def voltages(self):
        return {flat: f"v({deck})" for flat, deck in self.nodes.items() if deck != "0"}


# GROUPS
def group_key(device):
    drain, gate, source, body = device.nets
    return device.model, tuple(sorted((drain, source))), gate, body


def groups(devices, currents):
    """Drain currents summed over devices of one model and the same nets, each
    taken into the first of its two channel nets in name order."""
    sums = {}
    for device in devices:
        key = group_key(device)
        current = currents[device.path]
        if device.nets[0] != key[1][0]:
            current = -current
        sums[key] = sums.get(key, 0.0) + current
    return sums


def group_name(key):
    model, (first, second), gate, body = key
    return f"{model.replace('sky130_fd_pr__', '')} {first}/{second} g={gate} b={body}"


# COMPARISON
def tolerance(first, second, floor=FLOOR, relative=RELATIVE):
    return max(relative * max(abs(first), abs(second)), floor)


def differs(first, second, floor=FLOOR, relative=RELATIVE):
    return abs(first - second) > tolerance(first, second, floor, relative)


def compare(first, second, floor=FLOOR, relative=RELATIVE):
    """Rows (key, first, second, share of the tolerance used) of the keys both
    sides hold, those that differ, the keys of one side only with the side
    that holds them, and the row that uses most of its tolerance."""
    for values in (first, second):
        if not all(math.isfinite(value) for value in values.values()):
            raise ValueError("value is not finite")
    rows = []
    for key in sorted(set(first) & set(second)):
        used = abs(first[key] - second[key]) / tolerance(first[key], second[key], floor, relative)
        rows.append((key, first[key], second[key], used))
    differing = [row for row in rows if differs(row[1], row[2], floor, relative)]
    one_sided = sorted([(key, 0) for key in set(first) - set(second)] + [(key, 1) for key in set(second) - set(first)])
    worst = max(rows, key=lambda row: row[3]) if rows else None
    return Comparison(rows, differing, one_sided, worst)


def passes(comparison):
    return bool(comparison.rows) and not comparison.differing and not comparison.one_sided


# RUNS
def run_deck(folder, deck, behavior=True, timeout=1800):
    """spice.run_deck with the kit's spinit as .spiceinit, with or without its
    ngbehavior line. ngspice takes ngbehavior only from an init file read
    before the netlist, so the deck's control block cannot set it. The log
    must confirm the mode that ran."""
    init = spice.spice_init().splitlines()
    if BEHAVIOR not in (line.strip() for line in init):
        raise RuntimeError(f"the kit's spinit has no line '{BEHAVIOR}'")
    if not behavior:
        init = [line for line in init if line.strip() != BEHAVIOR]
    if ".control\n" not in deck:
        raise ValueError("deck has no control block")
    deck = deck.replace(".control\n", ".control\nif $?ngbehavior\necho behavior $ngbehavior\n"
                        "else\necho behavior none\nend\n", 1)

    folder = spice.run_deck(folder, deck, timeout=timeout, init="\n".join(init))
    log = (folder / "ngspice.log").read_text()
    expected = "behavior hsa" if behavior else "behavior none"
    if expected not in (line.strip() for line in log.splitlines()):
        raise RuntimeError(f"{folder}: the log does not say '{expected}'")
    return log


def read_point(log, netlist):
    """Drain current of every MOS device, node voltages and terminal currents of
    an operating point log."""
    probes, voltages = netlist.probes(), netlist.voltages()
    terminals = {"supply": "-i(vsup)", "outi": "i(voi)", "outq": "i(voq)"}
    names = [name.lower() for name in list(probes.values()) + list(voltages.values()) + list(terminals.values())]
    values = spice.read_measures(log, names, name=r"[^\s=]+")
    return {"currents": {path: values[probe.lower()] for path, probe in probes.items()},
            "voltages": {net: values[name.lower()] for net, name in voltages.items()},
            "terminals": {key: values[name] for key, name in terminals.items()}}


def operating_point(folder, netlist, behavior=True):
    probes = list(netlist.probes().values()) + list(netlist.voltages().values())
    deck = osc_core.operating_deck(netlist.text, CORNER, IO, probes)
    point = read_point(run_deck(folder, deck, behavior), netlist)
    point["groups"] = groups(netlist.mos, point["currents"])
    return point


def oscillation(record, judged=JUDGED):
    """Frequency and mean peak to peak of OUTI over its last whole cycles."""
    io = float(record["io"][-1])
    if not io > 0:
        raise ValueError(f"I_O of {io:g} A is not positive")
    crossings, swings = wave.cycles(record["time"], record["outi"], io)
    if not wave.oscillating(swings, io, judged):
        raise ValueError(f"OUTI does not oscillate over its last {judged} cycles ({swings.size} whole cycles)")
    return {"f_hz": wave.frequency(crossings, judged), "swing": float(np.mean(swings[-judged:]))}


def transient(folder, netlist, behavior=True):
    deck = osc_core.bench_deck(netlist.text, CORNER, IO, cycles=CYCLES)
    run_deck(folder, deck, behavior)
    return oscillation(wave.read_record(pathlib.Path(folder) / "osc.txt"))


# REPORT
def table(comparison, names, heading, label, unit, scale):
    rows = comparison.differing
    lines = [(label(key), f"{first * scale:.4f}", f"{second * scale:.4f}", f"{100 * used:.1f}")
             for key, first, second, used in rows]
    lines += [(label(key), "missing" if side else "", "" if side else "missing", "")
              for key, side in comparison.one_sided]
    return spice.rst_table((heading, f"{names[0]} ({unit})", f"{names[1]} ({unit})", "of limit (%)"), lines)


def summary(title, comparison, label, unit, scale):
    if comparison.worst is None:
        return f"{title}: nothing in common"
    key, first, second, used = comparison.worst
    difference = abs(first - second) / max(abs(first), abs(second)) if max(abs(first), abs(second)) > 0 else 0.0
    return (f"{title}: {len(comparison.rows)} compared, {len(comparison.differing)} differ, "
            f"{len(comparison.one_sided)} on one side only; worst {label(key)} {first * scale:.4f} against "
            f"{second * scale:.4f} {unit} ({100 * difference:.3f} %, {100 * used:.1f} % of its limit)")


def report(title, names, point, other):
    """Prints the three comparisons of two operating points and returns whether all pass."""
    comparisons = [
        ("group", compare(point["groups"], other["groups"]), group_name, "nA", 1e9),
        ("terminal", compare(point["terminals"], other["terminals"]), str, "nA", 1e9),
        ("net", compare(point["voltages"], other["voltages"], floor=VOLTAGE, relative=0.0), str, "V", 1.0),
    ]
    print(f"{title}, {names[0]} against {names[1]}")
    good = True
    for part, comparison, label, unit, scale in comparisons:
        print(summary(f"  {part}s", comparison, label, unit, scale))
        if not passes(comparison):
            good = False
            print(table(comparison, names, part, label, unit, scale))
    supply = point["terminals"]["supply"], other["terminals"]["supply"]
    print(f"  supply current {supply[0] * 1e9:.3f} nA and {supply[1] * 1e9:.3f} nA "
          f"({supply[0] / IO:.3f} and {supply[1] / IO:.3f} I_O)")
    return good


def report_transient(first, second):
    rows = [("f (kHz)", first["f_hz"] / 1e3, second["f_hz"] / 1e3),
            ("OUTI swing (nA)", first["swing"] * 1e9, second["swing"] * 1e9)]
    print(f"Transient of the osc bench, {CYCLES} nominal cycles, last {JUDGED} cycles of OUTI, hsa against none")
    print(spice.rst_table(("figure", "hsa", "none", "difference (%)"),
                          [(name, f"{a:.4f}", f"{b:.4f}", f"{100 * (a - b) / max(abs(a), abs(b)):+.3f}")
                           for name, a, b in rows]))
    return not any(differs(a, b, floor=0.0) for _, a, b in rows)


def check(schematic, extracted, runs=RUNS):
    """Runs the five simulations, at most WORKERS at once, and prints the
    comparisons. True when everything agrees."""
    runs = pathlib.Path(runs)
    jobs = {
        "schematic": (operating_point, runs / "op_schematic", schematic, True),
        "extracted": (operating_point, runs / "op_extracted", extracted, True),
        "schematic_none": (operating_point, runs / "op_schematic_none", schematic, False),
        "tran": (transient, runs / "tran_schematic", schematic, True),
        "tran_none": (transient, runs / "tran_schematic_none", schematic, False),
    }
    print(f"{schematic.source}: {len(schematic.mos)} MOS devices in "
          f"{len(set(map(group_key, schematic.mos)))} groups")
    print(f"{extracted.source}: {len(extracted.mos)} MOS devices in {len(set(map(group_key, extracted.mos)))} "
          f"groups, {extracted.capacitors} wiring capacitors left out")
    print(f"Limits: {100 * RELATIVE:g} % of the larger current or {FLOOR * 1e12:g} pA, "
          f"{VOLTAGE * 1e3:g} mV on a net")

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(*job) for name, job in jobs.items()}
        result = lambda name: futures[name].result()
        good = report("Operating point, tt, 27 C, 20 nA", ("schematic", "extracted"),
                      result("schematic"), result("extracted"))
        good &= report("Schematic operating point", ("hsa", "none"), result("schematic"), result("schematic_none"))
        good &= report_transient(result("tran"), result("tran_none"))
        return good, {name: result(name) for name in jobs}


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="dc branch currents of the schematic against the extracted netlist, and with "
                    "ngbehavior=hsa against without it")
    parser.add_argument("--schematic", type=pathlib.Path, default=SCHEMATIC)
    parser.add_argument("--extracted", type=pathlib.Path, default=EXTRACTED)
    parser.add_argument("--runs", type=pathlib.Path, default=RUNS)
    args = parser.parse_args(argv)
    try:
        good, _ = check(Netlist.read(args.schematic), Netlist.read(args.extracted), args.runs)
    except (OSError, ValueError, RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print("branch currents agree" if good else "branch currents differ")
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
