import argparse
import json
import re

from common import cell, osc_core, spice

PARAMETERS = ("id", "gm", "gds", "vds", "vgs", "vth", "vdsat", "ibd", "ibs", "igidl", "igisl")


def devices(text):
    return osc_core.flatten(osc_core.parse_subcircuits(text))


def nodes(flat):
    names = set()
    for _, _, terminals, _ in flat:
        names.update(terminals.values())
    return sorted(names - {"VDD", "VSS"})


def probe_name(path, model, parameter):
    return f"@m.xdut.{path}.m{model}[{parameter}]"


def node_name(node):
    top = {"IO": "io", "OUTI": "outi", "OUTQ": "outq"}
    return f"v({top.get(node, 'xdut.' + node)})"


def scan(text, corner, io, tag):
    flat = devices(text)
    probes = [probe_name(path, model, parameter) for path, model, _, _ in flat for parameter in PARAMETERS]
    probes += [node_name(node) for node in nodes(flat)]
    folder = spice.run_deck(osc_core.RUNS / tag, osc_core.operating_deck(text, corner, io, probes))
    log = (folder / "ngspice.log").read_text()
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)", line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                pass
    result = {"corner": corner, "io": io, "supply": values["-i(vsup)"], "devices": {}, "nodes": {}}
    for path, model, terminals, parameters in flat:
        record = {parameter: values.get(probe_name(path, model, parameter).lower()) for parameter in PARAMETERS}
        record.update(terminals=terminals, model="n" if "nfet" in model else "p", nf=int(parameters["nf"]))
        result["devices"][path] = record
    for node in nodes(flat):
        result["nodes"][node] = values.get(node_name(node).lower())
    return result


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("io", type=float)
    args = parser.parse_args()
    tag = f"op_{args.cell.split('.')[0]}_{args.corner}_{args.io * 1e9:g}n"
    result = scan(cell(args.cell), args.corner, args.io, tag)
    (osc_core.RUNS / tag / "scan.json").write_text(json.dumps(result, indent=1))
    print(tag, f"supply {result['supply'] * 1e9:.2f} nA")
