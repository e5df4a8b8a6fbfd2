import math

import pytest

from analysis import osc_core, tune_slope


@pytest.mark.parametrize("difference, agrees", [(0.029, True), (0.031, False), (-0.029, True), (-0.031, False)])
def test_agreement_on_either_side(difference, agrees):
    assert tune_slope.compare([1.0 + difference], [1.0]) == [agrees]


def test_each_segment_judged_alone():
    assert tune_slope.compare([1.0, 1.05], [1.0, 1.0]) == [True, False]
    assert tune_slope.compare([1.05, 1.0], [1.0, 1.0]) == [False, True]


@pytest.mark.parametrize("bench, hand", [([1.0], [1.0, 1.0]), ([], []), ([math.nan], [1.0]), ([1.0], [math.inf])])
def test_broken_input_fails(bench, hand):
    with pytest.raises(ValueError):
        tune_slope.compare(bench, hand)


def test_bench_against_equation_8_at_tt():
    bench, hand, agree = tune_slope.report(osc_core.read_cell(), "tt")
    assert len(bench) == 4
    assert all(agree), list(zip(bench, hand))
