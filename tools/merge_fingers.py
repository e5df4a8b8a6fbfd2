"""Merges the parallel unit fingers of a flat extracted netlist into one
instance per device, so that the extracted block simulates at the
schematic's speed. Every capacitor and every other line is kept as it is."""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from analysis import spice  # noqa: E402

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
VALUE = re.compile(r"^(\w+)=(\S+)$")
SUMMED = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def parse_mos(words, line):
    name, drain, gate, source, body, model = words[:6]
    values = {}
    for word in words[6:]:
        match = VALUE.match(word)
        number = spice.scaled_value(match.group(2)) if match else None
        if number is None:
            raise MergeError(f"unparsed parameter '{word}' in: {line}")
        values[match.group(1)] = number
    for key in ("w", "l"):
        if key not in values:
            raise MergeError(f"device without {key}: {line}")
    unknown = set(values) - set(SUMMED) - {"w", "l"}
    if unknown:
        raise MergeError(f"device with {', '.join(sorted(unknown))}, which is not merged: {line}")
    return name, drain, gate, source, body, model, values


def number(value):
    return f"{value:.6g}"


def merge(text):
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt line")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise MergeError("no .ends line")
    if any(line.startswith("+") for line in lines):
        raise MergeError("continuation lines are not read")

    groups = {}
    kept = []
    for line in lines:
        words = line.split()
        if len(words) >= 6 and words[0][0] in "Xx" and MOS.match(words[5]):
            name, drain, gate, source, body, model, values = parse_mos(words, line)
            ends = tuple(sorted((drain, source)))
            key = (model, ends, gate, body, values["l"], values["w"])
            if key not in groups:
                groups[key] = {"name": name, "drain": drain, "source": source, "fingers": 0,
                               **{field: 0.0 for field in SUMMED}}
                kept.append(key)
            group = groups[key]
            group["fingers"] += 1
            for field in SUMMED:
                group[field] += values.get(field, 0.0)
        else:
            kept.append(line)

    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        model, ends, gate, body, length, width = item
        group = groups[item]
        count = group["fingers"]
        areas = " ".join(f"{field}={number(group[field] / count)}" for field in ("ad", "pd", "as", "ps"))
        out.append(f"{group['name']} {group['drain']} {gate} {group['source']} {body} {model} {areas} "
                   f"w={number(width)} l={number(length)} mult={count} m={count}")
    fingers = sum(group["fingers"] for group in groups.values())
    return "\n".join(out) + "\n", fingers, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        text = args.netlist.read_text()
    except OSError as error:
        print(f"merge_fingers: cannot read {args.netlist}: {error}", file=sys.stderr)
        return 1
    try:
        merged, fingers, devices = merge(text)
    except MergeError as error:
        print(f"merge_fingers: {args.netlist}: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(f"* {args.netlist.name} with parallel fingers merged by tools/merge_fingers.py\n" + merged)
    print(f"merge_fingers: {fingers} fingers into {devices} devices, {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
