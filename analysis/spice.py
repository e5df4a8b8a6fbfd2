import os
import pathlib
import re
import subprocess

import numpy as np

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
ERROR = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)
SCALED = re.compile(r"^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}


# KIT
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return pathlib.Path(root)


def model_library(root=None):
    path = pathlib.Path(root or pdk_root()) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise FileNotFoundError(f"no sky130A combined library at {path}")
    return path


def spice_init(root=None):
    path = pathlib.Path(root or pdk_root()) / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    if not path.is_file():
        raise FileNotFoundError(f"no ngspice spinit at {path}")
    return path.read_text()


# RUNNER
# One folder and one thread per run. A deck that ngspice rejects, or whose
# log holds an error line, raises, so a failed run never reads as a result.
def run_deck(folder, deck, timeout=600, init=None):
    """init: the .spiceinit text, the kit's spinit where not given."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    (folder / ".spiceinit").write_text((spice_init() if init is None else init) + "\nset num_threads=1\n")
    (folder / "deck.cir").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=timeout, check=False)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    errors = [line for line in log.splitlines() if ERROR.match(line)]
    if result.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed in {folder}: {errors[:3] or result.returncode}")
    return folder


# OUTPUT
def read_wrdata(path):
    """Return {name: column} from a wrdata file written with wr_vecnames and
    wr_singlescale, the scale column included under its own name. A complex
    vector takes two columns under one name and comes back as one complex
    column."""
    lines = [line for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty")
    header = lines[0].split()
    if len(header) < 2:
        raise ValueError(f"{path}: header has no vectors")
    if any(NUMBER.match(word) for word in header):
        raise ValueError(f"{path}: header line is numeric")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header) or not all(NUMBER.match(word) for word in words):
            raise ValueError(f"{path}:{number}: cannot parse {line!r}")
        rows.append([float(word) for word in words])
    if not rows:
        raise ValueError(f"{path}: no data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")

    columns = {header[0]: data[:, 0]}
    index = 1
    while index < len(header):
        name = header[index]
        if name in columns:
            raise ValueError(f"{path}: vector {name} appears twice")
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def pick(columns, name, path="output"):
    key = name.lower()
    for column, values in columns.items():
        if column.lower() == key:
            return values
    raise KeyError(f"{path}: no vector {name}")


def read_measures(log, names, name=r"\w+"):
    """Values printed as 'name = value' by meas or print; every name must appear
    exactly once with a finite number. name is the pattern of a printed name,
    wider than a word for vectors such as @m.x1.m0[id] or -i(vsup)."""
    found = {}
    for line in log.splitlines():
        match = re.match(rf"^\s*({name})\s*=\s*(\S+)", line)
        if match and match.group(1).lower() in names:
            key = match.group(1).lower()
            if key in found:
                raise ValueError(f"{key} printed twice")
            if not NUMBER.match(match.group(2)):
                raise ValueError(f"{key} = {match.group(2)} is not a number")
            found[key] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"not printed: {', '.join(missing)}")
    if not all(np.isfinite(value) for value in found.values()):
        raise ValueError("non-finite measure")
    return found


# REPORT
def rst_table(headings, rows):
    cells = [list(headings)] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(headings))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
    return "\n".join([rule, line(cells[0]), rule] + [line(row) for row in cells[1:]] + [rule])


def scaled_value(text):
    """A SPICE number with its scale suffix (2.3274k, 50.2f), or None."""
    match = SCALED.match(text)
    if not match:
        return None
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]
