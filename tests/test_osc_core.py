import math
import pathlib

import numpy as np
import pytest

from analysis import osc_core

CASES = pathlib.Path(__file__).parent / "cases" / "osc_core"


@pytest.fixture(scope="module")
def text():
    return osc_core.read_cell()


# NETLIST
def test_tail_as_drawn(text):
    assert osc_core.tail_fingers(text) == 26


def test_tail_rewritten(text):
    changed = osc_core.with_tail(text, 25)
    assert osc_core.tail_fingers(changed) == 25
    assert "XTO t TD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 mult=25 m=25" in changed
    assert changed.count("\n") == text.count("\n")


@pytest.mark.parametrize("fingers", [0, -3, 2.5, "33"])
def test_tail_refuses_bad_count(text, fingers):
    with pytest.raises(ValueError):
        osc_core.with_tail(text, fingers)


def test_tail_missing_or_doubled():
    with pytest.raises(ValueError):
        osc_core.tail_fingers((CASES / "no_tail.spice").read_text())
    with pytest.raises(ValueError):
        osc_core.tail_fingers((CASES / "two_tails.spice").read_text())


def test_read_cell_without_block(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other A B\n.ends other\n")
    with pytest.raises(ValueError):
        osc_core.read_cell(path)
    with pytest.raises(FileNotFoundError):
        osc_core.read_cell(tmp_path / "missing.spice")


def test_flatten_and_supply_branches():
    cells = osc_core.parse_subcircuits((CASES / "two_level.spice").read_text())
    devices = {path: (model, terminals) for path, model, terminals, _ in osc_core.flatten(cells)}
    assert set(devices) == {"xp1", "xn1", "xi1.xsrc", "xi1.xsink", "xi1.xgate"}
    assert devices["xi1.xsrc"][1] == {"d": "xi1.m", "g": "pb", "s": "VDD", "b": "VDD"}
    # a pfet on VDD, an nfet with its drain on VDD, nothing with both ends on VDD
    assert sorted(osc_core.supply_branches(osc_core.flatten(cells))) == ["xi1.xsrc", "xn1", "xp1"]


def test_garbled_netlist_line():
    with pytest.raises(ValueError):
        osc_core.parse_subcircuits(".subckt top A\nR1 A 0 1k\n.ends top\n")
    with pytest.raises(ValueError):
        osc_core.flatten({}, top="osc_core")


def test_supply_branches_of_the_block(text):
    branches = osc_core.supply_branches(osc_core.flatten(osc_core.parse_subcircuits(text)))
    assert "xsa1" in branches and "xf.xmc4" in branches and "xk1.xfl" in branches
    assert "xsa1c" not in branches and "xi1.xpa" not in branches


# PRINTED VALUES
def test_read_prints():
    log = "junk\n@m.xdut.xdmp.m[id] = 4.1e-08\n-i(vsup) = 8.2e-07\n"
    assert osc_core.read_prints(log, ["-i(vsup)", "@m.xdut.xdmp.m[id]"]) == {
        "-i(vsup)": 8.2e-07, "@m.xdut.xdmp.m[id]": 4.1e-08}


@pytest.mark.parametrize("log", ["-i(vsup) = 8.2e-07\n-i(vsup) = 8.3e-07\n", "nothing\n",
                                 "-i(vsup) = nan\n", "-i(vsup) = garbled\n"])
def test_read_prints_refuses(log):
    with pytest.raises(ValueError):
        osc_core.read_prints(log, ["-i(vsup)"])


def test_named_figures():
    lines = [("cycles", 70), ("f_khz", 44.5), ("settle_pct", 0.1), ("thd_pct", 4.8), ("thd_pct", 3.6), ("idd_ua", 0.86)]
    figures = osc_core.named_figures(lines)
    assert (figures["thd_pct_outi"], figures["thd_pct_outq"]) == (4.8, 3.6)
    with pytest.raises(ValueError):
        osc_core.named_figures(lines[:4] + lines[5:])
    with pytest.raises(ValueError):
        osc_core.named_figures(lines + [("f_khz", 1.0)])


# START THRESHOLD
def test_threshold_found_by_bisection():
    calls = []

    def probe(fingers):
        calls.append(fingers)
        return fingers >= 31
    assert osc_core.start_threshold(probe, 20, 48) == 31
    assert len(calls) <= 8


@pytest.mark.parametrize("limit", [21, 48])
def test_threshold_next_to_each_end(limit):
    assert osc_core.start_threshold(lambda fingers: fingers >= limit, 20, 48) == limit


@pytest.mark.parametrize("probe", [lambda fingers: True, lambda fingers: False])
def test_threshold_outside_range_fails(probe):
    with pytest.raises(ValueError):
        osc_core.start_threshold(probe, 20, 48)


def test_threshold_empty_range():
    with pytest.raises(ValueError):
        osc_core.start_threshold(lambda fingers: fingers > 5, 30, 30)


# STATISTICS
def test_spread_in_both_orders():
    for values in ([1.0, 1.21], [1.21, 1.0]):
        high, low = osc_core.relative_spread(values)
        assert high == pytest.approx(0.1) and low == pytest.approx(1 / 1.1 - 1)


@pytest.mark.parametrize("values", [[1.0], [1.0, float("nan")], [1.0, -1.0], []])
def test_spread_refuses(values):
    with pytest.raises(ValueError):
        osc_core.relative_spread(values)


def test_sigma():
    assert osc_core.sample_sigma([1.0, 3.0]) == pytest.approx(math.sqrt(2))
    with pytest.raises(ValueError):
        osc_core.sample_sigma([1.0])


# OFFSETS
NOMINAL = {"ix": 20e-9, "iy": 20e-9, "i5": 10e-9, "i6": 10e-9}


def test_offsets_by_hand():
    # x = +0.1, y = -0.05, F output 2 x0/(1 + x0^2) with x0 = 0.02
    f = 2 * 0.02 / (1 + 0.02 ** 2)
    point = {"ix": 22e-9, "iy": 19e-9, "i5": 10e-9 * (1 - f), "i6": 10e-9 * (1 + f)}
    values = osc_core.offsets(point, NOMINAL, gain=1.03)
    assert values["b2"] == pytest.approx(0.1)
    assert values["x0"] == pytest.approx(0.02)
    assert values["b1"] == pytest.approx(2 * 0.1 - 0.05 - 1.03 * f)


def test_offset_sign_follows_output_pair():
    low = osc_core.offsets(dict(NOMINAL, i6=9e-9), NOMINAL, 1.0)["x0"]
    high = osc_core.offsets(dict(NOMINAL, i5=9e-9), NOMINAL, 1.0)["x0"]
    assert low < 0 < high and low == pytest.approx(-high)


@pytest.mark.parametrize("broken", [{"ix": 0.0}, {"i5": -1e-9}, {"iy": float("nan")}])
def test_offsets_refuse_bad_current(broken):
    with pytest.raises(ValueError):
        osc_core.offsets(dict(NOMINAL, **broken), NOMINAL, 1.0)


def test_offsets_refuse_switched_pair():
    with pytest.raises(ValueError):
        osc_core.offsets(dict(NOMINAL, i5=1e-30), NOMINAL, 1.0)


# DECKS
def test_header_refuses_unknown_corner():
    with pytest.raises(ValueError):
        osc_core.header("nokit", 20e-9)
    with pytest.raises(ValueError):
        osc_core.header("tt", 0.0)


def test_mismatch_deck_uses_mm_section(text):
    deck = osc_core.bench_deck(text, "ss_cold", 2e-9, seed=7, cycles=40)
    assert " ss_mm" in deck and ".option seed=7" in deck and "parameters_cap_low.spice" in deck
    assert ".param cycles=40" in deck and ".param cycles=80" not in deck
    assert deck.startswith("* osc study")


def test_upper_start_from_the_drawn_count():
    # oscillates from 30 to 44 only, as a clipping cycle fails the bench far above
    probe = lambda fingers: 30 <= fingers <= 44
    assert osc_core.upper_start(probe, 34) == 34
    assert osc_core.upper_start(lambda fingers: 40 <= fingers <= 44, 34) == 42
    assert osc_core.upper_start(lambda fingers: False, 34) is None
