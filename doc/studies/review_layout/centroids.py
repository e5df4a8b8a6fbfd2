import re
import sys
from collections import defaultdict

# placement rows as eis:: prints them in the layout log, top row first
LINE = re.compile(r"^eis::(devices|mirror|pair|caparray): (\S+) row (\d+) (\S+)$")


def read(path):
    groups = defaultdict(dict)
    for line in open(path):
        match = LINE.match(line.strip())
        if match:
            groups[match.group(2)][int(match.group(3))] = match.group(4)
    return groups


def centroids(rows):
    width = len(next(iter(rows.values())))
    height = len(rows)
    centre = ((width - 1) / 2, (height - 1) / 2)
    sums = defaultdict(lambda: [0.0, 0.0, 0])
    for r, text in rows.items():
        for c, letter in enumerate(text):
            if letter == "-":
                continue
            sums[letter][0] += c
            sums[letter][1] += r
            sums[letter][2] += 1
    result = {}
    for letter, (x, y, n) in sorted(sums.items()):
        result[letter] = (x / n - centre[0], y / n - centre[1], n)
    return result


if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else "build/log/osc_core.gds.log"
    chosen = sys.argv[2:] or None
    print(f"{'group':16} {'dev':3} {'units':>5} {'dx pitch':>9} {'dy row':>7}")
    for name, rows in read(path).items():
        if chosen and name not in chosen:
            continue
        for letter, (dx, dy, n) in centroids(rows).items():
            flag = "" if abs(dx) < 1e-9 and abs(dy) < 1e-9 else "  off centre"
            print(f"{name:16} {letter:3} {n:5d} {dx:9.3f} {dy:7.3f}{flag}")
