import math

import numpy as np
import pytest

from analysis import amp_loop
from analysis.amp_loop import Case

POINTS = 256
PERIODS = 60


def ring(swings, shift=0.0, third=0.0, points=POINTS):
    """One sine cycle per swing, with a cycle before and after so that every
    swing lies between two rising crossings. `third` adds a third harmonic of
    that share, `shift` moves the record by whole periods."""
    swings = np.asarray(swings, dtype=float)
    amplitudes = np.concatenate([[swings[0]], swings, [swings[-1]]]) / 2
    phase = 2 * math.pi * (np.arange(amplitudes.size * points) + 0.5) / points
    shape = (np.sin(phase) + third * np.sin(3 * phase)) / (1 + third) if third else np.sin(phase)
    return phase + 2 * math.pi * shift, amplitudes[np.arange(phase.size) // points] * shape


def record(x_swings, y_swings=None, shift=0.0, third_x=0.0, third_y=0.0):
    time, x = ring(x_swings, shift, third_x)
    _, y = ring([0.5] * len(x_swings) if y_swings is None else y_swings, shift, third_y)
    return time, x, y, x, np.full(time.size, 1.05), np.full(time.size, 0.4)


def judged(*arguments, **options):
    return amp_loop.judge(*record(*arguments, **options), a_ref=0.25, periods=PERIODS)


def settle_ring(spread):
    """Flat swings, then the last ten alternating about the same mean with
    the given spread, lowest first."""
    tail = [0.5 * (1 - spread / 2), 0.5 * (1 + spread / 2)] * 5
    return [0.5] * 50 + tail


def reason_of(text):
    return pytest.mark.xfail(reason=text, strict=True)


def cases_with_misses(cases, misses):
    return [pytest.param(case, marks=reason_of(misses[case.label()]) if case.label() in misses else (),
                         id=case.label()) for case in cases]


# LISTED MISSES
EXTREME_MISSES = {
    'rectifier kick a_ref=0.225 d=-0.05 x0=-0.4 e=-0.4':
        'dead (g_reg 1.140, g_frac 0.731, least state 0.943)',
    'rectifier power-up a_ref=0.225 d=-0.05 x0=-0.4 e=-0.4':
        'dead (g_reg 1.140, g_frac 0.731, least state 0.943)',
    'rectifier kick a_ref=0.225 d=-0.05 x0=-0.4 b2=+0.25 e=-0.4':
        'dead (g_reg 1.140, g_frac 0.731, least state 0.443)',
    'rectifier power-up a_ref=0.225 d=-0.05 x0=-0.4 b2=+0.25 e=-0.4':
        'dead (g_reg 1.140, g_frac 0.731, least state 0.443)',
    'rectifier kick a_ref=0.225 d=+0.05 x0=-0.4 e=-0.4':
        'dead (g_reg 1.140, g_frac 0.731, least state 1.000)',
    'rectifier power-up a_ref=0.225 d=+0.05 x0=-0.4 e=-0.4':
        'dead (g_reg 1.140, g_frac 0.731, least state 1.000)',
    'rectifier kick a_ref=0.225 d=+0.05 x0=-0.4 b2=+0.25 e=-0.4':
        'dead (g_reg 1.140, g_frac 0.731, least state 0.557)',
    'rectifier power-up a_ref=0.225 d=+0.05 x0=-0.4 b2=+0.25 e=-0.4':
        'dead (g_reg 1.140, g_frac 0.731, least state 0.557)',
    'rectifier kick a_ref=0.225 d=-0.05 x0=-0.4 lag=0.4 e=-0.4':
        'dead (g_reg 1.140, g_frac 0.731, least state 0.943)',
    'rectifier power-up a_ref=0.225 d=-0.05 x0=-0.4 lag=0.4 e=-0.4':
        'dead (g_reg 1.140, g_frac 0.731, least state 0.943)',
    'rectifier kick a_ref=0.225 d=-0.05 x0=-0.4 b2=+0.25 lag=0.4 e=-0.4':
        'dead (g_reg 1.140, g_frac 0.731, least state 0.443)',
    'rectifier power-up a_ref=0.225 d=-0.05 x0=-0.4 b2=+0.25 lag=0.4 e=-0.4':
        'dead (g_reg 1.140, g_frac 0.731, least state 0.443)',
    'rectifier kick a_ref=0.225 d=+0.05 x0=-0.4 lag=0.4 e=-0.4':
        'dead (g_reg 1.140, g_frac 0.731, least state 0.996)',
    'rectifier power-up a_ref=0.225 d=+0.05 x0=-0.4 lag=0.4 e=-0.4':
        'dead (g_reg 1.140, g_frac 0.731, least state 0.996)',
    'rectifier kick a_ref=0.225 d=+0.05 x0=-0.4 b2=+0.25 lag=0.4 e=-0.4':
        'dead (g_reg 1.140, g_frac 0.731, least state 0.557)',
    'rectifier power-up a_ref=0.225 d=+0.05 x0=-0.4 b2=+0.25 lag=0.4 e=-0.4':
        'dead (g_reg 1.140, g_frac 0.731, least state 0.557)',
    'rectifier kick a_ref=0.275 d=-0.05 x0=-0.4 e=-0.4':
        'dead (g_reg 1.140, g_frac 0.731, least state 0.943)',
    'rectifier power-up a_ref=0.275 d=-0.05 x0=-0.4 e=-0.4':
        'dead (g_reg 1.140, g_frac 0.731, least state 0.943)',
    'rectifier kick a_ref=0.275 d=-0.05 x0=-0.4 b2=+0.25 e=-0.4':
        'dead (g_reg 1.140, g_frac 0.731, least state 0.443)',
    'rectifier power-up a_ref=0.275 d=-0.05 x0=-0.4 b2=+0.25 e=-0.4':
        'dead (g_reg 1.140, g_frac 0.731, least state 0.443)',
    'rectifier kick a_ref=0.275 d=+0.05 x0=-0.4 e=-0.4':
        'dead (g_reg 1.140, g_frac 0.731, least state 1.000)',
    'rectifier power-up a_ref=0.275 d=+0.05 x0=-0.4 e=-0.4':
        'dead (g_reg 1.140, g_frac 0.731, least state 1.000)',
    'rectifier kick a_ref=0.275 d=+0.05 x0=-0.4 b2=+0.25 e=-0.4':
        'dead (g_reg 1.140, g_frac 0.731, least state 0.557)',
    'rectifier power-up a_ref=0.275 d=+0.05 x0=-0.4 b2=+0.25 e=-0.4':
        'dead (g_reg 1.140, g_frac 0.731, least state 0.557)',
    'rectifier kick a_ref=0.275 d=-0.05 x0=-0.4 lag=0.4 e=-0.4':
        'dead (g_reg 1.140, g_frac 0.731, least state 0.943)',
    'rectifier power-up a_ref=0.275 d=-0.05 x0=-0.4 lag=0.4 e=-0.4':
        'dead (g_reg 1.140, g_frac 0.731, least state 0.943)',
    'rectifier kick a_ref=0.275 d=-0.05 x0=-0.4 b2=+0.25 lag=0.4 e=-0.4':
        'dead (g_reg 1.140, g_frac 0.731, least state 0.443)',
    'rectifier power-up a_ref=0.275 d=-0.05 x0=-0.4 b2=+0.25 lag=0.4 e=-0.4':
        'dead (g_reg 1.140, g_frac 0.731, least state 0.443)',
    'rectifier kick a_ref=0.275 d=+0.05 x0=-0.4 lag=0.4 e=-0.4':
        'dead (g_reg 1.140, g_frac 0.731, least state 0.994)',
    'rectifier power-up a_ref=0.275 d=+0.05 x0=-0.4 lag=0.4 e=-0.4':
        'dead (g_reg 1.140, g_frac 0.731, least state 0.993)',
    'rectifier kick a_ref=0.275 d=+0.05 x0=-0.4 b2=+0.25 lag=0.4 e=-0.4':
        'dead (g_reg 1.140, g_frac 0.731, least state 0.557)',
    'rectifier power-up a_ref=0.275 d=+0.05 x0=-0.4 b2=+0.25 lag=0.4 e=-0.4':
        'dead (g_reg 1.140, g_frac 0.731, least state 0.557)',
    'rectifier kick a_ref=0.225 d=+0.05 x0=+0.4 lag=0.4 e=-0.4':
        '1 % settling at 44.5 periods (f/f0 0.967, settle 0.29 %, THD 1.31 / 0.47 %, g_reg 0.499, least state 0.868)',
    'rectifier power-up a_ref=0.225 d=+0.05 x0=+0.4 lag=0.4 e=-0.4':
        '1 % settling at 52.4 periods (f/f0 0.967, settle 1.53 %, THD 1.30 / 0.49 %, g_reg 0.499, least state 0.867)',
    'rectifier power-up a_ref=0.275 d=+0.05 x0=+0.4 lag=0.4 e=-0.4':
        '1 % settling at 49.7 periods (f/f0 0.967, settle 1.04 %, THD 1.68 / 0.60 %, g_reg 0.507, least state 0.840)',
    'rectifier kick a_ref=0.275 d=-0.05 x0=-0.4 b2=+0.25 e=+0.4':
        'THD y 7.06 % (f/f0 1.040, settle 0.01 %, THD 3.87 / 7.06 %, g_reg 1.851, least state 0.062)',
    'rectifier power-up a_ref=0.275 d=-0.05 x0=-0.4 b2=+0.25 e=+0.4':
        'THD y 7.06 % (f/f0 1.040, settle 0.02 %, THD 3.87 / 7.06 %, g_reg 1.851, least state 0.062)',
    'rectifier kick a_ref=0.275 d=-0.05 x0=-0.4 b2=+0.25 lag=0.4 e=+0.4':
        'THD y 5.74 % (f/f0 0.968, settle 0.01 %, THD 2.13 / 5.74 %, g_reg 1.529, least state 0.062)',
    'rectifier power-up a_ref=0.275 d=-0.05 x0=-0.4 b2=+0.25 lag=0.4 e=+0.4':
        'THD y 5.75 % (f/f0 0.968, settle 0.07 %, THD 2.13 / 5.75 %, g_reg 1.529, least state 0.062)',
    'rectifier power-up a_ref=0.225 d=-0.05 x0=+0.4 lag=0.4 e=+0.4':
        '1 % settling at 45.9 periods (f/f0 0.966, settle 0.50 %, THD 1.25 / 0.46 %, g_reg 0.526, least state 0.839)',
    'rectifier kick a_ref=0.225 d=+0.05 x0=+0.4 lag=0.4 e=+0.4':
        '1 % settling at 44.7 periods (f/f0 0.968, settle 0.69 %, THD 1.32 / 0.47 %, g_reg 0.499, least state 0.867)',
    'rectifier power-up a_ref=0.225 d=+0.05 x0=+0.4 lag=0.4 e=+0.4':
        '1 % settling at 48.8 periods (f/f0 0.968, settle 1.14 %, THD 1.33 / 0.47 %, g_reg 0.499, least state 0.865)',
    'rectifier power-up a_ref=0.225 d=+0.05 x0=+0.4 b2=+0.25 lag=0.4 e=+0.4':
        '1 % settling at 44.2 periods (f/f0 0.968, settle 0.67 %, THD 1.32 / 0.50 %, g_reg 0.707, least state 0.355)',
    'rectifier power-up a_ref=0.275 d=+0.05 x0=+0.4 lag=0.4 e=+0.4':
        '1 % settling at 46.2 periods (f/f0 0.967, settle 0.25 %, THD 1.69 / 0.62 %, g_reg 0.507, least state 0.840)',
    'quadrature kick a_ref=0.225 d=-0.05 x0=-0.4 b2=+0.25 e=-0.4':
        'dead (g_reg 1.560, g_frac 1.000, least state 0.422)',
    'quadrature power-up a_ref=0.225 d=-0.05 x0=-0.4 b2=+0.25 e=-0.4':
        'dead (g_reg 1.560, g_frac 1.000, least state 0.422)',
    'quadrature kick a_ref=0.225 d=+0.05 x0=-0.4 b2=+0.25 e=-0.4':
        'dead (g_reg 1.560, g_frac 1.000, least state 0.578)',
    'quadrature power-up a_ref=0.225 d=+0.05 x0=-0.4 b2=+0.25 e=-0.4':
        'dead (g_reg 1.560, g_frac 1.000, least state 0.578)',
    'quadrature kick a_ref=0.275 d=-0.05 x0=-0.4 b2=+0.25 e=-0.4':
        'dead (g_reg 1.560, g_frac 1.000, least state 0.422)',
    'quadrature power-up a_ref=0.275 d=-0.05 x0=-0.4 b2=+0.25 e=-0.4':
        'dead (g_reg 1.560, g_frac 1.000, least state 0.422)',
    'quadrature kick a_ref=0.275 d=+0.05 x0=-0.4 b2=+0.25 e=-0.4':
        'dead (g_reg 1.560, g_frac 1.000, least state 0.578)',
    'quadrature power-up a_ref=0.275 d=+0.05 x0=-0.4 b2=+0.25 e=-0.4':
        'dead (g_reg 1.560, g_frac 1.000, least state 0.578)',
    'quadrature kick a_ref=0.225 d=-0.05 x0=+0.4 e=+0.4':
        'dead (g_reg 3.640, g_frac 1.000, least state 0.062)',
    'quadrature power-up a_ref=0.225 d=-0.05 x0=+0.4 e=+0.4':
        'dead (g_reg 3.640, g_frac 1.000, least state 0.062)',
    'quadrature kick a_ref=0.225 d=-0.05 x0=+0.4 b2=+0.25 e=+0.4':
        'dead (g_reg 3.640, g_frac 1.000, least state 0.062)',
    'quadrature power-up a_ref=0.225 d=-0.05 x0=+0.4 b2=+0.25 e=+0.4':
        'dead (g_reg 3.640, g_frac 1.000, least state 0.062)',
    'quadrature kick a_ref=0.225 d=+0.05 x0=+0.4 e=+0.4':
        'dead (g_reg 3.640, g_frac 1.000, least state 0.062)',
    'quadrature power-up a_ref=0.225 d=+0.05 x0=+0.4 e=+0.4':
        'dead (g_reg 3.640, g_frac 1.000, least state 0.062)',
    'quadrature kick a_ref=0.225 d=+0.05 x0=+0.4 b2=+0.25 e=+0.4':
        'dead (g_reg 3.640, g_frac 1.000, least state 0.062)',
    'quadrature power-up a_ref=0.225 d=+0.05 x0=+0.4 b2=+0.25 e=+0.4':
        'dead (g_reg 3.640, g_frac 1.000, least state 0.062)',
    'quadrature kick a_ref=0.225 d=-0.05 x0=+0.4 lag=0.4 e=+0.4':
        'dead (g_reg 3.640, g_frac 1.000, least state 0.062)',
    'quadrature power-up a_ref=0.225 d=-0.05 x0=+0.4 lag=0.4 e=+0.4':
        'dead (g_reg 3.640, g_frac 1.000, least state 0.062)',
    'quadrature kick a_ref=0.225 d=-0.05 x0=+0.4 b2=+0.25 lag=0.4 e=+0.4':
        'dead (g_reg 3.640, g_frac 1.000, least state 0.062)',
    'quadrature power-up a_ref=0.225 d=-0.05 x0=+0.4 b2=+0.25 lag=0.4 e=+0.4':
        'dead (g_reg 3.640, g_frac 1.000, least state 0.062)',
    'quadrature kick a_ref=0.225 d=+0.05 x0=+0.4 lag=0.4 e=+0.4':
        'dead (g_reg 3.640, g_frac 1.000, least state 0.062)',
    'quadrature power-up a_ref=0.225 d=+0.05 x0=+0.4 lag=0.4 e=+0.4':
        'dead (g_reg 3.640, g_frac 1.000, least state 0.062)',
    'quadrature kick a_ref=0.225 d=+0.05 x0=+0.4 b2=+0.25 lag=0.4 e=+0.4':
        'dead (g_reg 3.640, g_frac 1.000, least state 0.062)',
    'quadrature power-up a_ref=0.225 d=+0.05 x0=+0.4 b2=+0.25 lag=0.4 e=+0.4':
        'dead (g_reg 3.640, g_frac 1.000, least state 0.062)',
    'quadrature kick a_ref=0.275 d=-0.05 x0=+0.4 e=+0.4':
        'dead (g_reg 3.640, g_frac 1.000, least state 0.062)',
    'quadrature power-up a_ref=0.275 d=-0.05 x0=+0.4 e=+0.4':
        'dead (g_reg 3.640, g_frac 1.000, least state 0.062)',
    'quadrature kick a_ref=0.275 d=-0.05 x0=+0.4 b2=+0.25 e=+0.4':
        'dead (g_reg 3.640, g_frac 1.000, least state 0.062)',
    'quadrature power-up a_ref=0.275 d=-0.05 x0=+0.4 b2=+0.25 e=+0.4':
        'dead (g_reg 3.640, g_frac 1.000, least state 0.062)',
    'quadrature kick a_ref=0.275 d=+0.05 x0=+0.4 e=+0.4':
        'dead (g_reg 3.640, g_frac 1.000, least state 0.062)',
    'quadrature power-up a_ref=0.275 d=+0.05 x0=+0.4 e=+0.4':
        'dead (g_reg 3.640, g_frac 1.000, least state 0.062)',
    'quadrature kick a_ref=0.275 d=+0.05 x0=+0.4 b2=+0.25 e=+0.4':
        'dead (g_reg 3.640, g_frac 1.000, least state 0.062)',
    'quadrature power-up a_ref=0.275 d=+0.05 x0=+0.4 b2=+0.25 e=+0.4':
        'dead (g_reg 3.640, g_frac 1.000, least state 0.062)',
    'quadrature kick a_ref=0.275 d=-0.05 x0=+0.4 lag=0.4 e=+0.4':
        'dead (g_reg 3.640, g_frac 1.000, least state 0.062)',
    'quadrature power-up a_ref=0.275 d=-0.05 x0=+0.4 lag=0.4 e=+0.4':
        'dead (g_reg 3.640, g_frac 1.000, least state 0.062)',
    'quadrature kick a_ref=0.275 d=-0.05 x0=+0.4 b2=+0.25 lag=0.4 e=+0.4':
        'dead (g_reg 3.640, g_frac 1.000, least state 0.062)',
    'quadrature power-up a_ref=0.275 d=-0.05 x0=+0.4 b2=+0.25 lag=0.4 e=+0.4':
        'dead (g_reg 3.640, g_frac 1.000, least state 0.062)',
    'quadrature kick a_ref=0.275 d=+0.05 x0=+0.4 lag=0.4 e=+0.4':
        'dead (g_reg 3.640, g_frac 1.000, least state 0.062)',
    'quadrature power-up a_ref=0.275 d=+0.05 x0=+0.4 lag=0.4 e=+0.4':
        'dead (g_reg 3.640, g_frac 1.000, least state 0.062)',
    'quadrature kick a_ref=0.275 d=+0.05 x0=+0.4 b2=+0.25 lag=0.4 e=+0.4':
        'dead (g_reg 3.640, g_frac 1.000, least state 0.062)',
    'quadrature power-up a_ref=0.275 d=+0.05 x0=+0.4 b2=+0.25 lag=0.4 e=+0.4':
        'dead (g_reg 3.640, g_frac 1.000, least state 0.062)',
}
DRAW_MISSES = {
    'rectifier kick delta=+0.00066 d=-0.02851 x0=-0.02773 b2=+0.03328 e=-0.4502':
        'dead (g_reg 1.045, g_frac 0.731, least state 0.903)',
    'rectifier power-up delta=+0.00066 d=-0.02851 x0=-0.02773 b2=+0.03328 e=-0.4502':
        'dead (g_reg 1.045, g_frac 0.731, least state 0.903)',
}
RAIL_MISSES = {
    'rectifier c-low e=-0.4':
        'dead (g_reg 0.004, g_frac 0.002, least state 1.000)',
    'rectifier c-low':
        'dead (g_reg 0.006, g_frac 0.002, least state 1.000)',
    'rectifier c-low e=+0.4':
        'dead (g_reg 0.009, g_frac 0.002, least state 1.000)',
    'rectifier z-high e=-0.4':
        'dead (g_reg 1.082, g_frac 0.694, least state 0.845)',
    'rectifier z-high':
        '1 % settling at 55.9 periods (f/f0 1.057, settle 4.63 %, THD 1.86 / 0.56 %, g_reg 1.052, least state 0.633)',
    'quadrature c-low e=-0.4':
        'dead (g_reg 0.317, g_frac 0.203, least state 0.995)',
    'quadrature c-low':
        'dead (g_reg 0.517, g_frac 0.199, least state 0.995)',
    'quadrature c-low e=+0.4':
        'dead (g_reg 0.713, g_frac 0.196, least state 0.995)',
}

# MODEL RUNS
EXTREMES = amp_loop.grid(detector="rectifier") + amp_loop.grid(detector="quadrature")
RAILS = [Case(detector=detector, start=start, e=e)
         for detector in amp_loop.DETECTORS for start in ("c-low", "z-high") for e in (-0.4, 0.0, 0.4)]
DRAWS = amp_loop.draws(30, 1, detector="rectifier")
NOMINAL = [Case(start="kick"), Case(start="power-up")]
COMPARED = [Case(start="power-up"), Case(start="kick", lag=0.4, x0=0.4, e=0.4, d=0.05),
            Case(detector="quadrature", start="power-up", x0=-0.4, b2=0.25)]


@pytest.fixture(scope="module")
def results():
    figures = amp_loop.simulate(EXTREMES + RAILS + DRAWS + NOMINAL)
    return {result.case: result for result in figures}


def verdict(result):
    assert not result.misses, ", ".join(result.misses)


@pytest.mark.parametrize("case", cases_with_misses(EXTREMES, EXTREME_MISSES))
def test_extremes(results, case):
    verdict(results[case])


@pytest.mark.parametrize("case", cases_with_misses(RAILS, RAIL_MISSES))
def test_starts_from_either_rail(results, case):
    verdict(results[case])


@pytest.mark.parametrize("case", cases_with_misses(DRAWS, DRAW_MISSES))
def test_draws(results, case):
    verdict(results[case])


def test_listed_misses_name_real_cases():
    labels = {case.label() for case in EXTREMES + RAILS + DRAWS}
    assert set(EXTREME_MISSES) | set(RAIL_MISSES) | set(DRAW_MISSES) <= labels


def test_states_stay_on_their_clamps(results):
    floor = 1 + amp_loop.STATE_FLOOR
    for result in results.values():
        assert min(result.least_x_run, result.least_y_run) >= floor - 1e-12


def test_nominal_settles_at_the_reference(results):
    for start in ("kick", "power-up"):
        result = results[Case(start=start)]
        assert not result.misses
        assert result.amplitude == pytest.approx(1.0, abs=0.005)
        assert result.g_reg == pytest.approx(1.05, abs=0.01)


def test_fixed_step_against_solve_ivp():
    for detector in amp_loop.DETECTORS:
        cases = [case for case in COMPARED if case.detector == detector]
        fixed = amp_loop.simulate(cases)
        reference = amp_loop.judge_record(amp_loop.integrate_reference(cases), cases, amp_loop.PERIODS)
        for own, other in zip(fixed, reference):
            assert own.alive and other.alive
            assert own.omega == pytest.approx(other.omega, rel=1e-3)
            assert own.amplitude == pytest.approx(other.amplitude, rel=1e-3)
            assert own.thd_x == pytest.approx(other.thd_x, abs=1e-4)
            assert own.g_reg == pytest.approx(other.g_reg, rel=1e-3)


# REFERENCE CURRENT
def test_reference_without_limit_is_the_mean_rectified_output():
    assert amp_loop.reference(0.25, math.inf) == pytest.approx(amp_loop.rectified(0.25).mean(), rel=1e-12)


def test_limit_lowers_the_reference():
    assert amp_loop.reference(0.25, 2.0) < amp_loop.reference(0.25, 4.0) < amp_loop.reference(0.25, math.inf)


def test_steady_sine_at_the_reference_holds_c():
    case = Case()
    table = amp_loop.parameters([case])
    theta = 2 * math.pi * (np.arange(4096) + 0.5) / 4096
    state = np.zeros((7, theta.size))
    state[amp_loop.X] = case.a_ref * np.sin(theta)
    state[amp_loop.LAGGED] = state[amp_loop.X]
    rate = amp_loop.derivative(state, table)[0]
    assert abs(rate[amp_loop.C].mean()) < 1e-9
    assert rate[amp_loop.C].std() > 1e-3


@pytest.mark.parametrize("limit", [1.0, 0.5])
def test_reference_needs_a_limit_above_one(limit):
    with pytest.raises(ValueError):
        amp_loop.reference(0.25, limit)


# ARGUMENTS
@pytest.mark.parametrize("options", [
    {"g_max": "2.6"}, {"w_a": None}, {"kp": True}, {"w_s": math.nan}, {"a_ref": math.inf},
    {"w_s": -1 / 32}, {"w_a": -0.001}, {"kp": -0.1},
    {"lag": -0.01}, {"lag": 1.51}, {"lag": 2.0},
    {"g_max": 0.0}, {"e": -1.0}, {"a_ref": 0.0}, {"a_ref": 1.0}, {"limit": 1.0},
    {"detector": "nokit"}, {"start": "warm"},
])
def test_bad_arguments_raise(options):
    with pytest.raises(ValueError):
        Case(**options)


def test_lag_limits_are_accepted():
    assert Case(lag=0.0).lag == 0.0
    assert Case(lag=1.5).lag == 1.5


@pytest.mark.parametrize("periods, steps", [(25, 256), (60, 32), (60.0, 256), (True, 256)])
def test_bad_run_length_raises(periods, steps):
    with pytest.raises(ValueError):
        amp_loop.integrate([Case()], periods, steps)


def test_batch_of_two_detectors_raises():
    with pytest.raises(ValueError):
        amp_loop.parameters([Case(), Case(detector="quadrature")])


@pytest.mark.parametrize("count", [0, -3, 2.5, True])
def test_bad_draw_count_raises(count):
    with pytest.raises(ValueError):
        amp_loop.draws(count, 1)


def test_draws_repeat_with_the_seed():
    assert amp_loop.draws(3, 7) == amp_loop.draws(3, 7)
    assert amp_loop.draws(3, 7) != amp_loop.draws(3, 8)


@pytest.mark.parametrize("argv", [["--case", "w_a=fast"], ["--case", "nokit=1"], ["--case", "w_a"],
                                  ["--draws", "ten"], []])
def test_garbled_command_line_stops(argv):
    with pytest.raises(SystemExit) as stop:
        amp_loop.main(argv)
    assert stop.value.code == 2


@pytest.mark.parametrize("argv", [["--case", "lag=2"], ["--case", "w_s=-1"], ["--draws", "0"]])
def test_bad_values_on_the_command_line_fail(argv, capsys):
    assert amp_loop.main(argv) == 2
    assert "error" in capsys.readouterr().err


# JUDGING LIMITS
@pytest.mark.parametrize("spread, fails", [(0.049, False), (0.051, True)])
def test_settle_limit(spread, fails):
    result = judged(settle_ring(spread))
    assert result.alive
    assert result.settle_spread == pytest.approx(spread, rel=1e-3)
    assert any(miss.startswith("settle ") for miss in result.misses) == fails


@pytest.mark.parametrize("share, fails", [(0.049, False), (0.051, True)])
def test_thd_limit_on_x(share, fails):
    result = judged([0.5] * 60, third_x=share)
    assert result.thd_x == pytest.approx(share, rel=1e-3)
    assert bool(result.misses) == fails


@pytest.mark.parametrize("share, fails", [(0.049, False), (0.051, True)])
def test_thd_limit_on_y(share, fails):
    result = judged([0.5] * 60, third_y=share)
    assert result.thd_y == pytest.approx(share, rel=1e-3)
    assert bool(result.misses) == fails


@pytest.mark.parametrize("last, alive", [(0.94, False), (0.96, True)])
def test_ring_hold(last, alive):
    result = judged([1.0] * 50 + list(np.linspace(1.0, last, 10)))
    assert result.alive == alive
    assert ("dead" in result.misses) != alive


@pytest.mark.parametrize("swing, alive", [(0.049, False), (0.051, True)])
def test_swing_floor(swing, alive):
    assert judged([swing] * 60, [swing] * 60).alive == alive


@pytest.mark.parametrize("shift, fails", [(-0.1, False), (0.1, True)])
def test_settling_by_cycle_44(shift, fails):
    result = judged([0.45] * 43 + [0.5] * 17, shift=shift)
    assert result.settle_cycle == pytest.approx(44 + shift, abs=1e-3)
    assert bool(result.misses) == fails


def test_dead_figures():
    result = judged([0.01] * 60, [0.01] * 60)
    assert result.misses == ("dead",)
    assert (result.settle_spread, result.thd_x, result.thd_y, result.omega) == (1.0, 1.0, 1.0, 0.0)
    assert math.isinf(result.settle_cycle)


def test_frequency_of_a_ring():
    result = judged([0.5] * 60)
    assert result.omega == pytest.approx(1.0, rel=1e-9)
    assert result.amplitude == pytest.approx(1.0, rel=1e-4)


@pytest.mark.parametrize("change", ["nan", "length", "time"])
def test_garbled_record_raises(change):
    time, x, y, u, gain, fraction = record([0.5] * 60)
    if change == "nan":
        x = x.copy()
        x[100] = math.nan
    elif change == "length":
        y = y[:-1]
    else:
        time = time.copy()
        time[10] = time[9]
    with pytest.raises(ValueError):
        amp_loop.judge(time, x, y, u, gain, fraction, 0.25)


# WORST OF TWO
def test_settle_spread_is_the_worse_of_x_and_y():
    low, high = settle_ring(0.02), settle_ring(0.03)
    assert judged(low, high).settle_spread == pytest.approx(0.03, rel=1e-3)
    assert judged(high, low).settle_spread == pytest.approx(0.03, rel=1e-3)


def test_settling_time_is_the_later_of_x_and_y():
    early, late = [0.45] * 20 + [0.5] * 40, [0.45] * 30 + [0.5] * 30
    assert judged(early, late).settle_cycle == pytest.approx(31, abs=1e-3)
    assert judged(late, early).settle_cycle == pytest.approx(31, abs=1e-3)


def test_least_states_follow_their_own_state():
    time, x, y, u, gain, fraction = record([0.5] * 60)
    deeper = amp_loop.judge(time, x - 0.3, y, u, gain, fraction, 0.25)
    assert deeper.least_x_run == pytest.approx(deeper.least_y_run - 0.3, abs=1e-3)
    deeper = amp_loop.judge(time, x, y - 0.3, u, gain, fraction, 0.25)
    assert deeper.least_y_run == pytest.approx(deeper.least_x_run - 0.3, abs=1e-3)


def figures(start, thd_x, thd_y, settle, least_x, least_y, g_reg, amplitude, misses=()):
    return amp_loop.Figures(Case(start=start), True, 1.0, 0.0, thd_x, thd_y, settle, g_reg, 0.4, amplitude,
                            least_x, least_y, least_x, least_y, misses)


def test_summary_picks_the_same_worst_in_both_orders():
    first = figures("power-up", 0.02, 0.006, 30.0, 0.2, 0.5, 1.05, 0.98)
    second = figures("power-up", 0.01, 0.008, 25.0, 0.6, 0.1, 1.40, 1.03, ("THD x 6 %",))
    for results in ([first, second], [second, first]):
        summary = amp_loop.summary(results, group=1)
        assert summary["worst THD x"] == 0.02
        assert summary["worst THD y"] == 0.008
        assert summary["slowest power-up settle"] == 30.0
        assert summary["least state, run"] == 0.1
        assert summary["g_reg"] == (1.05, 1.40)
        assert summary["amplitude / a_ref"] == (0.98, 1.03)
        assert summary["fails"] == 1


def test_summary_counts_a_sample_once():
    passing = figures("kick", 0.01, 0.01, 20.0, 0.5, 0.5, 1.05, 1.0)
    failing = passing._replace(misses=("dead",), case=Case(start="power-up"))
    for pair in ([passing, failing], [failing, passing]):
        assert amp_loop.summary(pair + [passing, passing])["samples failing"] == 1


def test_kick_is_not_a_power_up_settle():
    kick = figures("kick", 0.01, 0.01, 50.0, 0.5, 0.5, 1.05, 1.0)
    power = figures("power-up", 0.01, 0.01, 20.0, 0.5, 0.5, 1.05, 1.0)
    assert amp_loop.summary([kick, power])["slowest power-up settle"] == 20.0


def test_unsettled_runs_give_no_thd_figure():
    steady = figures("kick", 0.02, 0.006, 30.0, 0.5, 0.5, 1.05, 1.0)
    moving = figures("kick", 0.30, 0.20, 30.0, 0.5, 0.5, 1.60, 1.4)._replace(settle_spread=0.06)
    for results in ([steady, moving], [moving, steady]):
        summary = amp_loop.summary(results, group=1)
        assert (summary["worst THD x"], summary["worst THD y"]) == (0.02, 0.006)
        assert summary["g_reg"] == (1.05, 1.05)


def test_clamped_runs_are_counted_in_either_state():
    floor = 1 + amp_loop.STATE_FLOOR
    on_x = figures("power-up", 0.01, 0.01, 20.0, floor, 0.5, 1.05, 1.0)
    on_y = figures("power-up", 0.01, 0.01, 20.0, 0.5, floor, 1.05, 1.0)
    free = figures("kick", 0.01, 0.01, 20.0, 0.3, 0.4, 1.05, 1.0)
    assert amp_loop.summary([on_x, free, on_y], group=1)["clamped runs"] == 2
    assert amp_loop.summary([on_y, on_x, free], group=1)["clamped runs"] == 2
