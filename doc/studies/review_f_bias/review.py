import math
import pathlib
import re
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE / "new"))

from analysis import osc_core, spice  # noqa: E402
from benches import osc_post, wave  # noqa: E402

RUNS = HERE / "runs"
TREES = {"new": HERE / "new", "old": HERE / "old"}
PORTS = {"VDD": "vdd", "VSS": "0", "IO": "io", "OUTI": "outi", "OUTQ": "outq"}
BOLTZMANN_Q = 8.617333e-5


def thermal_voltage(temperature):
    return BOLTZMANN_Q * (temperature + 273.15)


def cell_text(tree):
    folder = TREES.get(tree, HERE / "variants" / tree)
    return osc_core.read_cell(folder / "cells" / "osc_core.spice")


def devices(text, prefix=None):
    """(path, model, terminals) of every MOSFET, node names as seen from the bench."""
    rows = []
    for path, model, terminals, parameters in osc_core.flatten(osc_core.parse_subcircuits(text)):
        if prefix and not path.startswith(prefix):
            continue
        nodes = {key: PORTS.get(node, f"xdut.{node}") for key, node in terminals.items()}
        rows.append((path, model, nodes, parameters))
    return rows


def node_vector(node):
    return "0" if node == "0" else f"v({node})"


# POINTS
def point_header(process, temperature, cap, supply, io, seed=None):
    return osc_core.corner_header(process, temperature, cap, supply, io, seed)


def corner_point(corner):
    process, temperature, cap = osc_core.CORNERS[corner]
    return process, temperature, cap


# TRANSIENT WITH PROBES
PARAMETERS = ("vds", "vgs", "vth", "vdsat", "id")


def device_vector(path, model, parameter):
    return f"@m.xdut.{path}.m{model}[{parameter}]"


def transient_deck(text, lines, nodes, cycles=None, ramp=None, extra="", saved=()):
    body = osc_core.BENCH.read_text().splitlines()
    if cycles is not None:
        body = [f".param cycles={cycles}" if line.startswith(".param cycles=") else line for line in body]
    if ramp is not None:
        body = [ramp if line.startswith("VSUP ") or line.startswith("IIO ") and ramp.startswith("IIO") else line
                for line in body]
    vectors = " ".join(f"v({node})" for node in nodes)
    writes = f"wrdata osc.txt outi outq idd io\nwrdata nodes.txt {vectors}"
    if saved:
        writes += "\nwrdata devices.txt " + " ".join(saved)
        extra += "\n.save all\n" + "\n".join(f".save {vector}" for vector in saved)
    body = [line.replace("wrdata osc.txt outi outq idd io", writes) for line in body]
    return "\n".join(["* review transient"] + list(lines) + [text, extra] + body[1:]) + "\n"


def run_transient(tag, text, lines, nodes, **options):
    folder = spice.run_deck(RUNS / tag, transient_deck(text, lines, nodes, **options), timeout=3600)
    record = wave.read_record(folder / "osc.txt")
    figures = osc_core.named_figures(osc_post.figures(record))
    columns = spice.read_wrdata(folder / "nodes.txt")
    waves = {name[2:-1]: values for name, values in columns.items() if name.startswith("v(")}
    if options.get("saved"):
        for name, values in spice.read_wrdata(folder / "devices.txt").items():
            if name.startswith("@"):
                waves[name] = values
    return figures, record, columns[next(iter(columns))], waves


def settled_window(record, periods=10):
    """Start and stop of the last whole periods of OUTI, or the last fifth of the run."""
    time = record["time"]
    io, outputs = osc_post.cycles(record)
    crossings = outputs["outi"][0]
    if osc_post.alive(io, outputs) and crossings.size > periods:
        return crossings[-periods - 1], crossings[-1]
    return time[-1] - 0.2 * (time[-1] - time[0]), time[-1]


# OPERATING POINT
def operating_deck(text, lines):
    body = ["VSUP vdd 0 {vdd}", "IIO vdd io {io}", "VOI vdd outi 0", "VOQ vdd outq 0",
            "XDUT vdd 0 io outi outq osc_core", ".control", "set num_threads=1", "op",
            "show m : vds vgs vth vdsat id gds gm", "print all", ".endc", ".end"]
    return "\n".join(["* review operating point"] + list(lines) + [text] + body) + "\n"


def read_show(log):
    table, names = {}, []
    for line in log.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "model":
            # the device line cuts names at 20 characters, the model line keeps them
            names = [word.split(":")[0].removeprefix("xdut.") for word in words[1:]]
            for name in names:
                table.setdefault(name, {})
        elif names and len(words) == len(names) + 1 and words[0] in ("vds", "vgs", "vth", "vdsat", "id", "gds", "gm"):
            for name, value in zip(names, words[1:]):
                table[name][words[0]] = float(value)
    return table


def read_nodes(log):
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\S+)\s+=\s+([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def run_operating_point(tag, text, lines):
    folder = spice.run_deck(RUNS / tag, operating_deck(text, lines))
    log = (folder / "ngspice.log").read_text()
    return read_show(log), read_nodes(log)
