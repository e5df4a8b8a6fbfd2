"""Wiring capacitance on chosen nets of a flat extracted netlist: the sum
of every capacitor element with one terminal on the net, against a
fraction of the net's own capacitor."""
import argparse
import re
import sys
from pathlib import Path

from analysis import spice

class NodeCapError(Exception):
    pass


def value(text, line):
    result = spice.scaled_value(text)
    if result is None:
        raise NodeCapError(f"unparsed value '{text}' in: {line}")
    return result


def wiring(text, nets):
    """Farads of capacitor elements on each net, and the largest single element."""
    if not re.search(r"^\.subckt ", text, re.MULTILINE | re.IGNORECASE):
        raise NodeCapError("no .subckt line")
    totals = {net: 0.0 for net in nets}
    seen = {net: False for net in nets}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        if line.startswith("+"):
            raise NodeCapError("continuation lines are not read")
        for net in nets:
            if net in words[1:-1]:
                seen[net] = True
        if words[0][0] in "Cc":
            if len(words) != 4:
                raise NodeCapError(f"capacitor line without two nodes and a value: {line}")
            farads = value(words[3], line)
            for net in nets:
                if net in words[1:3] and words[1] != words[2]:
                    totals[net] += farads
    missing = [net for net in nets if not seen[net]]
    if missing:
        raise NodeCapError(f"no net {', '.join(missing)} in the netlist")
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("nets", nargs="+", help="NET=CAPACITANCE, such as x1=2p")
    parser.add_argument("--limit", type=float, default=0.1, help="largest fraction of the net's capacitor")
    args = parser.parse_args(argv)
    capacitors = {}
    try:
        for item in args.nets:
            net, separator, text = item.partition("=")
            if not separator or not net:
                raise NodeCapError(f"'{item}' is not NET=CAPACITANCE")
            capacitors[net] = value(text, item)
            if capacitors[net] <= 0:
                raise NodeCapError(f"'{item}' gives no positive capacitance")
        totals = wiring(args.netlist.read_text(), list(capacitors))
    except (OSError, NodeCapError) as error:
        print(f"node_cap: {args.netlist}: {error}", file=sys.stderr)
        return 2
    over = 0
    for net, farads in totals.items():
        fraction = farads / capacitors[net]
        verdict = "over" if fraction > args.limit else "within"
        over += fraction > args.limit
        print(f"node_cap: {net} {farads * 1e15:.1f} fF, {100 * fraction:.2f} % of {capacitors[net] * 1e12:g} pF, "
              f"{verdict} {100 * args.limit:g} %")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
