import re
import sys
from collections import defaultdict

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}


def value(text):
    match = re.match(r"^([-+0-9.eE]+)([afpn]?)$", text)
    if not match:
        sys.exit(f"unparsed capacitance '{text}'")
    return float(match.group(1)) * SCALE[match.group(2)]


def wiring(path, nodes):
    total = defaultdict(float)
    parts = defaultdict(lambda: defaultdict(float))
    for line in open(path):
        words = line.split()
        if len(words) < 4 or words[0][0] not in "Cc":
            continue
        farads = value(words[3])
        for node, other in ((words[1], words[2]), (words[2], words[1])):
            if node in nodes:
                total[node] += farads
                parts[node][other] += farads
    return total, parts


if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/osc_core.spice"
    nodes = ("x1", "x2", "z")
    capacitor = 2e-12
    unit_plates = 20.522e-15  # TOP to BOT of one eis_mim_unit, from Magic's own extraction
    total, parts = wiring(path, nodes)
    print(f"{'node':5} {'wiring fF':>10} {'% of 2 pF':>10} {'without 4 x plate fF':>21} {'%':>6}  largest parts")
    for node in nodes:
        rest = total[node] - 4 * unit_plates
        largest = sorted(parts[node].items(), key=lambda item: -item[1])[:4]
        text = ", ".join(f"{other} {farads * 1e15:.1f}" for other, farads in largest)
        print(f"{node:5} {total[node] * 1e15:10.1f} {100 * total[node] / capacitor:10.1f} "
              f"{rest * 1e15:21.1f} {100 * rest / capacitor:6.1f}  {text}")
