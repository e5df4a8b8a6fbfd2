import argparse
import collections
import dataclasses
import itertools
import math
import sys

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq
from scipy.special import expit

from analysis import spice
from benches import wave

# SOLVER
# The clamps, the rectifier and the limits make the right-hand side
# non-smooth, so RK4 runs at a fixed step of 1/256 of the nominal period,
# which test_amp_loop holds against solve_ivp.
STEPS = 256                       # per nominal period of 2 pi
PERIODS = 60                      # the osc bench's length
BATCH = 256                       # cases per vectorised run

# JUDGING
# The osc bench's rules (benches/wave.py) on the relative state currents.
WINDOW = 16                       # periods for THD, g_reg, amplitude and headroom
CYCLES = 10                       # cycles judged for swing and settling
SWING_FLOOR = 0.05                # peak to peak of x or y
HOLD = 0.95                       # last judged swing over the first
BAND = 0.01                       # crossing hysteresis
GRID = 256                        # FFT points per period
HARMONICS = 10
SETTLE_BAND = 0.01                # of the final swing
SETTLE_LIMIT = 0.05
THD_LIMIT = 0.05

# LOOP
DETECTORS = ("rectifier", "quadrature")
STARTS = ("kick", "power-up", "c-low", "z-high")
KICK = 1e-3
C_LOW = -6.0
Z_HIGH = 3.0
STATE_FLOOR = 1 / 16 - 1          # 1 + x and 1 + y are clamped at I_O/16
LAG_LIMIT = 1.5
LOWPASS = 1 / 16                  # quadrature detector's dc-removing low-passes
ERROR_FLOOR = -0.5                # quadrature detector's discharge limit
DESIGN_KP = {"rectifier": 0.0, "quadrature": 0.2}
NUMBERS = ("g_max", "g_n", "w_s", "w_a", "kp", "limit", "c_clamp", "a_ref",
           "delta", "d", "x0", "b1", "b2", "lag", "e")

X, Y, Z, C, LAGGED, LOW_X, LOW_Y = range(7)


@dataclasses.dataclass(frozen=True)
class Case:
    detector: str = "rectifier"
    start: str = "kick"
    g_max: float = 2.6
    g_n: float = 1.1              # G at which w_s and w_a are given
    w_s: float = 1 / 32
    w_a: float = 0.032
    kp: float = None              # None takes the detector's design value
    limit: float = 2.0            # series limit of the rectifier's charge, in units of R
    c_clamp: float = 1.0
    a_ref: float = 0.25           # peak of u at which the loop settles
    delta: float = 0.0            # rectifier reference error, of the copy pair's half tail
    d: float = 0.0                # servo offset
    x0: float = 0.0
    b1: float = 0.0
    b2: float = 0.0
    lag: float = 0.0              # rad before the y integrator
    e: float = 0.0                # spread of G_max

    def __post_init__(self):
        if self.detector not in DETECTORS:
            raise ValueError(f"unknown detector {self.detector!r}")
        if self.start not in STARTS:
            raise ValueError(f"unknown start {self.start!r}")
        if self.kp is None:
            object.__setattr__(self, "kp", DESIGN_KP[self.detector])
        for name in NUMBERS:
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
                raise ValueError(f"{name} = {value!r} is not a number")
            if not math.isfinite(value) and not (name == "limit" and value == math.inf):
                raise ValueError(f"{name} = {value!r} is not finite")
            object.__setattr__(self, name, float(value))
        for name in ("w_s", "w_a", "kp"):
            if getattr(self, name) < 0:
                raise ValueError(f"{name} = {getattr(self, name)} is negative")
        for name in ("g_max", "g_n"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} = {getattr(self, name)} is not positive")
        if self.e <= -1:
            raise ValueError(f"e = {self.e} leaves no tail")
        if not 0 < self.a_ref < 1:
            raise ValueError(f"a_ref = {self.a_ref} is outside the F cell's input range 0 to 1")
        if self.limit <= 1:
            raise ValueError(f"limit = {self.limit} cannot reach the reference")
        if not 0 <= self.lag <= LAG_LIMIT:
            raise ValueError(f"lag = {self.lag} rad is outside 0 to {LAG_LIMIT}")

    def label(self):
        parts = [self.detector, self.start]
        nominal = Case(detector=self.detector)
        for name in NUMBERS:
            value = getattr(self, name)
            if value != getattr(nominal, name):
                parts.append(f"{name}={value:+.4g}" if name in ("e", "x0", "delta", "d", "b1", "b2")
                             else f"{name}={value:.4g}")
        return " ".join(parts)


Figures = collections.namedtuple("Figures", [
    "case", "alive", "omega", "settle_spread", "thd_x", "thd_y", "settle_cycle", "g_reg", "g_frac",
    "amplitude", "least_x_run", "least_y_run", "least_x_window", "least_y_window", "misses"])


# REFERENCE
def rectified(a_ref, points=4096):
    theta = 2 * math.pi * (np.arange(points) + 0.5) / points
    return np.abs(shape(a_ref * np.sin(theta)))


def reference(a_ref, limit=2.0, points=4096):
    """R that the mean of D_l over one period of u = a_ref sin(theta) equals.
    L = limit R, so R is the root of mean(limit D / (D + limit R)) = 1."""
    detected = rectified(a_ref, points)
    if limit == math.inf:
        return float(detected.mean())
    if not limit > 1:
        raise ValueError(f"limit = {limit} cannot reach the reference")
    balance = lambda current: np.mean(limit * detected / (detected + limit * current)) - 1
    return brentq(balance, 1e-9, float(detected.max()), xtol=1e-14)


# LOOP MODEL
def shape(u):
    return 2 * u / (1 + u * u)


def parameters(cases):
    table = {name: np.array([getattr(case, name) for case in cases]) for name in NUMBERS}
    detectors = {case.detector for case in cases}
    if len(detectors) != 1:
        raise ValueError("a batch holds one detector")
    table["detector"] = detectors.pop()
    table["reference"] = np.array([reference(case.a_ref, case.limit) for case in cases])
    table["pole"] = np.array([1 / math.tan(case.lag) if case.lag > 0 else 0.0 for case in cases])
    table["lagged"] = table["lag"] > 0
    table["top"] = table["c_clamp"] if table["detector"] == "rectifier" else np.zeros(len(cases))
    return table


def initial(cases):
    state = np.zeros((7, len(cases)))
    for k, case in enumerate(cases):
        if case.start == "kick":
            state[[X, LAGGED], k] = KICK
            continue
        state[[X, Y, Z, LAGGED, LOW_X, LOW_Y], k] = -1.0
        state[C, k] = case.c_clamp if case.detector == "rectifier" else 0.0
        if case.start == "c-low":
            state[C, k] = C_LOW
        if case.start == "z-high":
            state[Z, k] = Z_HIGH
    return state


def project(state, table):
    state = state.copy()
    np.maximum(state[X], STATE_FLOOR, out=state[X])
    np.maximum(state[Y], STATE_FLOOR, out=state[Y])
    np.maximum(state[Z], -1.0, out=state[Z])
    np.minimum(state[C], table["top"], out=state[C])
    return state


def derivative(state, table):
    """Right-hand side on the projected state, with every rate that drives a
    state into its clamp set to zero. Also returns u, G and g_frac."""
    state = project(state, table)
    x, y, z, c = state[X], state[Y], state[Z], state[C]

    # F cell
    # With z at zero current the cell is fully steered, so u takes its limit.
    u = np.clip((x - z - table["x0"]) / np.maximum(1 + z, 1e-12), -1.0, 1.0)
    output = shape(u)
    upper = np.maximum(output - table["delta"], 0.0)
    lower = np.maximum(-output - table["delta"], 0.0)

    # detector and tail
    rate = np.zeros_like(state)
    if table["detector"] == "rectifier":
        detected = upper + lower
        limited = detected / (1 + detected / (table["limit"] * table["reference"]))
        error = (table["reference"] - limited) / table["reference"]
        fraction = expit(c + table["kp"] * error)
        gain = table["g_max"] * (1 + table["e"]) * fraction
        rate[C] = table["w_a"] * gain / table["g_n"] * error
    else:
        in_phase = x - state[LOW_X]
        quadrature = y - state[LOW_Y]
        square = table["a_ref"] ** 2
        error = np.maximum((square - in_phase ** 2 - quadrature ** 2) / (2 * square), ERROR_FLOOR)
        fraction = np.exp(np.minimum(c + table["kp"] * error, 0.0))
        gain = table["g_max"] * (1 + table["e"]) * fraction
        rate[C] = table["w_a"] * error
        rate[LOW_X] = LOWPASS * (x - state[LOW_X])
        rate[LOW_Y] = LOWPASS * (y - state[LOW_Y])

    # integrators and servo
    forward = np.where(table["lagged"], state[LAGGED], x)
    rate[X] = gain * output - 2 * x - y + table["b1"]
    rate[Y] = forward - table["b2"]
    rate[Z] = table["w_s"] * gain / table["g_n"] * (upper - lower - table["d"])
    rate[LAGGED] = table["pole"] * (x - state[LAGGED])

    # clamps
    for row, held in ((X, x <= STATE_FLOOR), (Y, y <= STATE_FLOOR), (Z, z <= -1.0)):
        rate[row] = np.where(held & (rate[row] < 0), 0.0, rate[row])
    rate[C] = np.where((c >= table["top"]) & (rate[C] > 0), 0.0, rate[C])
    return rate, u, gain, fraction


Record = collections.namedtuple("Record", "time x y u gain fraction")


def integrate(cases, periods=PERIODS, steps=STEPS):
    """Fixed-step RK4 of every case at once. Each record row is one sample,
    each column one case."""
    check_length(periods, steps)
    table = parameters(cases)
    state = project(initial(cases), table)
    step = 2 * math.pi / steps
    count = periods * steps
    record = {name: np.empty((count + 1, len(cases))) for name in Record._fields[1:]}

    def keep(index, state, u, gain, fraction):
        record["x"][index] = state[X]
        record["y"][index] = state[Y]
        record["u"][index] = u
        record["gain"][index] = gain
        record["fraction"][index] = fraction

    for index in range(count):
        first, *values = derivative(state, table)
        keep(index, state, *values)
        second = derivative(state + 0.5 * step * first, table)[0]
        third = derivative(state + 0.5 * step * second, table)[0]
        fourth = derivative(state + step * third, table)[0]
        state = project(state + step / 6 * (first + 2 * second + 2 * third + fourth), table)
    keep(count, state, *derivative(state, table)[1:])
    return Record(step * np.arange(count + 1), **record)


def integrate_reference(cases, periods=PERIODS, steps=STEPS, rtol=1e-8, atol=1e-10):
    """The same equations through solve_ivp, sampled on the RK4 grid. RK45
    is used because LSODA stalls on the clamps of a power-up run."""
    check_length(periods, steps)
    table = parameters(cases)
    size = len(cases)
    state = project(initial(cases), table).ravel()
    time = 2 * math.pi / steps * np.arange(periods * steps + 1)
    solution = solve_ivp(lambda _, value: derivative(value.reshape(7, size), table)[0].ravel(),
                         (0, time[-1]), state, method="RK45", t_eval=time, rtol=rtol, atol=atol,
                         max_step=2 * math.pi / 64)
    if not solution.success:
        raise RuntimeError(f"solve_ivp failed: {solution.message}")
    states = project(solution.y.reshape(7, size, time.size).transpose(0, 2, 1), table)
    _, u, gain, fraction = derivative(states, table)
    return Record(time, states[X], states[Y], u, gain, fraction)


def check_length(periods, steps):
    for name, value in (("periods", periods), ("steps", steps)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise ValueError(f"{name} = {value!r} is not a whole number")
    if periods < WINDOW + CYCLES:
        raise ValueError(f"{periods} periods cannot hold the judged window")
    if steps < 64:
        raise ValueError(f"{steps} steps a period is too coarse for RK4 here")


# MEASUREMENT
def window_mean(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def cycles(time, signal):
    """Rising crossings about the mean over the last half of the record, and
    the peak to peak of every whole cycle between them."""
    centred = signal - window_mean(time, signal, 0.5 * (time[0] + time[-1]), time[-1])
    crossings, index = wave.rising_crossings(time, centred, BAND)
    swings = []
    for first, last in zip(index[:-1] + 1, index[1:] + 1):
        segment = centred[first:last]
        high = wave.vertex(time, centred, first + int(np.argmax(segment)))
        low = wave.vertex(time, centred, first + int(np.argmin(segment)))
        swings.append(high - low)
    return crossings, np.array(swings)


def oscillating(swings, window=CYCLES):
    if swings.size < window:
        return False
    last = swings[-window:]
    return bool(last.min() >= SWING_FLOOR and last[-1] >= HOLD * last[0])


def settle_spread(swings, window=CYCLES):
    last = swings[-window:]
    return float((last.max() - last.min()) / last.mean())


def coherent_thd(time, signal, crossings, periods=WINDOW, grid=GRID, harmonics=HARMONICS):
    """THD over the last `periods` whole periods between rising crossings,
    resampled linearly to `grid` points a period, without a window."""
    if crossings.size < periods + 1:
        raise ValueError(f"{max(crossings.size - 1, 0)} whole periods, {periods} needed")
    start, stop = crossings[-periods - 1], crossings[-1]
    points = start + (stop - start) * np.arange(periods * grid) / (periods * grid)
    magnitude = np.abs(np.fft.rfft(np.interp(points, time, signal)))
    fundamental = magnitude[periods]
    if not fundamental > 0:
        raise ValueError("no fundamental in the FFT window")
    distortion = magnitude[periods * np.arange(2, harmonics + 1)]
    return math.sqrt(np.sum(distortion ** 2)) / fundamental, start, stop


def settling_time(crossings, swings, band=SETTLE_BAND):
    """Start of the first cycle after which every swing stays within `band`
    of the final one."""
    if swings.size == 0 or not swings[-1] > 0:
        return math.inf
    outside = np.nonzero(np.abs(swings / swings[-1] - 1) > band)[0]
    return float(crossings[outside[-1] + 1 if outside.size else 0])


# JUDGING
def judge(time, x, y, u, gain, fraction, a_ref, periods=None):
    """Figures of one record at the osc bench's criteria. x and y are relative
    state currents and time is in radians, so a nominal period is 2 pi."""
    time = np.asarray(time, dtype=float)
    signals = [np.asarray(value, dtype=float) for value in (x, y, u, gain, fraction)]
    if time.ndim != 1 or any(signal.shape != time.shape for signal in signals):
        raise ValueError("record columns differ in length")
    if time.size < 4 or np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    if not all(np.all(np.isfinite(signal)) for signal in [time] + signals):
        raise ValueError("record holds a non-finite sample")
    x, y, u, gain, fraction = signals
    periods = time[-1] / (2 * math.pi) if periods is None else periods

    outputs = [cycles(time, signal) for signal in (x, y)]
    alive = all(oscillating(swings) and crossings.size > WINDOW for crossings, swings in outputs)
    if alive:
        (thd_x, start, stop), (thd_y, _, _) = [coherent_thd(time, signal, crossings)
                                               for signal, (crossings, _) in zip((x, y), outputs)]
        crossings = outputs[0][0]
        omega = 2 * math.pi * CYCLES / (crossings[-1] - crossings[-CYCLES - 1])
        settle = max(settle_spread(swings) for _, swings in outputs)
        settle_cycle = max(settling_time(crossings, swings) for crossings, swings in outputs) / (2 * math.pi)
    else:
        thd_x = thd_y = settle = 1.0
        omega, settle_cycle = 0.0, math.inf
        stop = time[-1]
        start = stop - 2 * math.pi * WINDOW
    window = (time >= start) & (time <= stop)
    run = time >= 2 * math.pi

    misses = []
    if not alive:
        misses.append("dead")
    else:
        if settle > SETTLE_LIMIT:
            misses.append(f"settle {100 * settle:.2f} %")
        for name, value in (("x", thd_x), ("y", thd_y)):
            if value > THD_LIMIT:
                misses.append(f"THD {name} {100 * value:.2f} %")
        if settle_cycle > periods - WINDOW:
            misses.append(f"1 % settling at {settle_cycle:.1f} periods")

    return Figures(None, alive, omega, settle, thd_x, thd_y, settle_cycle,
                   float(gain[window].mean()), float(fraction[window].mean()),
                   float(np.ptp(u[window]) / 2 / a_ref),
                   1 + float(x[run].min()), 1 + float(y[run].min()),
                   1 + float(x[window].min()), 1 + float(y[window].min()), tuple(misses))


def judge_record(record, cases, periods):
    return [judge(record.time, record.x[:, k], record.y[:, k], record.u[:, k], record.gain[:, k],
                  record.fraction[:, k], case.a_ref, periods)._replace(case=case)
            for k, case in enumerate(cases)]


def simulate(cases, periods=PERIODS, steps=STEPS, batch=BATCH):
    """Judged figures of every case, in the order given."""
    cases = list(cases)
    if not cases:
        raise ValueError("no cases")
    results = {}
    for detector in DETECTORS:
        chosen = [k for k, case in enumerate(cases) if case.detector == detector]
        for begin in range(0, len(chosen), batch):
            part = [cases[k] for k in chosen[begin:begin + batch]]
            figures = judge_record(integrate(part, periods, steps), part, periods)
            results.update(zip(chosen[begin:begin + batch], figures))
    return [results[k] for k in range(len(cases))]


def single(periods=PERIODS, steps=STEPS, **options):
    return simulate([Case(**options)], periods, steps)[0]


# GRIDS
EXTREMES = {"e": (-0.4, 0.4), "x0": (-0.4, 0.4), "a_ref": (0.9, 1.1), "lag": (0.0, 0.4),
            "d": (-0.05, 0.05), "b2": (0.0, 0.25)}
FULL = {"e": (-0.4, -0.2, 0.0, 0.2, 0.4), "x0": (-0.4, 0.0, 0.4), "a_ref": (0.9, 1.0, 1.1),
        "lag": (0.0, 0.2, 0.4), "d": (-0.05, 0.0, 0.05), "b2": (0.0, 0.25)}
GRID_STARTS = ("kick", "power-up")
SIGMAS = {"e": 0.2, "x0": 0.2, "delta": 0.02, "d": 0.02, "b2": 0.1}


def grid(axes=EXTREMES, starts=GRID_STARTS, **base):
    """Every combination of the axes from every start. a_ref is given as a
    factor on the base case's a_ref."""
    nominal = Case(**base)
    names = list(axes)
    cases = []
    for values in itertools.product(*(axes[name] for name in names)):
        changes = dict(zip(names, values))
        if "a_ref" in changes:
            changes["a_ref"] = nominal.a_ref * changes["a_ref"]
        for start in starts:
            cases.append(dataclasses.replace(nominal, start=start, **changes))
    return cases


def draws(count, seed, starts=GRID_STARTS, **base):
    """Fixed-seed samples of the mismatch terms, each run from every start."""
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise ValueError(f"count = {count!r} is not a positive whole number")
    nominal = Case(**base)
    values = np.random.default_rng(seed).standard_normal((count, len(SIGMAS)))
    cases = []
    for row in values:
        changes = {name: getattr(nominal, name) + sigma * value
                   for (name, sigma), value in zip(SIGMAS.items(), row)}
        cases.extend(dataclasses.replace(nominal, start=start, **changes) for start in starts)
    return cases


# SUMMARY
def least(values):
    values = [value for value in values if math.isfinite(value)]
    return min(values) if values else math.nan


def greatest(values):
    values = [value for value in values if math.isfinite(value)]
    return max(values) if values else math.nan


def summary(results, group=2):
    """Worst figures over a set of results. Each `group` results in a row
    are one sample (its starts). Steady runs are alive and within the settle
    limit, and only they give THD, g_reg, g_frac, amplitude and headroom."""
    alive = [result for result in results if result.alive]
    steady = [result for result in alive if result.settle_spread <= SETTLE_LIMIT]
    powered = [result for result in results if result.case.start != "kick"]
    samples = [results[k:k + group] for k in range(0, len(results), group)]
    floor = 1 + STATE_FLOOR + 1e-6
    return {
        "cases": len(results),
        "samples": len(samples),
        "fails": sum(bool(result.misses) for result in results),
        "samples failing": sum(any(result.misses for result in sample) for sample in samples),
        "dead": sum(not result.alive for result in results),
        "slowest power-up settle": greatest(result.settle_cycle for result in powered if result.alive),
        "power-up fails": sum(bool(result.misses) for result in powered),
        "worst THD x": greatest(result.thd_x for result in steady),
        "worst THD y": greatest(result.thd_y for result in steady),
        "least state, run": least(min(result.least_x_run, result.least_y_run) for result in results),
        "least state, run, b2 = 0": least(min(result.least_x_run, result.least_y_run)
                                          for result in results if result.case.b2 == 0),
        "clamped runs": sum(min(result.least_x_run, result.least_y_run) <= floor for result in results),
        "least state, window": least(min(result.least_x_window, result.least_y_window) for result in steady),
        "g_reg": (least(result.g_reg for result in steady), greatest(result.g_reg for result in steady)),
        "g_frac, greatest": greatest(result.g_frac for result in steady),
        "amplitude / a_ref": (least(result.amplitude for result in steady),
                              greatest(result.amplitude for result in steady)),
    }


def number(value, digits=3):
    return "n/a" if not math.isfinite(value) else f"{value:.{digits}f}"


def row(result):
    return [result.case.label(), "yes" if result.alive else "no", number(result.omega),
            number(100 * result.settle_spread, 2), number(result.settle_cycle, 1),
            number(100 * result.thd_x, 2), number(100 * result.thd_y, 2), number(result.g_reg),
            number(result.g_frac), f"{100 * (result.amplitude - 1):+.1f}",
            number(min(result.least_x_run, result.least_y_run)),
            number(min(result.least_x_window, result.least_y_window)),
            ", ".join(result.misses) or "pass"]


HEADINGS = ["case", "alive", "f / f0", "settle (%)", "settled (periods)", "THD x (%)", "THD y (%)",
            "g_reg", "g_frac", "A / A_ref - 1 (%)", "least state", "least in window", "verdict"]


def summary_rows(results_by_name, group=2):
    names = list(results_by_name)
    figures = {name: summary(results, group) for name, results in results_by_name.items()}

    def pair(values, scale=1.0, digits=3, signed=False):
        low, high = (scale * value for value in values)
        if not (math.isfinite(low) and math.isfinite(high)):
            return "n/a"
        form = "+.1f" if signed else f".{digits}f"
        return f"{low:{form}} to {high:{form}}"

    lines = [
        ("fails", lambda s: f"{s['fails']} of {s['cases']}"),
        ("samples failing", lambda s: f"{s['samples failing']} of {s['samples']}"),
        ("dead", lambda s: str(s["dead"])),
        ("slowest power-up settle (periods)", lambda s: number(s["slowest power-up settle"], 1)),
        ("power-up runs failing", lambda s: str(s["power-up fails"])),
        ("worst THD x (%), steady runs", lambda s: number(100 * s["worst THD x"], 2)),
        ("worst THD y (%), steady runs", lambda s: number(100 * s["worst THD y"], 2)),
        ("least 1 + x or 1 + y after the first period", lambda s: number(s["least state, run"])),
        ("same, b2 = 0", lambda s: number(s["least state, run, b2 = 0"])),
        ("runs that reach a state clamp after the first period", lambda s: str(s["clamped runs"])),
        ("least 1 + x or 1 + y in the window, steady runs", lambda s: number(s["least state, window"])),
        ("g_reg, steady runs", lambda s: pair(s["g_reg"])),
        ("greatest g_frac, steady runs", lambda s: number(s["g_frac, greatest"])),
        ("A / A_ref - 1 (%), steady runs", lambda s: pair((v - 1 for v in s["amplitude / a_ref"]), 100, signed=True)),
    ]
    return ["figure"] + names, [[label] + [form(figures[name]) for name in names] for label, form in lines]


# COMMAND LINE
def assignment(text):
    name, equals, value = text.partition("=")
    if not equals:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=VALUE")
    if name in ("detector", "start"):
        return name, value
    if name not in NUMBERS:
        raise argparse.ArgumentTypeError(f"unknown parameter {name!r}")
    try:
        return name, float(value)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{name} = {value!r} is not a number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.amp_loop")
    task = parser.add_mutually_exclusive_group(required=True)
    task.add_argument("--case", nargs="*", type=assignment, metavar="NAME=VALUE",
                      help="one case, for example --case start=power-up w_a=0.016")
    task.add_argument("--extremes", action="store_true", help="the corners of the grid")
    task.add_argument("--full", action="store_true", help="the whole grid")
    task.add_argument("--draws", type=int, metavar="N", help="N random samples")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--set", nargs="*", type=assignment, default=[], metavar="NAME=VALUE",
                        help="changes to the base case of a grid or draw")
    parser.add_argument("--detector", choices=DETECTORS + ("both",), default="rectifier")
    parser.add_argument("--periods", type=int, default=PERIODS)
    parser.add_argument("--steps", type=int, default=STEPS)
    parser.add_argument("--summary", action="store_true", help="print only the summary")
    arguments = parser.parse_args(argv)

    try:
        if arguments.case is not None:
            result = single(arguments.periods, arguments.steps, **dict(arguments.case))
            print(spice.rst_table(HEADINGS, [row(result)]))
            return 0 if not result.misses else 1

        base = dict(arguments.set)
        detectors = DETECTORS if arguments.detector == "both" else (arguments.detector,)
        results = {}
        for detector in detectors:
            options = {"detector": detector, **base}
            if arguments.draws is not None:
                cases = draws(arguments.draws, arguments.seed, **options)
            else:
                cases = grid(FULL if arguments.full else EXTREMES, **options)
            results[detector] = simulate(cases, arguments.periods, arguments.steps)
    except (ValueError, argparse.ArgumentTypeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    if not arguments.summary:
        for detector, figures in results.items():
            print(spice.rst_table(HEADINGS, [row(result) for result in figures]))
            print()
    headings, rows = summary_rows(results)
    print(spice.rst_table(headings, rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
