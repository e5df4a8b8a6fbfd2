import pathlib

import pytest

from benches import osc_post, tune_post, wave
from ring_records import command as run_script
from ring_records import assert_fails, parse, printed, ring

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "tune_post.py"
CURRENTS = [2e-9, 6.32e-9, 20e-9, 63.2e-9, 200e-9]
F_2N = 4.6e3                      # Hz at 2 nA


def frequencies(slopes, first=F_2N):
    values = [first]
    for slope, low, high in zip(slopes, CURRENTS, CURRENTS[1:]):
        values.append(values[-1] * (high / low) ** slope)
    return values


def records(folder, slopes=(1.0, 1.0, 1.0, 1.0), dead=(), currents=CURRENTS):
    paths = []
    for point, (current, frequency) in enumerate(zip(currents, frequencies(slopes)), start=1):
        decay = 0.2 if point in dead else 0.0
        paths.append(ring(folder, f"tune_{point}.txt", frequency, current, decay=decay))
    return paths


def post(paths):
    figures = printed(tune_post.main, paths)
    assert list(figures) == ["f_khz", "slope"]
    assert len(figures["f_khz"]) == 5 and len(figures["slope"]) == 4
    return figures


def command(*arguments, folder=None):
    return run_script(SCRIPT, *arguments, folder=folder)


# SLOPES
@pytest.mark.parametrize("slope", [0.895, 0.905, 1.095, 1.105])
def test_slope_on_either_side_of_limit(tmp_path, slope):
    printed = post(records(tmp_path, [slope] * 4))["slope"]
    assert printed == pytest.approx([slope] * 4, abs=5e-4)
    assert all((value < 0.9 or value > 1.1) == (slope < 0.9 or slope > 1.1) for value in printed)


@pytest.mark.parametrize("slopes", [(0.85, 1.0, 1.0, 1.15), (1.15, 1.0, 1.0, 0.85)])
def test_segments_in_order(tmp_path, slopes):
    assert post(records(tmp_path, slopes))["slope"] == pytest.approx(slopes, abs=5e-4)


def test_frequencies_in_current_order(tmp_path):
    figures = post(records(tmp_path, (1.02, 0.98, 1.0, 1.01)))
    expected = [value / 1e3 for value in frequencies((1.02, 0.98, 1.0, 1.01))]
    assert figures["f_khz"] == pytest.approx(expected, rel=1e-4)


def test_frequency_as_osc_post(tmp_path):
    paths = records(tmp_path)
    third = osc_post.figures(wave.read_record(paths[2]))
    assert post(paths)["f_khz"][2] == pytest.approx(dict(third)["f_khz"], rel=1e-6)


# DEAD POINTS
@pytest.mark.parametrize("point, zeros", [(1, [0]), (3, [1, 2]), (5, [3])])
def test_dead_point_gives_zero_slope(tmp_path, point, zeros):
    figures = post(records(tmp_path, dead=(point,)))
    assert figures["f_khz"][point - 1] == 0.0
    for index, slope in enumerate(figures["slope"]):
        assert slope == 0.0 if index in zeros else slope == pytest.approx(1.0, abs=5e-4)


# BROKEN INPUT
def test_currents_out_of_order_fail(tmp_path):
    currents = [CURRENTS[0], CURRENTS[2], CURRENTS[1], *CURRENTS[3:]]
    result = command(*records(tmp_path, currents=currents))
    assert_fails(result, "do not increase")


def test_missing_record_fails(tmp_path):
    records(tmp_path)
    (tmp_path / "tune_4.txt").unlink()
    for result in (command(folder=tmp_path), command(*sorted(tmp_path.iterdir())), command()):
        assert_fails(result)


def test_garbled_record_fails(tmp_path):
    paths = records(tmp_path)
    lines = paths[1].read_text().splitlines()
    lines[300] = " 1.0e-05  garbled"
    paths[1].write_text("\n".join(lines) + "\n")
    result = command(folder=tmp_path)
    assert_fails(result)


def test_reads_signoff_dir(tmp_path):
    records(tmp_path)
    result = command(folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["slope"] == pytest.approx([1.0] * 4, abs=5e-4)
