import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from analysis import eq6, loop
from analysis.loop import Loop


def grows(case, periods=40, kick=0.01):
    """Short run from rest plus a kick on x. True when the last swing is
    larger than the first."""
    rhs = loop.loop_equations(case)
    rest = loop.rest_state(case)
    state = rest.copy()
    state[0] += kick
    time = np.linspace(0, periods * 2 * math.pi, periods * 64)
    solution = solve_ivp(rhs, (0, time[-1]), state, t_eval=time, rtol=1e-9, atol=1e-12)
    swings = eq6.cycle_swings(solution.t, solution.y[0] - rest[0])
    return swings[-1] > swings[0]


# PLAN FIGURES
@pytest.mark.parametrize("options, ratio, thd", [
    ({"w_l": 0.1}, 1.094, 0.0198),
    ({"w_l": 0.2}, 1.182, 0.0143),
    ({"w_l": 0.1, "damping": 0.97}, 1.090, 0.0260),
    ({"w_l": 0.1, "x0": 0.05}, 1.093, 0.0331),
])
def test_plan_figures(options, ratio, thd):
    result = loop.run(Loop(1.10, **options))
    assert result.omega == pytest.approx(ratio, rel=0.005)
    assert result.x.thd == pytest.approx(thd, abs=0.003)


def test_loop_lag_figure_of_the_plan():
    result = loop.run(Loop(1.10, 0.1, loop_lag=0.2))
    tau = math.tan(0.2) / result.omega
    assert math.atan(result.omega * tau) == pytest.approx(0.2, abs=loop.LAG_TOLERANCE)
    assert result.x.thd == pytest.approx(0.038, abs=0.003)


def test_f_path_lag_lowers_f_by_about_g_times_the_lag():
    base = loop.run(Loop(1.10, 0.1))
    lagged = loop.run(Loop(1.10, 0.1, f_lag=0.1))
    assert 1 - lagged.omega / base.omega == pytest.approx(0.11, abs=0.03)


def test_without_low_pass_the_loop_is_equation_6():
    result = loop.run(Loop(1.10, 0.0))
    assert result.omega == pytest.approx(0.99776, abs=1e-4)
    assert result.x.thd == pytest.approx(0.0237, abs=2e-4)


# THRESHOLD
@pytest.mark.parametrize("w_l", [0.05, 0.1, 0.2, 0.3])
def test_threshold_against_closed_form(w_l):
    gain, omega = loop.threshold(Loop(1.0, w_l))
    assert gain == pytest.approx(1 + w_l ** 2 / (1 + 2 * w_l), abs=1e-7)
    assert omega == pytest.approx(math.sqrt(1 + 2 * w_l), abs=1e-6)


@pytest.mark.parametrize("w_l", [0.1, 0.2])
def test_below_threshold_dies_and_above_grows(w_l):
    gain, _ = loop.threshold(Loop(1.0, w_l))
    assert not grows(Loop(gain - 0.02, w_l))
    assert grows(Loop(gain + 0.02, w_l))


def test_decaying_loop_is_no_oscillation():
    with pytest.raises(loop.NoOscillation):
        loop.run(Loop(1.0, 0.1))


def test_loop_lag_lowers_the_threshold():
    gain, _ = loop.threshold(Loop(1.0, 0.1, loop_lag=0.2))
    assert gain < 0.95
    assert grows(Loop(0.95, 0.1, loop_lag=0.2), periods=80)


# INPUT OFFSETS
@pytest.mark.parametrize("b1, b2", [(0.1, 0.0), (0.0, 0.1), (0.1, 0.3), (0.3, 0.1)])
def test_input_offsets_only_move_the_dc(b1, b2):
    base = loop.run(Loop(1.10, 0.1))
    result = loop.run(Loop(1.10, 0.1, b1=b1, b2=b2))
    assert result.omega == pytest.approx(base.omega, rel=1e-4)
    assert result.x.thd == pytest.approx(base.x.thd, abs=1e-4)
    assert result.settle == base.settle
    assert result.x.mean == pytest.approx(b2, abs=1e-6)
    assert result.y.mean == pytest.approx(b1 - 2 * b2, abs=1e-6)


@pytest.mark.parametrize("b1, b2", [(0.1, 0.0), (0.0, 0.1)])
def test_circuit_form_scales_g_by_the_x_dc(b1, b2):
    plain, _ = loop.threshold(Loop(1.0, 0.1))
    circuit, _ = loop.threshold(Loop(1.0, 0.1, b1=b1, b2=b2, form="circuit"))
    assert circuit == pytest.approx(plain * (1 + b2), rel=1e-6)


def test_circuit_form_follows_the_f_cell_ratio():
    case = Loop(1.10, 0.1, form="circuit")
    x, y, z = 0.31, -0.12, 0.07
    ratio = (1 + x) / (1 + 2 * z - x)
    u = (ratio - 1) / (ratio + 1)
    expected = eq6.gain_function(1.10, u) - 2 * x - y
    assert loop.loop_equations(case)(0.0, np.array([x, y, z]))[0] == pytest.approx(expected, rel=1e-12)


# OFFSET AT THE F INPUT
def test_thd_rises_with_x0():
    thd = [loop.run(Loop(1.10, 0.2, x0=x0)).x.thd for x0 in (0.0, 0.03, 0.05)]
    assert thd[0] < thd[1] < thd[2]


# COMPARISON
def test_compare_returns_the_model_point():
    pair = loop.compare(1.10, 0.1, 1.05, 0.025)
    assert pair.model_ratio == pytest.approx(1.094, rel=0.005)
    assert pair.model_thd == pytest.approx(0.0198, abs=0.003)
    assert (pair.transistor_ratio, pair.transistor_thd) == (1.05, 0.025)


def test_compare_with_effective_gain():
    start, _ = loop.threshold(Loop(1.0, 0.2))
    pair = loop.compare(1.10, 0.2, 1.18, 0.02, effective=True)
    assert pair.gain == pytest.approx(1.10 * start, abs=1e-6)
    assert pair.model_thd == pytest.approx(0.0203, abs=2e-4)


def test_transistor_table_from_the_command_line(capsys):
    assert loop.main(["--table", "transistor", "--point", "1.1", "0.1", "1.05", "2.5"]) == 0
    text = capsys.readouterr().out
    assert text.startswith("python3 -m analysis.loop --table transistor --point 1.1 0.1 1.05 2.5\n")
    assert "1.0937" in text and "-4.00" in text and "+0.52" in text


def test_transistor_table_needs_a_point():
    with pytest.raises(SystemExit):
        loop.main(["--table", "transistor"])


# ARGUMENTS
@pytest.mark.parametrize("options", [
    {"w_l": -0.1},
    {"gain": math.nan},
    {"gain": math.inf},
    {"gain": 0.0},
    {"f_lag": -0.1},
    {"loop_lag": -1e-3},
    {"loop_lag": 1.6},
    {"damping": 0.0},
    {"second": math.nan},
    {"x0": math.inf},
    {"form": "bipolar"},
    {"form": "circuit", "b2": -1.0},
])
def test_bad_arguments_fail(options):
    arguments = dict({"gain": 1.10, "w_l": 0.1}, **options)
    with pytest.raises(ValueError):
        Loop(**arguments)


@pytest.mark.parametrize("f_ratio, thd", [(math.nan, 0.02), (-1.0, 0.02), (1.0, 2.5), (1.0, -0.01)])
def test_bad_comparison_fails(f_ratio, thd):
    with pytest.raises(ValueError):
        loop.compare(1.10, 0.1, f_ratio, thd)


def test_threshold_needs_a_low_pass():
    with pytest.raises(ValueError):
        loop.threshold(Loop(1.0, 0.0))
