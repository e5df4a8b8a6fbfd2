import contextlib
import io
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

from scipy import constants

from analysis import eq6, spice
from benches import osc_post, wave

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "osc_post"
SCRIPT = ROOT / "benches" / "osc_post.py"
GAIN_CELL = CASES / "gain.spice"
LINE = re.compile(r"^(\w+) = ([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)$")
NAMES = ["cycles", "f_khz", "settle_pct", "thd_pct", "thd_pct", "idd_ua", "g_reg", "g_frac", "headroom"]

# SYNTHETIC RECORD
F = 44e3                          # Hz
IO = 20e-9                        # A
DC = IO
AMPLITUDE = 0.35 * IO
CYCLES = 40
STEP = 1 / (F * 193.7)            # not a whole fraction of the period, so peaks fall between samples
LENGTH = (CYCLES + 0.3) / F
IDD = 0.45e-6
DEAD = {"f_khz": 0.0, "settle_pct": 100.0, "thd_pct": [100.0, 100.0]}
VDD = 3.3                         # V
TEMPERATURE = 27.0                # C, SIGNOFF_TEMP of every run unless a test sets its own
THERMAL = constants.k * (TEMPERATURE + 273.15) / constants.e
G_MAX = 2.6                       # of tests/cases/osc_post/gain.spice
G_FRAC = 0.62
WINDOW_START = (CYCLES - wave.PERIODS) / F     # OUTI crosses upwards at whole periods


@pytest.fixture(autouse=True)
def temperature(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", f"{TEMPERATURE:g}")


def steps(values, first=30):
    """Envelope holding one amplitude per cycle of its own output, changed at
    the rising crossings, where the sine is zero and the record stays continuous."""
    values = np.asarray(values, dtype=float)
    table = np.concatenate((np.full(first, values[0]), values, np.full(CYCLES + 1, values[-1])))
    return lambda n: table[np.clip(np.floor(n), 0, None).astype(int)]


def flat(amplitude=AMPLITUDE):
    return lambda n: np.full_like(n, amplitude)


def channel(time, envelope, delay=0.0, harmonics=(), frequency=F):
    n = frequency * (time - delay)
    phase = 2 * np.pi * n
    shape = np.sin(phase)
    for order, (size, angle) in enumerate(harmonics, start=2):
        shape = shape + size * np.sin(order * phase + angle)
    return DC + envelope(n) * shape


def harmonics_for(thd):
    """Second and third harmonic making up `thd` (a fraction)."""
    return ((0.8 * thd, 0.7), (0.6 * thd, -1.1))


def limit_node(fraction, supply=VDD):
    """Voltage of gm at which XGL conducts `fraction` of its saturated current."""
    return supply + THERMAL * np.log1p(-np.asarray(fraction, dtype=float))


def write_record(folder, outi, outq, time=None, idd=None, io_value=IO, fraction=None, leave_out=()):
    """The osc bench's record. `fraction` gives g_frac against time (G_FRAC
    where not given), written as the gm voltage below a 3.3 V supply."""
    time = np.arange(0, LENGTH, STEP) if time is None else time
    if idd is None:
        idd = IDD + 0.05e-6 * np.sin(4 * np.pi * F * time)
    share = np.full_like(time, G_FRAC) if fraction is None else fraction(time)
    columns = {"time": time, "outi": outi(time), "outq": outq(time), "idd": idd,
               "io": np.full_like(time, io_value), "gm": limit_node(share), "vdd": np.full_like(time, VDD)}
    columns = {name: values for name, values in columns.items() if name not in leave_out}
    path = pathlib.Path(folder) / "osc.txt"
    lines = [" " + "".join(f"{name:<16}" for name in columns).rstrip()]
    lines += [" " + "  ".join(f"{value:.8e}" for value in row) for row in np.column_stack(list(columns.values()))]
    path.write_text("\n".join(lines) + "\n")
    return path


def pair(folder, envelope_i=None, envelope_q=None, harmonics_i=(), harmonics_q=(), **options):
    envelope_i = envelope_i or flat()
    envelope_q = envelope_q or envelope_i
    return write_record(folder,
                        lambda time: channel(time, envelope_i, 0.0, harmonics_i),
                        lambda time: channel(time, envelope_q, 0.25 / F, harmonics_q), **options)


# RUNNING THE POST SCRIPT
def parse(text):
    figures = {}
    names = []
    for line in text.splitlines():
        match = LINE.match(line)
        assert match, f"unparsed line {line!r}"
        value = float(match.group(2))
        assert math.isfinite(value)
        names.append(match.group(1))
        figures.setdefault(match.group(1), []).append(value)
    assert names == NAMES
    return {name: values if name == "thd_pct" else values[0] for name, values in figures.items()}


def post(path, schematic=GAIN_CELL):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = osc_post.main(["--schematic", str(schematic), str(path)])
    assert status == 0, err.getvalue()
    return parse(out.getvalue())


def command(*arguments, folder=None, schematic=GAIN_CELL, temperature=TEMPERATURE):
    """The post script as signoff runs it. temperature None leaves SIGNOFF_TEMP
    unset, and a string is passed as written."""
    environment = {key: value for key, value in os.environ.items() if key not in ("SIGNOFF_DIR", "SIGNOFF_TEMP")}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    if temperature is not None:
        environment["SIGNOFF_TEMP"] = temperature if isinstance(temperature, str) else f"{temperature:g}"
    options = ["--schematic", str(schematic)] if schematic is not None else []
    return subprocess.run([sys.executable, str(SCRIPT), *options, *map(str, arguments)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60, check=False)


def assert_fails(result, says="error:"):
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("error:") and says in result.stderr, result.stderr


def assert_dead(figures):
    assert {name: figures[name] for name in DEAD} == DEAD


def built_spread(values):
    values = np.asarray(values)
    return 100 * np.ptp(values) / values.mean()


# SETTLED OSCILLATION
def test_clean_pair(tmp_path):
    build_up = lambda n: AMPLITUDE * np.clip(n / 10, 0.05, 1)
    figures = post(pair(tmp_path, build_up))
    assert figures["cycles"] == CYCLES - 1
    assert figures["f_khz"] == pytest.approx(F / 1e3, rel=1e-3)
    assert figures["settle_pct"] < 0.05
    assert max(figures["thd_pct"]) < 0.05
    assert figures["idd_ua"] == pytest.approx(IDD * 1e6, rel=1e-3)
    assert figures["g_frac"] == pytest.approx(G_FRAC, rel=1e-6)
    assert figures["g_reg"] == pytest.approx(G_MAX * G_FRAC, rel=1e-6)
    assert figures["headroom"] == pytest.approx(2 * (DC - AMPLITUDE) / IO, abs=1e-3)


def test_command_reads_signoff_dir(tmp_path):
    pair(tmp_path)
    result = command(folder=tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout)
    assert figures["f_khz"] == pytest.approx(F / 1e3, rel=1e-3)
    assert result.stderr == ""


def test_argument_takes_precedence(tmp_path):
    pair(tmp_path)
    result = command(tmp_path / "osc.txt", folder=tmp_path / "elsewhere")
    assert result.returncode == 0, result.stderr
    parse(result.stdout)


# BUILD-UP AND DECAY
def test_decaying_ring_is_dead(tmp_path):
    ring = lambda n: 0.6 * IO * 0.99 ** n
    figures = post(pair(tmp_path, ring))
    assert_dead(figures)
    assert figures["cycles"] == CYCLES - 1
    assert figures["idd_ua"] == pytest.approx(IDD * 1e6, rel=0.02)


# A ring-down at G_eff = 0.9997 loses 0.2 % a cycle, so ten cycles keep 98 % of
# their first swing and pass the hold rule. The row asks for a build-up, which a
# ring-down is not (review finding V7). Listed miss: the rule sees only the last
# ten cycles.
@pytest.mark.xfail(strict=True, reason="listed miss V7: a slow ring-down passes the 0.95 hold rule")
def test_slow_ring_down_is_dead(tmp_path):
    ring = lambda n: 0.6 * IO * math.exp(2 * math.pi * (0.9997 - 1) * n)
    assert_dead(post(pair(tmp_path, ring)))


def test_growing_ring_oscillates_unsettled(tmp_path):
    ring = lambda n: 0.02 * IO * 1.05 ** n
    figures = post(pair(tmp_path, ring))
    assert figures["f_khz"] == pytest.approx(F / 1e3, rel=5e-3)
    assert figures["settle_pct"] > 5
    assert figures["settle_pct"] == pytest.approx(built_spread(1.05 ** np.arange(10)), abs=0.5)


def test_noise_is_dead(tmp_path):
    generator = np.random.default_rng(7)
    time = np.arange(0, LENGTH, STEP)
    noise = {name: DC + 0.002 * IO * generator.standard_normal(time.size) for name in ("i", "q")}
    ramp = 0.2e-6 + 0.4e-6 * time / time[-1]
    path = write_record(tmp_path, lambda _: noise["i"], lambda _: noise["q"], time=time, idd=ramp)
    figures = post(path)
    assert_dead(figures)
    assert figures["cycles"] == 0
    assert figures["idd_ua"] == pytest.approx(0.56, rel=1e-3)


def test_solver_jitter_adds_no_cycles(tmp_path):
    time = np.arange(0, LENGTH, STEP)
    jitter = DC + 1e-6 * IO * (-1.0) ** np.arange(time.size)
    path = write_record(tmp_path, lambda _: jitter, lambda _: jitter, time=time)
    figures = post(path)
    assert figures["cycles"] == 0
    assert_dead(figures)


def test_record_without_crossing_is_dead():
    figures = post(CASES / "short_gm.txt")
    assert figures["cycles"] == 0
    assert_dead(figures)
    assert figures["idd_ua"] == pytest.approx(0.427, rel=1e-6)
    share = 1 - math.exp(-0.02 / THERMAL)
    assert figures["g_frac"] == pytest.approx(share, rel=1e-5)
    assert figures["g_reg"] == pytest.approx(G_MAX * share, rel=1e-5)
    # the tail starts at 2.4 us, where OUTQ reads 18.4 nA
    assert figures["headroom"] == pytest.approx(1.84, rel=1e-6)


# OSCILLATION RULE
@pytest.mark.parametrize("swing, alive", [(0.049, False), (0.051, True)])
def test_swing_floor(tmp_path, swing, alive):
    figures = post(pair(tmp_path, flat(swing * IO / 2)))
    if alive:
        assert figures["f_khz"] == pytest.approx(F / 1e3, rel=1e-3)
        assert figures["settle_pct"] < 0.05
    else:
        assert_dead(figures)
    assert figures["cycles"] == CYCLES - 1


@pytest.mark.parametrize("ratio, alive", [(0.945, False), (0.955, True)])
def test_hold_of_last_swing(tmp_path, ratio, alive):
    values = AMPLITUDE * np.linspace(1, ratio, 10)
    figures = post(pair(tmp_path, steps(values)))
    assert (figures["f_khz"] > 0) == alive


@pytest.mark.parametrize("count, alive", [(9, False), (10, True)])
def test_fewest_whole_cycles(tmp_path, count, alive):
    time = np.arange(0.5 / F, (count + 1.8) / F, STEP)
    figures = post(pair(tmp_path, time=time))
    assert figures["cycles"] == count
    assert (figures["f_khz"] > 0) == alive


# SETTLING
@pytest.mark.parametrize("ramp", [0.0534, 0.0491])
def test_settle_on_either_side_of_limit(tmp_path, ramp):
    values = AMPLITUDE * np.linspace(1, 1 + ramp, 10)
    expected = built_spread(values)
    assert abs(expected - 5) > 0.15
    figures = post(pair(tmp_path, steps(values)))
    assert figures["settle_pct"] == pytest.approx(expected, abs=0.02)
    assert (figures["settle_pct"] > 5) == (expected > 5)


@pytest.mark.parametrize("worse", ["outi", "outq"])
def test_settle_is_the_worse_output(tmp_path, worse):
    spreads = {"outi": 0.04, "outq": 0.02} if worse == "outi" else {"outi": 0.02, "outq": 0.04}
    envelopes = {name: steps(AMPLITUDE * np.linspace(1, 1 + ramp, 10)) for name, ramp in spreads.items()}
    figures = post(pair(tmp_path, envelopes["outi"], envelopes["outq"]))
    expected = built_spread(np.linspace(1, 1.04, 10))
    assert figures["settle_pct"] == pytest.approx(expected, abs=0.02)


# DISTORTION
@pytest.mark.parametrize("thd", [0.051, 0.049])
def test_thd_on_either_side_of_limit(tmp_path, thd):
    shape = harmonics_for(thd)
    figures = post(pair(tmp_path, harmonics_i=shape, harmonics_q=shape))
    for value in figures["thd_pct"]:
        assert value == pytest.approx(100 * thd, abs=0.05)
        assert (value > 5) == (thd > 0.05)


@pytest.mark.parametrize("thd_i, thd_q", [(0.03, 0.01), (0.01, 0.03)])
def test_thd_lines_in_output_order(tmp_path, thd_i, thd_q):
    figures = post(pair(tmp_path, harmonics_i=harmonics_for(thd_i), harmonics_q=harmonics_for(thd_q)))
    assert figures["thd_pct"] == pytest.approx([100 * thd_i, 100 * thd_q], abs=0.05)


def test_fft_window_is_whole_periods(tmp_path):
    time = np.arange(0, LENGTH, STEP)
    signal = channel(time, flat(), harmonics=harmonics_for(0.02))
    crossings, _ = wave.cycles(time, signal, IO)
    thd, start, stop = wave.coherent_thd(time, signal, crossings)
    assert (stop - start) * F == pytest.approx(16, rel=1e-6)
    assert thd == pytest.approx(0.02, abs=5e-4)
    for count in (wave.FEWEST_PERIODS, wave.PERIODS - 1):
        few, start, stop = wave.coherent_thd(time, signal, crossings[-count - 1:])
        assert (stop - start) * F == pytest.approx(count, rel=1e-6)
        assert few == pytest.approx(0.02, abs=5e-4)
    with pytest.raises(ValueError, match="whole periods"):
        wave.coherent_thd(time, signal, crossings[-wave.FEWEST_PERIODS:])


# LOOP GAIN AND HEADROOM
G_FRAC_LIMIT = 0.91               # so that G_max is at least 1.1 times g_reg
HEADROOM_LIMIT = 0.125            # every state current above I_O/8


def step(before, after, at):
    return lambda time: np.where(time < at, before, after)


def notch(depth, centre, width=0.04 / F, ramp=0.02 / F):
    """Flat-bottomed dip of `depth` amperes, `width` wide at the bottom."""
    return lambda time: -depth * np.clip((width / 2 + ramp - np.abs(time - centre)) / ramp, 0, 1)


def dipped(envelope, delay, *dips):
    return lambda time: channel(time, envelope, delay) + sum(dip(time) for dip in dips)


def test_window_is_the_fft_window_of_outi(tmp_path):
    record = wave.read_record(pair(tmp_path), osc_post.COLUMNS)
    start, stop = osc_post.window(record)
    assert start * F == pytest.approx(WINDOW_START * F, abs=5e-3)
    assert (stop - start) * F == pytest.approx(wave.PERIODS, rel=1e-6)


@pytest.mark.parametrize("share", [0.905, 0.915])
def test_g_frac_on_either_side_of_limit(tmp_path, share):
    figures = post(pair(tmp_path, fraction=lambda time: np.full_like(time, share)))
    assert figures["g_frac"] == pytest.approx(share, abs=1e-5)
    assert figures["g_reg"] == pytest.approx(G_MAX * share, abs=1e-4)
    assert (figures["g_frac"] > G_FRAC_LIMIT) == (share > G_FRAC_LIMIT)


def test_g_frac_is_a_time_mean(tmp_path):
    ripple = lambda time: 0.6 + 0.25 * np.sin(4 * np.pi * F * time)
    figures = post(pair(tmp_path, fraction=ripple))
    assert figures["g_frac"] == pytest.approx(0.6, abs=1e-4)
    assert figures["g_reg"] == pytest.approx(G_MAX * 0.6, abs=3e-4)


@pytest.mark.parametrize("offset, expected", [(-0.5, 0.6), (0.5, 0.6 - 0.3 * 0.5 / wave.PERIODS)])
def test_g_frac_over_the_fft_window_only(tmp_path, offset, expected):
    change = step(0.3, 0.6, WINDOW_START + offset / F)
    figures = post(pair(tmp_path, fraction=change))
    assert figures["g_frac"] == pytest.approx(expected, abs=1e-4)


def test_g_frac_follows_the_run_temperature(tmp_path, monkeypatch):
    # the record holds gm for 27 C, read here at 85 C
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    figures = post(pair(tmp_path))
    hot = constants.k * (85 + 273.15) / constants.e
    assert figures["g_frac"] == pytest.approx(1 - (1 - G_FRAC) ** (THERMAL / hot), rel=1e-5)


@pytest.mark.parametrize("share_i, share_q", [(0.40, 0.30), (0.30, 0.40)])
def test_headroom_is_the_lower_output(tmp_path, share_i, share_q):
    figures = post(pair(tmp_path, flat(share_i * IO), flat(share_q * IO)))
    assert figures["headroom"] == pytest.approx(2 * (1 - 0.40), abs=1e-3)


@pytest.mark.parametrize("share", [0.935, 0.94])
def test_headroom_on_either_side_of_limit(tmp_path, share):
    expected = 2 * (1 - share)
    assert abs(expected - HEADROOM_LIMIT) > 0.004
    figures = post(pair(tmp_path, flat(share * IO)))
    assert figures["f_khz"] > 0
    assert figures["headroom"] == pytest.approx(expected, abs=1e-3)
    assert (figures["headroom"] < HEADROOM_LIMIT) == (expected < HEADROOM_LIMIT)


# OUTI has its troughs at n + 0.75 periods and OUTQ at whole periods, where the
# window starts, so each dip sits at a trough just outside or just inside.
@pytest.mark.parametrize("output, centre, inside", [
    ("outi", WINDOW_START - 0.25 / F, False),
    ("outi", WINDOW_START + 0.75 / F, True),
    ("outq", WINDOW_START - 1 / F, False),
    ("outq", WINDOW_START + 1 / F, True),
])
def test_headroom_over_the_fft_window_only(tmp_path, output, centre, inside):
    dip = notch(0.2 * IO, centre)
    outi = dipped(flat(), 0.0, *([dip] if output == "outi" else []))
    outq = dipped(flat(), 0.25 / F, *([dip] if output == "outq" else []))
    figures = post(write_record(tmp_path, outi, outq))
    expected = 2 * (DC - AMPLITUDE - (0.2 * IO if inside else 0)) / IO
    assert figures["headroom"] == pytest.approx(expected, abs=1e-3)


# On a dead record the figures are taken over the last fifth. The deeper dip
# lies just before it on one output and the counted one just inside on the other.
@pytest.mark.parametrize("counted", ["outi", "outq"])
def test_dead_record_takes_the_tail(tmp_path, counted):
    time = np.arange(0, LENGTH, STEP)
    start = wave.tail_window(time)[0]
    dips = {counted: notch(0.3 * IO, start + 0.5 / F)}
    dips["outq" if counted == "outi" else "outi"] = notch(0.5 * IO, start - 0.5 / F)
    levels = {name: (lambda time, dip=dip: DC + dip(time)) for name, dip in dips.items()}
    change = step(0.3, 0.7, start + 0.5 / F)
    path = write_record(tmp_path, levels["outi"], levels["outq"], time=time, fraction=change)
    figures = post(path)
    assert_dead(figures)
    assert figures["headroom"] == pytest.approx(2 * (1 - 0.3), abs=1e-6)
    expected = 0.7 - 0.4 * (0.5 / F) / (time[-1] - start)
    assert figures["g_frac"] == pytest.approx(expected, abs=1e-4)
    assert figures["g_reg"] == pytest.approx(G_MAX * expected, abs=3e-4)


def test_dead_ring_takes_the_tail(tmp_path):
    ring = lambda n: 0.6 * IO * 0.99 ** n
    path = pair(tmp_path, ring, fraction=step(0.2, 0.5, 0.7 * LENGTH))
    figures = post(path)
    assert_dead(figures)
    record = wave.read_record(path, osc_post.COLUMNS)
    tail = record["time"] >= wave.tail_window(record["time"])[0]
    least = 2 * np.minimum(record["outi"], record["outq"])[tail].min() / IO
    assert figures["headroom"] == pytest.approx(least, abs=1e-3)
    assert figures["g_frac"] == pytest.approx(0.5, abs=1e-6)


def test_record_without_gm_fails(tmp_path):
    assert_fails(command(write_record(tmp_path, flat(), flat(), leave_out=("gm",))), "no vector gm")


def test_gm_far_above_the_supply_fails(tmp_path):
    path = pair(tmp_path)
    record = spice.read_wrdata(path)
    lines = path.read_text().splitlines()
    gm = record["gm"] + 30.0
    rows = [line.split() for line in lines[1:]]
    for row, value in zip(rows, gm):
        row[5] = f"{value:.8e}"
    path.write_text("\n".join([lines[0]] + [" " + "  ".join(row) for row in rows]) + "\n")
    assert_fails(command(path), "not finite")


# TEMPERATURE
@pytest.mark.parametrize("celsius, millivolts", [("-40", 20.09), ("27", 25.86), ("85", 30.86)])
def test_thermal_voltage(celsius, millivolts):
    assert 1e3 * osc_post.thermal_voltage({"SIGNOFF_TEMP": celsius}) == pytest.approx(millivolts, abs=0.01)


def test_missing_temperature_fails(tmp_path):
    assert_fails(command(pair(tmp_path), temperature=None), "SIGNOFF_TEMP is not set")


@pytest.mark.parametrize("text", ["27C", "", "nan", "inf", "-300", "twenty"])
def test_garbled_temperature_fails(tmp_path, text):
    assert_fails(command(pair(tmp_path), temperature=text), "SIGNOFF_TEMP")


# G_MAX FROM THE SCHEMATIC
def edited(folder, old, new):
    text = GAIN_CELL.read_text()
    assert text.count(old) == 1
    path = pathlib.Path(folder) / "cell.spice"
    path.write_text(text.replace(old, new))
    return path


TAIL_LINE = "XTO t TD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=26 m=26"
DIODE_LINE = "XGD gd gd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=5 m=5"
LIMIT_LINE = "XGL gm pb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 mult=1 m=1"


def test_g_max_of_the_case_cell():
    assert osc_post.g_max(GAIN_CELL) == pytest.approx(G_MAX, rel=1e-12)


def test_g_max_of_the_schematic():
    text = (ROOT / "cells" / "osc_core.spice").read_text()
    counts = {}
    for name in ("XTO", "XGD", "XGL"):
        found = re.findall(rf"^{name} .* mult=(\d+) m=\1\s*$", text, flags=re.MULTILINE)
        assert len(found) == 1, name
        counts[name] = int(found[0])
    assert osc_post.SCHEMATIC == ROOT / "cells" / "osc_core.spice"
    assert osc_post.g_max() == pytest.approx(counts["XTO"] / counts["XGD"] * counts["XGL"] / 2, rel=1e-12)


def test_command_reads_the_schematic_by_default(tmp_path):
    result = command(pair(tmp_path), schematic=None)
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout)
    assert figures["g_reg"] == pytest.approx(osc_post.g_max() * G_FRAC, rel=1e-5)


# a planted fault that changes a finger count moves G_max with it
@pytest.mark.parametrize("old, new, expected", [
    (TAIL_LINE, TAIL_LINE.replace("mult=26 m=26", "mult=20 m=20"), 2.0),
    (DIODE_LINE, DIODE_LINE.replace("mult=5 m=5", "mult=4 m=4"), 3.25),
    (LIMIT_LINE, LIMIT_LINE.replace("mult=1 m=1", "mult=2 m=2"), 5.2),
])
def test_g_max_follows_finger_counts(tmp_path, old, new, expected):
    path = edited(tmp_path, old, new)
    assert osc_post.g_max(path) == pytest.approx(expected, rel=1e-12)
    figures = post(pair(tmp_path), schematic=path)
    assert figures["g_reg"] == pytest.approx(expected * G_FRAC, rel=1e-5)


@pytest.mark.parametrize("old, new, says", [
    (TAIL_LINE, TAIL_LINE.replace("m=26", "m=25"), "mult=N m=N"),
    (TAIL_LINE, TAIL_LINE.replace(" m=26", ""), "mult=N m=N"),
    (TAIL_LINE, TAIL_LINE.replace("mult=26 m=26", "m=26"), "mult=N m=N"),
    (TAIL_LINE, TAIL_LINE.replace("mult=26 m=26", "mult=0 m=0"), "mult=N m=N"),
    (TAIL_LINE, TAIL_LINE.replace("w=4", "w=8 nf=2"), "mult=N m=N"),
    (TAIL_LINE, TAIL_LINE.replace("mult=26 m=26", "mult=26\n+ m=26"), "continues"),
    (TAIL_LINE, TAIL_LINE + "\n" + TAIL_LINE, "2 lines for XTO"),
    (TAIL_LINE, "", "0 lines for XTO in f_lp"),
    (TAIL_LINE, TAIL_LINE.replace(" VSS VSS", " VSS"), "cannot read XTO"),
    (LIMIT_LINE, LIMIT_LINE.replace("pfet", "nfet"), "cannot read XGL"),
    (DIODE_LINE, DIODE_LINE.replace("w=4", "w = 4"), "cannot read XGD"),
    (".subckt f_lp ", ".subckt f_cell ", "0 subcircuits f_lp"),
])
def test_broken_gain_device_fails(tmp_path, old, new, says):
    path = edited(tmp_path, old, new)
    with pytest.raises(ValueError, match=re.escape(says)):
        osc_post.g_max(path)
    assert_fails(command(pair(tmp_path), schematic=path), says)


@pytest.mark.parametrize("name, says", [
    ("gain_no_limit.spice", "0 lines for XGL in osc_core"),
    ("gain_garbled.spice", "XTO is not written as unit fingers"),
    ("absent.spice", "No such file"),
])
def test_schematic_without_gain_devices_fails(tmp_path, name, says):
    assert_fails(command(pair(tmp_path), schematic=CASES / name), says)


def test_schematic_option_without_path_fails():
    result = subprocess.run([sys.executable, str(SCRIPT), "--schematic"], cwd=ROOT, capture_output=True,
                            text=True, timeout=60, check=False)
    assert_fails(result, "--schematic")


# CROSS-CHECKS
def test_thd_against_ngspice_fourier(tmp_path):
    shape = harmonics_for(0.03)
    figures = post(pair(tmp_path, harmonics_i=shape, harmonics_q=shape))

    time = np.arange(0, LENGTH, STEP)
    signal = channel(time, flat(), harmonics=shape)
    tail = time >= time[-1] - 2 / F
    points = [f"+ {second - time[tail][0]:.12e} {value:.12e}" for second, value in zip(time[tail], signal[tail])]
    (tmp_path / "pwl.inc").write_text("\n".join(["I1 0 out PWL(", *points, "+ )"]) + "\n")
    stop = time[-1] - time[tail][0]
    deck = "\n".join([
        "* osc_post waveform into 1 ohm for the fourier cross-check",
        ".include pwl.inc",
        "R1 out 0 1",
        ".control",
        "set num_threads=1",
        f"set nfreqs={wave.HARMONICS + 1}",
        "set fourgridsize=4096",
        f"tran {STEP / 4:.6e} {stop:.12e} 0 {STEP / 4:.6e}",
        f"fourier {F:g} v(out)",
        ".endc",
        ".end",
        "",
    ])
    (tmp_path / "deck.cir").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=120, check=False)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not re.search(r"^\s*(error|fatal)\b", log, re.IGNORECASE | re.MULTILINE), log
    spice_thd, magnitudes = eq6.read_fourier(log, wave.HARMONICS)

    assert 100 * spice_thd == pytest.approx(3.0, abs=0.1)
    assert figures["thd_pct"][0] == pytest.approx(100 * spice_thd, abs=0.1)
    assert magnitudes[1] == pytest.approx(AMPLITUDE, rel=1e-3)


def fft_peak(time, signal, pad=64):
    points = np.linspace(time[0], time[-1], time.size)
    samples = np.interp(points, time, signal)
    magnitude = np.abs(np.fft.rfft(samples - samples.mean(), pad * time.size))
    return int(np.argmax(magnitude)) / (pad * time.size * (points[1] - points[0]))


def test_frequency_against_fft_peak(tmp_path):
    shape = harmonics_for(0.02)
    build_up = lambda n: AMPLITUDE * np.clip(n / 10, 0.05, 1)
    path = pair(tmp_path, build_up, harmonics_i=shape, harmonics_q=shape)
    figures = post(path)
    record = wave.read_record(path)
    settled = record["time"] >= 0.5 * record["time"][-1]
    peak = fft_peak(record["time"][settled], record["outi"][settled])
    assert figures["f_khz"] * 1e3 == pytest.approx(peak, rel=5e-3)


# BROKEN RECORDS
@pytest.mark.parametrize("name, says", [
    ("empty.txt", "empty"),
    ("header_only.txt", "no data rows"),
    ("no_header.txt", "header line is numeric"),
    ("garbled_line.txt", "cannot parse"),
    ("short_row.txt", "cannot parse"),
    ("long_row.txt", "cannot parse"),
    ("nan_value.txt", "cannot parse"),
    ("inf_value.txt", "cannot parse"),
    ("no_io.txt", "no vector io"),
    ("two_rows_gm.txt", "at least 3 needed"),
    ("time_back_gm.txt", "time does not increase"),
    ("time_repeated_gm.txt", "time does not increase"),
    ("io_zero_gm.txt", "I_O of 0 A is not positive"),
    ("idd_negative_gm.txt", "supply current"),
    ("no_gm.txt", "no vector gm"),
    ("no_vdd.txt", "no vector vdd"),
    ("gm_garbled.txt", "cannot parse"),
])
def test_broken_record_fails(name, says):
    path = CASES / name
    assert path.is_file()
    result = command(path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert says in result.stderr


@pytest.mark.parametrize("name", ["short.txt", "two_rows.txt", "time_back.txt", "time_repeated.txt",
                                  "io_zero.txt", "idd_negative.txt"])
def test_record_of_the_old_deck_fails(name):
    assert_fails(command(CASES / name), "no vector gm")


def test_non_finite_sample_fails(tmp_path):
    path = pair(tmp_path)
    lines = path.read_text().splitlines()
    lines[500] = re.sub(r"\S+$", "nan", lines[500])
    path.write_text("\n".join(lines) + "\n")
    result = command(path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "cannot parse" in result.stderr


def test_missing_record_fails(tmp_path):
    for result in (command(tmp_path / "osc.txt"), command(folder=tmp_path), command()):
        assert result.returncode == 1
        assert result.stdout == ""
        assert result.stderr.startswith("error:")
