#!/usr/bin/env python3
import re
import sys

LIMIT = 0.1                       # 4 U_T at room temperature, in volts


def devices(log):
    table, names = {}, []
    for line in open(log):
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            names = [re.sub(r"\.msky130.*$", "", word).removeprefix("m.xdut.") for word in words[1:]]
            for name in names:
                table.setdefault(name, {})
        elif names and words[0] in ("vds", "vgs", "vdsat", "id") and len(words) == len(names) + 1:
            for name, value in zip(names, words[1:]):
                table[name][words[0]] = float(value)
    return table


def nodes(log):
    values = {}
    for line in open(log):
        match = re.match(r"^(xdut\.\S+|v\(\S+\)|\S+)\s+=\s+([-+0-9.eE]+)$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


table = devices(sys.argv[1])
print(f"{len(table)} devices")
print(f"{'device':16s} {'vds':>9s} {'vgs':>9s} {'vdsat':>9s} {'id':>11s}")
for name, row in sorted(table.items()):
    vds, vdsat = abs(row.get("vds", 0)), abs(row.get("vdsat", 0))
    diode = abs(row.get("vds", 0) - row.get("vgs", 1)) < 1e-6
    if not diode and (vds < LIMIT or vds < vdsat + 0.05):
        print(f"{name:16s} {row['vds']:9.4f} {row['vgs']:9.4f} {row['vdsat']:9.4f} {row['id']:11.3e}")
for name in sys.argv[2:]:
    print(f"{name} = {nodes(sys.argv[1]).get(name, float('nan')):.4f} V")
