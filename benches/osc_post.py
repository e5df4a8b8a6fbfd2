#!/usr/bin/env python3
import collections
import math
import os
import pathlib
import re
import sys

import numpy as np
from scipy import constants

# Run as a script, the folder of benches/wave.py would come first on the path
# and shadow the standard library module wave, so the project root takes its place.
HERE = pathlib.Path(__file__).resolve().parent
if sys.path and pathlib.Path(sys.path[0] or ".").resolve() == HERE:
    sys.path[0] = str(HERE.parent)

from benches import wave  # noqa: E402

SCHEMATIC = HERE.parent / "cells" / "osc_core.spice"
COLUMNS = wave.COLUMNS + ("gm", "vdd")
DEAD = [("f_khz", 0.0), ("settle_pct", 100.0), ("thd_pct", 100.0), ("thd_pct", 100.0)]
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
ABSOLUTE_ZERO = -273.15           # C

# instance: (subcircuit, device)
GAIN_DEVICES = {
    "XGL": ("osc_core", PFET),    # limit source, I_O/2 a finger
    "XGD": ("osc_core", NFET),    # control diode that XTO copies
    "XTO": ("f_lp", NFET),        # F tail
}
WHOLE = re.compile(r"^[1-9][0-9]*$")

Bias = collections.namedtuple("Bias", "g_max thermal")   # G_max, and U_T in V


# SCHEMATIC
def subcircuit(text, name, path):
    """(line number, text) of every device line of one subcircuit."""
    body, inside, found = [], False, 0
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == name.lower()
            found += inside
        elif keyword == ".ends":
            inside = False
        elif inside:
            body.append((number, line))
    if found != 1:
        raise ValueError(f"{path}: {found} subcircuits {name}, 1 expected")
    return body


def fingers(text, cell, instance, model, path):
    """Unit fingers (mult) of one kit device in a subcircuit of the schematic."""
    lines = subcircuit(text, cell, path)
    matches = [(number, line) for number, line in lines if line.split()[0].lower() == instance.lower()]
    if len(matches) != 1:
        raise ValueError(f"{path}: {len(matches)} lines for {instance} in {cell}, 1 expected")
    number, line = matches[0]
    following = [entry for index, entry in lines if index > number]
    if following and following[0].startswith("+"):
        raise ValueError(f"{path}:{number}: {instance} continues on a + line, which is not read")

    words = line.split()
    settings = words[6:]
    if len(words) < 6 or words[5].lower() != model or any("=" in word for word in words[1:6]) \
            or not all(re.match(r"^\w+=\S+$", word) for word in settings):
        raise ValueError(f"{path}:{number}: cannot read {instance} as a {model}: {line!r}")
    parameters = {key.lower(): value for key, value in (word.split("=", 1) for word in settings)}
    mult, m = parameters.get("mult", ""), parameters.get("m", "")
    if not WHOLE.match(mult) or m != mult or parameters.get("nf", "1") != "1":
        raise ValueError(f"{path}:{number}: {instance} is not written as unit fingers with mult=N m=N: {line!r}")
    return int(mult)


def gain_fingers(path=SCHEMATIC):
    text = pathlib.Path(path).read_text()
    return {instance: fingers(text, cell, instance, model, path)
            for instance, (cell, model) in GAIN_DEVICES.items()}


def g_max(path=SCHEMATIC):
    """G_max = (N_TO / N_GD) (N_GL / 2), from the finger counts of the schematic."""
    counts = gain_fingers(path)
    return counts["XTO"] / counts["XGD"] * counts["XGL"] / 2


def thermal_voltage(environment=None):
    """U_T = k T / q at the run's temperature, SIGNOFF_TEMP in C."""
    environment = os.environ if environment is None else environment
    text = environment.get("SIGNOFF_TEMP")
    if text is None:
        raise ValueError("SIGNOFF_TEMP is not set")
    try:
        celsius = float(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_TEMP of {text!r} is not a number") from None
    if not (math.isfinite(celsius) and celsius > ABSOLUTE_ZERO):
        raise ValueError(f"SIGNOFF_TEMP of {text!r} is not a temperature")
    return constants.k * (celsius - ABSOLUTE_ZERO) / constants.e


# RECORD
def cycles(record):
    """I_O, and the rising crossings and cycle swings of each output."""
    io = float(record["io"][-1])
    if not io > 0:
        raise ValueError(f"I_O of {io:g} A is not positive")
    return io, {name: wave.cycles(record["time"], record[name], io) for name in ("outi", "outq")}


def alive(io, outputs):
    return all(wave.oscillating(swings, io) for _, swings in outputs.values())


def frequency(record):
    """Frequency in Hz from OUTI's crossings, or 0 where the block does not oscillate."""
    io, outputs = cycles(record)
    return wave.frequency(outputs["outi"][0]) if alive(io, outputs) else 0.0


def window(record, io=None, outputs=None):
    """Start and stop of OUTI's FFT window, or of the record's tail where the
    block does not oscillate. Every averaged figure is taken over it."""
    if outputs is None:
        io, outputs = cycles(record)
    if alive(io, outputs):
        return wave.coherent_thd(record["time"], record["outi"], outputs["outi"][0])[1:]
    return wave.tail_window(record["time"])


# FIGURES
def loop_figures(record, io, bias, start, stop):
    """g_reg and g_frac as means, and headroom as the least, over the window."""
    time = record["time"]
    # gm far above the supply overflows to an infinite g_frac, which the
    # finite check of figures() reports, so numpy's warning is held back.
    with np.errstate(over="ignore"):
        fraction = 1 - np.exp(-(record["vdd"] - record["gm"]) / bias.thermal)
    share = wave.window_mean(time, fraction, start, stop)
    states = 2 * np.minimum(record["outi"], record["outq"]) / io
    return [("g_reg", bias.g_max * share), ("g_frac", share),
            ("headroom", wave.window_least(time, states, start, stop))]


def figures(record, bias=None):
    """The bench's lines. With `bias` the record must hold gm and vdd, and
    g_reg, g_frac and headroom follow the supply current."""
    time, idd = record["time"], record["idd"]
    io, outputs = cycles(record)
    crossings = outputs["outi"][0]
    result = [("cycles", max(crossings.size - 1, 0))]
    start, stop = window(record, io, outputs)

    if alive(io, outputs):
        result += [
            ("f_khz", wave.frequency(crossings) / 1e3),
            ("settle_pct", 100 * max(wave.settle_spread(swings) for _, swings in outputs.values())),
            *[("thd_pct", 100 * wave.coherent_thd(time, record[name], outputs[name][0])[0]) for name in outputs],
        ]
    else:
        result += DEAD

    # A deck that writes the supply current with the wrong sign would pass
    # any upper limit, so a mean that is not positive stops the run.
    supply = wave.window_mean(time, idd, start, stop)
    if not supply > 0:
        raise ValueError(f"mean supply current of {supply:g} A is not positive")
    result.append(("idd_ua", supply * 1e6))

    if bias is not None:
        result += loop_figures(record, io, bias, start, stop)

    if not all(math.isfinite(value) for _, value in result):
        raise ValueError("a figure is not finite")
    return result


# COMMAND LINE
def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    schematic = SCHEMATIC
    if argv[:1] == ["--schematic"]:
        if len(argv) < 2:
            print("error: --schematic needs a path", file=sys.stderr)
            return 1
        schematic, argv = pathlib.Path(argv[1]), argv[2:]
    compute = lambda records: figures(records[0], Bias(g_max(schematic), thermal_voltage()))
    return wave.run(argv, ["osc.txt"], compute, COLUMNS)


if __name__ == "__main__":
    sys.exit(main())
