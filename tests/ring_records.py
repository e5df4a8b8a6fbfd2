import contextlib
import io
import math
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
SAMPLES = 193.7                   # a period, not whole, so peaks fall between samples
SHARE = 0.35                      # amplitude in units of I_O
IDD = 0.86e-6                     # A


def ring(folder, name, frequency, io, cycles=40, decay=0.0, vdd=None):
    """Quadrature pair about I_O, written as the benches' wrdata record.
    `decay` is the amplitude lost a cycle, as a fraction."""
    time = np.arange(0, (cycles + 0.3) / frequency, 1 / (frequency * SAMPLES))
    envelope = SHARE * io * (1 - decay) ** (frequency * time)
    phase = 2 * math.pi * frequency * time
    columns = {
        "time": time,
        "outi": io + envelope * np.sin(phase),
        "outq": io + envelope * np.sin(phase - math.pi / 2),
        "idd": np.full_like(time, IDD),
        "io": np.full_like(time, io),
    }
    if vdd is not None:
        columns["vdd"] = np.full_like(time, vdd)

    lines = [" " + "  ".join(f"{key:<14}" for key in columns)]
    lines += [" " + "  ".join(f"{value:.8e}" for value in row)
              for row in np.column_stack(list(columns.values()))]
    path = pathlib.Path(folder) / name
    path.write_text("\n".join(lines) + "\n")
    return path


def parse(text):
    """{name: [values in printed order]} of 'name = number' lines; any other line fails."""
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals and name.isidentifier(), f"unparsed line {line!r}"
        number = float(value)
        assert math.isfinite(number)
        figures.setdefault(name, []).append(number)
    return figures


def printed(main, paths):
    """Figures that a post script's main prints for `paths`; a non-zero status fails."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = main([str(path) for path in paths])
    assert status == 0, err.getvalue()
    return parse(out.getvalue())


def command(script, *arguments, folder=None):
    """A post script run as signoff runs it, with SIGNOFF_DIR only where given."""
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(script), *map(str, arguments)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60, check=False)


def assert_fails(result, says="error:"):
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("error:") and says in result.stderr
