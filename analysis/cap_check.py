import argparse
import pathlib
import re
import subprocess
import sys

import klayout.db as db

from analysis import spice

# typical kit values and Magic's typical metal 3 to substrate coefficients
MIM_AREA = 2.0e-15      # F/um2, camimc and sw_cap_mim_ca
MIM_DW = 0.15           # um, sw_cap_mim_dw
M3_AREA = 12.37e-18     # F/um2
M3_PERIMETER = 40.99e-18  # F/um
M3 = (70, 20)
CAPM = (89, 44)
FREQUENCY = 1e4
SUBSTRATE = re.compile(r"untied_substrate|VSUBS|w_n?\d+_n?\d+#")
PIECE = re.compile(r"\.[nt]\d+$")  # a piece of a net that extresist split


class CapError(Exception):
    pass


# HAND CALCULATION
def mim_units(netlist_text, top):
    """(w, l) of every cap_mim_m3_1 whose first terminal is top."""
    units = []
    for line in netlist_text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Xx" and words[3] == "sky130_fd_pr__cap_mim_m3_1" and words[1] == top:
            values = dict(re.findall(r"(\w+)=([0-9.eE+-]+)", line))
            if "w" not in values or "l" not in values:
                raise CapError(f"MiM without w or l: {line}")
            units.append((float(values["w"]), float(values["l"])))
    return units


def mim_hand(units):
    if not units:
        raise CapError("no MiM units")
    return sum(MIM_AREA * (w + MIM_DW) * (l + MIM_DW) for w, l in units)


def plate_hand(gds, cell_name=None):
    """Metal 3 area and perimeter to substrate, where no MiM sits above it
    and where it does, from the layout."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except Exception as error:
        raise CapError(f"cannot read {gds}: {error}") from None
    cell = layout.cell(cell_name) if cell_name else layout.top_cell()
    if cell is None:
        raise CapError(f"no cell {cell_name}")
    index = layout.find_layer(*M3)
    if index is None:
        raise CapError("no metal 3 in the layout")
    metal3 = db.Region(cell.begin_shapes_rec(index)).merged()
    scale = layout.dbu
    area = metal3.area() * scale * scale
    perimeter = metal3.perimeter() * scale
    return area, perimeter, area * M3_AREA + perimeter * M3_PERIMETER


# SECOND COMPUTATION
def simulated(netlist, cell, ports, folder):
    """Capacitance seen at each port with every other port at ground, from
    an ac run of the extracted netlist at tt."""
    text = pathlib.Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise CapError(f"{netlist}: no subcircuit {cell}")
    pins = match.group(1).split()
    results = {}
    for port in ports:
        if port not in pins:
            raise CapError(f"{cell} has no port {port}")
        sources = "\n".join(f"V{pin} {pin} 0 dc 0" + (" ac 1" if pin == port else "") for pin in pins)
        deck = f"""* capacitance at {port}
.lib {spice.model_library()} tt
.include {pathlib.Path(netlist).resolve()}
X1 {' '.join(pins)} {cell}
{sources}
.control
ac lin 1 {FREQUENCY} {FREQUENCY}
let c_port = -imag(i(V{port})) / (2 * pi * {FREQUENCY})
print c_port
.endc
.end
"""
        run = spice.run_deck(pathlib.Path(folder) / port, deck)
        values = spice.read_measures((run / "ngspice.log").read_text(), ["c_port"])
        results[port] = values["c_port"]
    return results


def substrate_capacitance(netlist, net):
    """Sum of the extracted capacitors between net and the substrate node."""
    total = 0.0
    found = False
    for line in pathlib.Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0][0] in "Cc" and {words[1], words[2]} == {net, "untied_substrate"}:
            total += spice_value(words[3])
            found = True
    if not found:
        raise CapError(f"no capacitor from {net} to the substrate")
    return total


def spice_value(word):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", word)
    if not match:
        raise CapError(f"not a value: {word}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    suffix = match.group(2).lower()
    if suffix not in scale:
        raise CapError(f"unknown suffix in {word}")
    return float(match.group(1)) * scale[suffix]


# WIRING
def subcircuits(text):
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            found[name] = (words[2:], [])
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            found[name][1].append(words)
    return found


def wiring(netlist, cell):
    """Capacitance between each pair of nets of cell, with the subcircuits
    flattened, the pieces of each net joined and every substrate node as one."""
    parts = subcircuits(pathlib.Path(netlist).read_text())
    if cell not in parts:
        raise CapError(f"{netlist}: no subcircuit {cell}")
    totals = {}

    def node(name, nets, prefix):
        base = PIECE.sub("", name)
        if base in nets:
            return nets[base]
        return "substrate" if SUBSTRATE.fullmatch(base) else prefix + base

    def walk(part, nets, prefix):
        for words in parts[part][1]:
            kind = words[0][0].upper()
            inner = [word for word in words[1:] if word in parts]
            if kind == "X" and inner:
                pins = words[1:words.index(inner[0])]
                walk(inner[0], {pin: node(net, nets, prefix) for pin, net in zip(parts[inner[0]][0], pins)}, f"{prefix}{words[0]}/")
            elif kind == "C" and len(words) >= 4:
                pair = tuple(sorted((node(words[1], nets, prefix), node(words[2], nets, prefix))))
                if pair[0] != pair[1]:
                    totals[pair] = totals.get(pair, 0.0) + spice_value(words[3])

    walk(cell, {}, "")
    return totals


def agree(hand, other, tolerance):
    """True when other lies within the relative tolerance of hand."""
    if hand <= 0 or other <= 0:
        raise CapError(f"non-positive capacitance {hand} or {other}")
    return abs(other / hand - 1) <= tolerance


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cap_check")
    parser.add_argument("--cell", default="c_int")
    parser.add_argument("--bottom", default="VDD")
    parser.add_argument("--run", default="/tmp/eistile_cap_check")
    parser.add_argument("--wiring", metavar="NETLIST", help="only list the capacitance between the nets of NETLIST")
    arguments = parser.parse_args(argv)
    cell = arguments.cell
    if arguments.wiring:
        pairs = wiring(arguments.wiring, cell)
        print(spice.rst_table(["net", "net", "capacitance"], [(a, b, f"{farads * 1e15:.1f} fF") for (a, b), farads in sorted(pairs.items())]))
        return 0

    layout_netlist = pathlib.Path(f"build/netlist/{cell}.spice")
    extracted = pathlib.Path(f"build/extracted/{cell}.spice")
    subprocess.run(["signoff", "extract", "signoff/osc.toml", cell], check=True, capture_output=True)

    rows = []
    failed = False
    text = layout_netlist.read_text()
    ports = simulated(extracted, cell, ["C1", "C2"], arguments.run)
    for port in ("C1", "C2"):
        units = mim_units(text, port)
        hand = mim_hand(units)
        ok = agree(hand, ports[port], 0.10)
        failed |= not ok
        rows.append((port, f"{len(units)} units", f"{hand * 1e12:.4f} pF", f"{ports[port] * 1e12:.4f} pF",
                     f"{(ports[port] / hand - 1) * 100:+.1f} %", "yes" if ok else "no"))
    area, perimeter, hand = plate_hand(f"build/gds/{cell}.gds", cell)
    bottom = substrate_capacitance(extracted, arguments.bottom)
    ok = agree(hand, bottom, 0.5)
    failed |= not ok
    rows.append((f"{arguments.bottom} to substrate", f"{area:.0f} um2, {perimeter:.0f} um", f"{hand * 1e15:.1f} fF",
                 f"{bottom * 1e15:.1f} fF", f"{(bottom / hand - 1) * 100:+.1f} %", "yes" if ok else "no"))
    print(spice.rst_table(["capacitance", "geometry", "hand", "extracted", "difference", "agrees"], rows))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
