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

from analysis import eq6
from benches import osc_post, wave

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "osc_post"
SCRIPT = ROOT / "benches" / "osc_post.py"
LINE = re.compile(r"^(\w+) = ([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)$")
NAMES = ["cycles", "f_khz", "settle_pct", "thd_pct", "thd_pct", "idd_ua"]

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


def write_record(folder, outi, outq, time=None, idd=None, io_value=IO):
    time = np.arange(0, LENGTH, STEP) if time is None else time
    if idd is None:
        idd = IDD + 0.05e-6 * np.sin(4 * np.pi * F * time)
    columns = [time, outi(time), outq(time), idd, np.full_like(time, io_value)]
    path = pathlib.Path(folder) / "osc.txt"
    lines = [" time            outi            outq            idd             io"]
    lines += [" " + "  ".join(f"{value:.8e}" for value in row) for row in np.column_stack(columns)]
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


def post(path):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = osc_post.main([str(path)])
    assert status == 0, err.getvalue()
    return parse(out.getvalue())


def command(*arguments, folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60, check=False)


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
    figures = post(CASES / "short.txt")
    assert figures["cycles"] == 0
    assert_dead(figures)
    assert figures["idd_ua"] == pytest.approx(0.427, rel=1e-6)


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
    assert (stop - start) * F == pytest.approx(wave.PERIODS, rel=1e-6)
    assert thd == pytest.approx(0.02, abs=5e-4)
    few, start, stop = wave.coherent_thd(time, signal, crossings[-6:])
    assert (stop - start) * F == pytest.approx(5, rel=1e-6)
    assert few == pytest.approx(0.02, abs=5e-4)
    with pytest.raises(ValueError):
        wave.coherent_thd(time, signal, crossings[-4:])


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
    ("two_rows.txt", "at least 3 needed"),
    ("time_back.txt", "time does not increase"),
    ("time_repeated.txt", "time does not increase"),
    ("io_zero.txt", "I_O of 0 A is not positive"),
    ("idd_negative.txt", "supply current"),
])
def test_broken_record_fails(name, says):
    path = CASES / name
    assert path.is_file()
    result = command(path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert says in result.stderr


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
