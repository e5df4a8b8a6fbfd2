import pathlib

import pytest

from analysis import crossings, osc_core

LIMITS = crossings.read_limits()
KIT = pathlib.Path("/kit/combined/sky130.lib.spice")


def passing():
    osc = {io: {"cycles": 79, "f_khz": 45.0 * io / 20e-9, "settle_pct": 0.1, "thd_pct_outi": 2.3,
                "thd_pct_outq": 1.4, "idd_ua": 0.86 * io / 20e-9} for io in crossings.CURRENTS}
    return {**osc, "tune": {"f_khz": [4.5, 14.2, 45.0, 142.0, 450.0], "slope": [1.0, 1.0, 1.0, 1.0]},
            "supply": {"f_khz": [45.0, 45.1, 45.2], "df_pct": [0.2, 0.4]}}


def misses(figures):
    return crossings.judge(figures, LIMITS)["misses"]


@pytest.fixture
def kit(monkeypatch):
    monkeypatch.setattr(osc_core.spice, "model_library", lambda: KIT)


# LIMITS
def test_limits_from_the_specification():
    assert LIMITS == {"freq_20n": (30.0, 70.0), "tune_slope": (0.9, 1.1), "settle": (float("-inf"), 5.0),
                      "thd_20n": (float("-inf"), 5.0), "idd_20n": (float("-inf"), 1.0),
                      "supply_pushing": (-5.0, 5.0)}


def test_nominal_figures_pass():
    assert misses(passing()) == []


@pytest.mark.parametrize("value, missed", [(29.99, True), (30.0, False), (70.0, False), (70.01, True)])
def test_frequency_limits(value, missed):
    figures = passing()
    figures[20e-9]["f_khz"] = value
    assert misses(figures) == (["freq_20n"] if missed else [])


@pytest.mark.parametrize("value", [0.899, 1.101])
@pytest.mark.parametrize("segment", range(4))
def test_slope_limits(value, segment):
    figures = passing()
    figures["tune"]["slope"][segment] = value
    assert misses(figures) == ["tune_slope"]


@pytest.mark.parametrize("io", crossings.CURRENTS)
def test_settle_limit_at_each_current(io):
    figures = passing()
    figures[io]["settle_pct"] = 5.01
    assert misses(figures) == ["settle"]


@pytest.mark.parametrize("output", ["thd_pct_outi", "thd_pct_outq"])
def test_thd_limit_on_each_output(output):
    figures = passing()
    figures[20e-9][output] = 5.01
    assert misses(figures) == ["thd_20n"]


def test_thd_and_supply_current_judged_at_20_na_only():
    figures = passing()
    figures[200e-9]["thd_pct_outi"] = 9.0
    figures[2e-9]["idd_ua"] = 3.0
    assert misses(figures) == []
    figures[20e-9]["idd_ua"] = 1.001
    assert misses(figures) == ["idd_20n"]


@pytest.mark.parametrize("value", [-5.01, 5.01])
def test_supply_limits(value):
    figures = passing()
    figures["supply"]["df_pct"] = [0.0, value]
    assert misses(figures) == ["supply_pushing"]


def test_dead_oscillator_misses_every_row_it_feeds():
    figures = passing()
    figures[20e-9].update(f_khz=0.0, settle_pct=100.0, thd_pct_outi=100.0, thd_pct_outq=100.0)
    figures["tune"]["slope"][1:3] = [0.0, 0.0]
    figures["supply"]["df_pct"] = [100.0, 100.0]
    assert misses(figures) == ["freq_20n", "tune_slope", "settle", "thd_20n", "supply_pushing"]


# WORST VALUES
@pytest.mark.parametrize("values, centre, worst", [
    ([0.95, 1.08], 1.0, 1.08), ([1.02, 0.91], 1.0, 0.91), ([0.9, 1.1], 1.0, 1.1),
    ([-3.0, 2.0], 0.0, -3.0), ([4.0, -1.0], 0.0, 4.0)])
def test_farthest_in_both_orders(values, centre, worst):
    assert crossings.farthest(values, centre) == worst
    assert crossings.farthest(values[::-1], centre) == worst


def test_worst_figures_in_both_orders():
    for order in (1, -1):
        figures = passing()
        for io, settle in zip(crossings.CURRENTS[::order], (0.5, 3.0, 1.0)):
            figures[io]["settle_pct"] = settle
        figures[20e-9]["thd_pct_outi"], figures[20e-9]["thd_pct_outq"] = (1.5, 4.2)[::order]
        figures["tune"]["slope"] = [0.97, 1.06, 0.93, 1.0][::order]
        figures["supply"]["df_pct"] = [-2.5, 1.5][::order]
        verdict = crossings.judge(figures, LIMITS)
        assert (verdict["settle_pct"], verdict["thd_pct"], verdict["slope"], verdict["df_pct"]) == (3.0, 4.2, 0.93, -2.5)


# MISSING OR GARBLED FIGURES
@pytest.mark.parametrize("value", [None, "44.5", float("nan"), float("inf"), True])
def test_garbled_osc_figure(value):
    figures = passing()
    figures[20e-9]["f_khz"] = value
    with pytest.raises(ValueError):
        crossings.judge(figures, LIMITS)


@pytest.mark.parametrize("key", [2e-9, 20e-9, 200e-9, "tune", "supply"])
def test_missing_run(key):
    figures = passing()
    del figures[key]
    with pytest.raises(ValueError):
        crossings.judge(figures, LIMITS)


def test_missing_osc_figure():
    figures = passing()
    del figures[2e-9]["settle_pct"]
    with pytest.raises(ValueError):
        crossings.judge(figures, LIMITS)


@pytest.mark.parametrize("lines", [
    [("f_khz", 1.0)] * 3 + [("df_pct", 0.1)],
    [("f_khz", 1.0)] * 3 + [("df_pct", 0.1)] * 3,
    [("f_khz", 1.0)] * 3 + [("df_pct", 0.1), ("df_pct", float("nan"))],
    [("f_khz", 1.0)] * 3 + [("df_pct", 0.1), ("dfpct", 0.2)]])
def test_series_refuses(lines):
    with pytest.raises(ValueError):
        crossings.series(lines, {"f_khz": 3, "df_pct": 2})


def test_worst_of_nothing():
    with pytest.raises(ValueError):
        crossings.farthest([], 1.0)
    with pytest.raises(ValueError):
        crossings.largest([])


def test_limits_file_without_a_row(tmp_path):
    path = tmp_path / "limits.toml"
    text = crossings.LIMITS.read_text()
    path.write_text(text.replace('name = "idd_20n"', 'name = "idd_2n"'))
    with pytest.raises(ValueError):
        crossings.read_limits(path)
    path.write_text(text.replace('figure = "supply.df_pct"', 'figure = "supply.f_khz"'))
    with pytest.raises(ValueError):
        crossings.read_limits(path)


# FAILED RUNS
def fake_runs(monkeypatch, broken=None, dead_hot=False):
    def osc(point, text, io):
        if broken == "osc" and io == 200e-9:
            raise FileNotFoundError("osc.txt")
        figures = passing()[io]
        if dead_hot and point.temperature == 85.0 and io == 2e-9:
            figures.update(f_khz=0.0, settle_pct=100.0, cycles=2)
        return figures

    def bench(name):
        def run(point, text):
            if broken == name:
                raise RuntimeError("ngspice failed")
            figures = dict(passing()[name], vdd=[point.supply - 0.3, point.supply, point.supply + 0.3])
            if dead_hot and point.temperature == 85.0 and name == "tune":
                figures.update(f_khz=[0.0, 14.2, 45.0, 142.0, 450.0], slope=[0.0, 1.0, 1.0, 1.0])
            return figures
        return run
    monkeypatch.setenv("EIS_WORKERS", "2")
    monkeypatch.setattr(crossings, "run_osc", osc)
    monkeypatch.setattr(crossings, "run_tune", bench("tune"))
    monkeypatch.setattr(crossings, "run_supply", bench("supply"))


@pytest.mark.parametrize("broken", ["osc", "tune", "supply"])
def test_failed_run_stops_the_study(monkeypatch, capsys, broken):
    fake_runs(monkeypatch, broken)
    assert crossings.main([]) == 1
    out, err = capsys.readouterr()
    assert "misses" not in out and "27 runs failed" in err


def test_study_prints_every_point(monkeypatch, capsys):
    fake_runs(monkeypatch)
    assert crossings.main([]) == 0
    out = capsys.readouterr().out
    assert out.count("| none ") == 27 and "0 of 27 points" in out


def test_study_details_every_miss(monkeypatch, capsys):
    fake_runs(monkeypatch, dead_hot=True)
    assert crossings.main([]) == 0
    out = capsys.readouterr().out
    assert out.count("| tune_slope, settle ") == 10 and "10 of 27 points" in out
    tune, osc = out.split("Tune bench at the points")[1].split("Osc bench at the points")
    assert tune.count("| 0.000 ") == 10 and osc.count("| 100.00 ") == 10


# POINTS AND DECKS
def test_points():
    points = crossings.points()
    assert len(points) == len(set(points)) == len({crossings.tag(point) for point in points}) == 27
    assert sorted(filter(None, map(crossings.spec_corner, points))) == sorted(osc_core.CORNERS)
    assert [point for point in points if point.supply == 3.0] == [
        crossings.Point("ss", -40.0, "low", 3.0), crossings.Point("ff", 85.0, "high", 3.0)]


def test_header_of_spec_corners_unchanged(kit):
    assert osc_core.header("ss_cold", 2e-9, seed=7, supply=3.0) == [
        f".lib {KIT} ss_mm", f".include {KIT.parent / 'continuous' / 'parameters_cap_low.spice'}",
        ".option seed=7", ".option temp=-40", ".param vdd=3 io=2e-09"]
    assert osc_core.header("tt", 20e-9) == [f".lib {KIT} tt", ".option temp=27", ".param vdd=3.3 io=2e-08"]
    for name, (process, temperature, cap) in osc_core.CORNERS.items():
        assert osc_core.header(name, 20e-9) == osc_core.corner_header(process, temperature, cap, io=20e-9)


def test_header_without_control_current(kit):
    lines = osc_core.corner_header("fs", 85.0, "high", 3.0)
    assert lines[-2:] == [".option temp=85", ".param vdd=3"]
    assert "parameters_cap_high.spice" in lines[1]


@pytest.mark.parametrize("arguments", [("xx", 27.0), ("tt", float("nan")), ("tt", 27.0, "nom"),
                                       ("tt", 27.0, None, 0.0), ("tt", 27.0, None, 3.3, -1e-9)])
def test_header_refuses(kit, arguments):
    with pytest.raises(ValueError):
        osc_core.corner_header(*arguments)


def test_bench_deck_takes_the_header(kit):
    lines = osc_core.corner_header("ss", -40.0, "low", 3.0)
    deck = osc_core.deck(crossings.BENCHES / "supply.sp", "* crossings supply", lines, "CELL", cycles=40)
    assert deck.startswith("* crossings supply\n.lib ") and "\nCELL\n" in deck
    assert ".param cycles=40" in deck and "supply bench" not in deck


def test_grid_table_rows_line_up():
    table = crossings.grid_table(("a", "long heading"), [("1", "2"), ("333333", "")])
    assert len({len(line) for line in table.splitlines()}) == 1
