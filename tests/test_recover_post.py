import math
import pathlib

import numpy as np
import pytest

from benches import recover_post
from ring_records import command as run_script
from ring_records import assert_fails, parse, printed

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "recover_post.py"
F = 44e3                          # Hz
IO = 20e-9                        # A
SAMPLES = 97.3                    # a period, not whole, so peaks fall between samples
SHARE = 0.35                      # amplitude in units of I_O
IDD = 0.86e-6                     # A
BEFORE = 60                       # cycles before the event
EDGE = 10e-6                      # s


def spread(growth, window=10):
    """Settle spread of `window` swings that grow by `growth` a cycle."""
    swings = (1 + growth) ** np.arange(window)
    return 100 * (swings.max() - swings.min()) / swings.mean()


def growth_for(target):
    low, high = 0.0, 0.1
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if spread(middle) < target else (low, middle)
    return low


def record(folder, after=130, growth=0.0, dead=False, lag=0.0, moved="vdd", late=None,
           columns=None, name="recover.txt", ratio=1.0):
    """Ring before and after a supply or I_O step, written as the bench's wrdata
    record. After the event each cycle of OUTI grows by `growth`, OUTQ by `lag`
    more, and `dead` lets both decay to nothing."""
    start = BEFORE / F
    stop = start + EDGE
    time = np.arange(0, stop + (after + 0.3) / F, 1 / (F * SAMPLES))
    cycles = np.clip(F * (time - stop), 0, None)
    rate = (1 - 0.3) ** cycles if dead else (1 + growth) ** cycles
    envelope = SHARE * IO * rate
    # after the event the ring runs at `ratio` times the nominal frequency
    phase = 2 * math.pi * F * (np.minimum(time, stop) + ratio * np.clip(time - stop, 0, None))

    ramp = np.clip((time - start) / EDGE, 0, 1)
    vdd = 3.6 - 0.3 * ramp if moved in ("vdd", "both") else np.full_like(time, 3.3)
    io = IO * (2 - ramp) if moved in ("io", "both") else np.full_like(time, IO)
    if moved == "brownout":
        # supply and I_O at 0 from start to stop, back at once
        off = (time >= start) & (time < stop)
        vdd = np.where(off, 0.0, vdd)
        io = np.where(off, 0.0, io)
    if moved == "late_io":
        # I_O absent up to stop, as in a power-up with I_O after the supply
        io = np.where(time < stop, 0.0, io)
    if late == "vdd":
        vdd = vdd + 0.1 * (time <= stop + 5 / F)
    if late == "io":
        io = io * (1 + 0.1 * (time <= stop + 5 / F))
    data = {
        "time": time,
        "outi": IO + envelope * np.sin(phase),
        "outq": IO + envelope * (1 + lag) ** cycles * np.sin(phase - math.pi / 2),
        "idd": np.full_like(time, IDD),
        "io": io,
        "vdd": vdd,
    }
    if columns is not None:
        data = {key: value for key, value in data.items() if key in columns}
    lines = [" " + "  ".join(f"{key:<14}" for key in data)]
    lines += [" " + "  ".join(f"{value:.9e}" for value in row) for row in np.column_stack(list(data.values()))]
    path = pathlib.Path(folder) / name
    path.write_text("\n".join(lines) + "\n")
    return path


def post(path):
    figures = printed(recover_post.main, [path])
    assert list(figures) == ["cycles", "settle_pct", "idd_ua"]
    return {key: values[0] for key, values in figures.items()}


def command(*arguments, folder=None):
    return run_script(SCRIPT, *arguments, folder=folder)


# SPREAD AFTER THE EVENT
@pytest.mark.parametrize("target", [4.9, 5.1])
def test_spread_on_either_side_of_limit(tmp_path, target):
    printed_spread = post(record(tmp_path, growth=growth_for(target)))["settle_pct"]
    assert printed_spread == pytest.approx(target, abs=0.05)
    assert (printed_spread > 5) == (target > 5)


def test_steady_ring_settles(tmp_path):
    assert post(record(tmp_path))["settle_pct"] < 0.05


@pytest.mark.parametrize("growth, lag", [(0.002, 0.004), (0.006, -0.004)])
def test_worse_output_is_printed(tmp_path, growth, lag):
    # OUTQ grows faster in the first case and slower in the second
    expected = max(spread(growth), spread(growth + lag + growth * lag))
    assert post(record(tmp_path, growth=growth, lag=lag))["settle_pct"] == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("ratio", [0.49, 0.51, 1.99, 2.01])
def test_frequency_band(tmp_path, ratio):
    # the record runs at F = 2.2e12 I_O before the event and at ratio times it after
    figures = post(record(tmp_path, after=int(130 / ratio), ratio=ratio))
    inside = recover_post.BAND[0] <= ratio <= recover_post.BAND[1]
    assert (figures["settle_pct"] == 100.0) != inside


def test_dead_after_event(tmp_path):
    figures = post(record(tmp_path, dead=True))
    assert figures["settle_pct"] == 100.0
    assert figures["cycles"] < 120


# CYCLES AFTER THE EVENT
@pytest.mark.parametrize("after", [119, 121])
def test_cycles_counted_after_event_only(tmp_path, after):
    # a count that took the 60 cycles before the event would print about 180
    cycles = post(record(tmp_path, after=after))["cycles"]
    assert cycles in (after - 1, after)
    assert (cycles >= 120) == (after > 120)


@pytest.mark.parametrize("moved", ["vdd", "io", "both"])
def test_event_of_either_input(tmp_path, moved):
    assert post(record(tmp_path, after=125, moved=moved))["cycles"] in (124, 125)


@pytest.mark.parametrize("moved", ["brownout", "late_io"])
def test_event_ends_when_supply_and_io_return(tmp_path, moved):
    # a count from the start of the brown-out or from t = 0 would print about 185
    assert post(record(tmp_path, after=125, moved=moved))["cycles"] in (124, 125)


@pytest.mark.parametrize("late", ["vdd", "io"])
def test_later_change_ends_the_event(tmp_path, late):
    # one input settles 5 cycles after the other, so 5 fewer cycles follow the event
    assert post(record(tmp_path, after=125, moved="both", late=late))["cycles"] in (119, 120)


def test_supply_current_from_tail(tmp_path):
    assert post(record(tmp_path))["idd_ua"] == pytest.approx(IDD * 1e6, rel=1e-6)


# BROKEN INPUT
def test_record_without_event_fails(tmp_path):
    assert_fails(command(record(tmp_path, moved="none")), "no event")


def test_event_at_end_fails(tmp_path):
    path = record(tmp_path)
    lines = path.read_text().splitlines()
    last = lines[-1].split()
    last[-1] = f"{float(last[-1]) + 0.2:.9e}"
    path.write_text("\n".join(lines[:-1] + [" " + "  ".join(last)]) + "\n")
    assert_fails(command(path), "still moves")


def test_record_without_supply_fails(tmp_path):
    path = record(tmp_path, columns=("time", "outi", "outq", "idd", "io"))
    assert_fails(command(path), "vdd")


def test_negative_supply_current_fails(tmp_path):
    path = record(tmp_path)
    text = path.read_text().replace(f"{IDD:.9e}", f"{-IDD:.9e}")
    path.write_text(text)
    assert_fails(command(path), "not positive")


def test_missing_record_fails(tmp_path):
    for result in (command(folder=tmp_path), command(tmp_path / "recover.txt"), command()):
        assert_fails(result)


def test_garbled_record_fails(tmp_path):
    path = record(tmp_path)
    text = path.read_text()
    path.write_text(text[: len(text) // 2] + "\n 3.1e-04  3.0e-08  x\n")
    assert_fails(command(path))


def test_reads_signoff_dir(tmp_path):
    record(tmp_path)
    result = command(folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["cycles"] in ([129.0], [130.0])
