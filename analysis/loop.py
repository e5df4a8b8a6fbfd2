import argparse
import collections
import dataclasses
import functools
import math
import sys

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from analysis import eq6, spice
from analysis.eq6 import NoOscillation, NotSettled

# SOLVER
# Same solver, chunking and settling rules as eq6, so the two sets of tables
# can be read side by side.
START = eq6.START
LAG_TOLERANCE = 1e-4              # rad, lag iteration against the run's own f
LAG_LIMIT = 1.5                   # rad, tan() runs away near pi/2
FORMS = ("plain", "circuit")


@dataclasses.dataclass(frozen=True)
class Loop:
    gain: float
    w_l: float
    x0: float = 0.0               # offset at the F input
    b1: float = 0.0               # input offset, x integrator
    b2: float = 0.0               # input offset, y integrator
    damping: float = 1.0          # gain of the 2x copy
    first: float = 1.0            # rate of the x integrator
    second: float = 1.0           # rate of the y integrator
    form: str = "plain"
    f_lag: float = 0.0            # rad at the oscillation frequency
    loop_lag: float = 0.0

    def __post_init__(self):
        for name in ("gain", "w_l", "x0", "b1", "b2", "damping", "first", "second", "f_lag", "loop_lag"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
                raise ValueError(f"{name} = {value!r} is not a number")
            if not math.isfinite(value):
                raise ValueError(f"{name} = {value!r} is not finite")
            object.__setattr__(self, name, float(value))
        for name in ("gain", "damping", "first", "second"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} = {getattr(self, name)} is not positive")
        if self.w_l < 0:
            raise ValueError(f"w_l = {self.w_l} is negative")
        for name in ("f_lag", "loop_lag"):
            if not 0 <= getattr(self, name) <= LAG_LIMIT:
                raise ValueError(f"{name} = {getattr(self, name)} rad is outside 0 to {LAG_LIMIT}")
        if self.form not in FORMS:
            raise ValueError(f"unknown form {self.form!r}")
        if self.form == "circuit" and self.b2 <= -1:
            raise ValueError(f"b2 = {self.b2} leaves no state bias in the circuit form")

    def lags(self):
        return tuple(place for place in ("f_lag", "loop_lag") if getattr(self, place) > 0)


Result = collections.namedtuple("Result", "loop settle x y omega rest time states")
Comparison = collections.namedtuple("Comparison", "gain w_l model_ratio model_thd transistor_ratio transistor_thd")


# LOOP MODEL
def rest_state(loop):
    """x and z rest at b2, where the y integrator's input is zero, and y takes
    up whatever dc the x integrator's input is left with."""
    y = loop.b1 - 2 * loop.damping * loop.b2 + eq6.gain_function(loop.gain, loop.x0)
    return np.array([loop.b2, y, loop.b2] + [loop.b2] * len(loop.lags()))


def loop_equations(loop, omega=1.0):
    """Right-hand side with state x, y, z and then one node per lag, F path
    first. The F-path node lags the copy of x into F and the loop node the copy
    into the y integrator. Each time constant gives its lag in rad at omega."""
    if not (math.isfinite(omega) and omega > 0):
        raise ValueError(f"omega = {omega!r} is not positive")
    places = loop.lags()
    rates = {place: omega / math.tan(getattr(loop, place)) for place in places}
    nodes = {place: 3 + k for k, place in enumerate(places)}
    circuit = loop.form == "circuit"

    def rhs(time, state):
        derivative = np.empty_like(state)
        x, y, z = state[0], state[1], state[2]
        into_f = x
        forward = x
        if "f_lag" in nodes:
            node = nodes["f_lag"]
            derivative[node] = rates["f_lag"] * (x - state[node])
            into_f = state[node]
        if "loop_lag" in nodes:
            node = nodes["loop_lag"]
            derivative[node] = rates["loop_lag"] * (x - state[node])
            forward = state[node]

        difference = into_f - z
        u = (difference / (1 + z) if circuit else difference) + loop.x0
        derivative[0] = loop.first * (eq6.gain_function(loop.gain, u) - 2 * loop.damping * x - y + loop.b1)
        derivative[1] = loop.second * (forward - loop.b2)
        derivative[2] = loop.w_l * (x - z)
        return derivative

    return rhs


def jacobian(loop, omega=1.0):
    rhs = loop_equations(loop, omega)
    rest = rest_state(loop)
    step = 1e-7
    size = rest.size
    matrix = np.empty((size, size))
    for column in range(size):
        delta = np.zeros(size)
        delta[column] = step
        matrix[:, column] = (rhs(0.0, rest + delta) - rhs(0.0, rest - delta)) / (2 * step)
    return matrix


def growth(loop, omega=1.0):
    """Real part and angular frequency of the fastest eigenvalue at rest."""
    values = np.linalg.eigvals(jacobian(loop, omega))
    fastest = values[np.argmax(values.real)]
    return fastest.real, abs(fastest.imag)


def threshold(loop, low=0.1, high=5.0):
    """G_start from the eigenvalues of the loop linearised at rest. Lags are
    taken at the frequency of the growing mode, iterated until it moves by
    less than 1e-9."""
    if loop.w_l == 0:
        raise ValueError("w_l = 0 leaves a zero eigenvalue, so there is no threshold to find")

    def real(gain, omega):
        return growth(dataclasses.replace(loop, gain=gain), omega)[0]

    omega = 1.0
    for _ in range(30):
        gain = brentq(real, low, high, args=(omega,), xtol=1e-10)
        _, new = growth(dataclasses.replace(loop, gain=gain), omega)
        if not loop.lags() or abs(new - omega) < 1e-9:
            return gain, new
        omega = new
    raise RuntimeError(f"threshold of {loop} did not converge")


# SIMULATION
def simulate(loop, omega=1.0, start=START):
    """Run from rest plus `start` on x until the last HOLD cycles hold their
    swing within HOLD_SPREAD, then one chunk more, as eq6.simulate does."""
    rhs = loop_equations(loop, omega)
    rest = rest_state(loop)
    state = rest.copy()
    state[0] += start
    span = eq6.CHUNK * 2 * math.pi
    steps = eq6.CHUNK * eq6.SAMPLES
    times, states = [np.array([0.0])], [state[:, None]]
    settled = False
    previous = 0.0
    for chunk in range(eq6.LIMIT // eq6.CHUNK):
        begin = chunk * span
        grid = begin + span * np.arange(1, steps + 1) / steps
        solution = solve_ivp(rhs, (begin, begin + span), state, method=eq6.METHOD, t_eval=grid,
                             rtol=eq6.RTOL, atol=eq6.ATOL, max_step=eq6.MAX_STEP)
        if not solution.success:
            raise RuntimeError(f"solver failed for {loop}: {solution.message}")
        times.append(solution.t)
        states.append(solution.y)
        state = solution.y[:, -1]
        if settled:
            break

        # A decaying ring ends in solver noise around rest, where crossings
        # mean nothing, so decay is judged on the envelope over the last
        # period of each chunk, once the start transient has gone.
        deviation = np.max(np.abs(solution.y[0, -eq6.SAMPLES:] - rest[0]))
        if chunk > 0 and deviation < eq6.SWING_FLOOR / 2 and deviation <= previous:
            raise NoOscillation(f"the ring decays for {loop}")
        previous = deviation

        x = np.concatenate([part[0] for part in states]) - rest[0]
        try:
            swings = eq6.cycle_swings(np.concatenate(times), x)
        except NoOscillation:
            continue
        last = swings[-eq6.HOLD:]
        if swings.size >= eq6.HOLD and last.min() >= eq6.SWING_FLOOR and eq6.spread(last) < eq6.HOLD_SPREAD:
            settled = True
    else:
        raise NotSettled(f"{loop} not settled in {eq6.LIMIT} periods")
    return np.concatenate(times), np.concatenate(states, axis=1)


def measure(loop, omega, start):
    time, states = simulate(loop, omega, start)
    rest = rest_state(loop)
    x = states[0] - rest[0]
    tail = time >= eq6.rising_crossings(time, x)[-eq6.HOLD - 3]
    x_spectrum = eq6.spectrum(time[tail], states[0, tail])
    y_spectrum = eq6.spectrum(time[tail], states[1, tail])
    return Result(loop, eq6.settle_cycles(time, x), x_spectrum, y_spectrum,
                  2 * math.pi * x_spectrum.frequency, rest, time, states)


@functools.lru_cache(maxsize=None)
def run(loop, start=START):
    """Settled run. With lag the time constants are iterated until each lag
    is met within LAG_TOLERANCE at the run's own frequency."""
    if not loop.lags():
        return measure(loop, 1.0, start)

    # first guess from the linearised loop
    omega = 1.0
    for _ in range(5):
        omega = growth(loop, omega)[1] or 1.0
    for _ in range(12):
        result = measure(loop, omega, start)
        met = [math.atan(result.omega * math.tan(getattr(loop, place)) / omega) for place in loop.lags()]
        if all(abs(value - getattr(loop, place)) < LAG_TOLERANCE for value, place in zip(met, loop.lags())):
            return result
        omega = result.omega
    raise RuntimeError(f"lag of {loop} did not converge")


# TRANSISTOR COMPARISON
def compare(gain, w_l, f_ratio, thd, effective=False, **options):
    """Model f/f0 and THD of x beside a transistor-level figure. gain is the
    model's G, or G/G_start with effective=True, which is how the circuit
    measures it. thd is a fraction, as everywhere in this package."""
    for name, value in (("f_ratio", f_ratio), ("thd", thd)):
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value)):
            raise ValueError(f"{name} = {value!r} is not finite")
    if f_ratio <= 0:
        raise ValueError(f"f_ratio = {f_ratio} is not positive")
    if not 0 <= thd < 1:
        raise ValueError(f"thd = {thd} is not a fraction (a percentage passed by mistake?)")
    loop = Loop(gain, w_l, **options)
    if effective:
        start, _ = threshold(dataclasses.replace(loop, gain=1.0))
        loop = dataclasses.replace(loop, gain=round(gain * start, 6))
    result = run(loop)
    return Comparison(result.loop.gain, result.loop.w_l, result.omega, result.x.thd, float(f_ratio), float(thd))


# TABLES
GAINS = (1.05, 1.10, 1.15, 1.20)
LOWPASS = (0.05, 0.1, 0.2, 0.3)
OFFSETS = (0.0, 0.02, 0.03, 0.05)
INPUT_OFFSETS = ((0.0, 0.0), (0.1, 0.0), (0.0, 0.1), (0.1, 0.1), (0.0, -0.1), (0.0, 0.3), (0.3, 0.0))
LAGS = (("none", 0.0, 0.0), ("F path", 0.1, 0.0), ("F path", 0.2, 0.0), ("loop", 0.0, 0.1),
        ("loop", 0.0, 0.2), ("both", 0.1, 0.1), ("both", 0.2, 0.2))
ERRORS = (("none", {}), ("damping", {"damping": 0.97}), ("damping", {"damping": 1.03}),
          ("x integrator", {"first": 0.8}), ("x integrator", {"first": 1.2}),
          ("y integrator", {"second": 0.8}), ("y integrator", {"second": 1.2}))
# case, G, options, f / f0 and THD of x (%) as the plan prints them
PLAN = (("w_l = 0.1", 1.10, {"w_l": 0.1}, "1.094", "1.98"),
        ("w_l = 0.1, b2 = 0.3", 1.10, {"w_l": 0.1, "b2": 0.3}, "1.094", "1.98"),
        ("w_l = 0.05", 1.10, {"w_l": 0.05}, "1.047", "2.21"),
        ("w_l = 0.2", 1.10, {"w_l": 0.2}, "1.182", "1.43"),
        ("w_l = 0.3", 1.10, {"w_l": 0.3}, "1.265", "0.82"),
        ("x integrator 0.8", 1.10, {"w_l": 0.1, "first": 0.8}, "0.979", "1.73"),
        ("x integrator 1.2", 1.10, {"w_l": 0.1, "first": 1.2}, "1.198", "2.21"),
        ("damping copy 0.97", 1.10, {"w_l": 0.1, "damping": 0.97}, "1.090", "2.60"),
        ("x0 = 0.03", 1.10, {"w_l": 0.1, "x0": 0.03}, "1.093", "2.56"),
        ("x0 = 0.05", 1.10, {"w_l": 0.1, "x0": 0.05}, "1.093", "3.31"),
        ("loop lag 0.2 rad", 1.10, {"w_l": 0.1, "loop_lag": 0.2}, "", "3.8"),
        ("loop lag 0.2 rad", 0.95, {"w_l": 0.1, "loop_lag": 0.2}, "", "0.8"))
AIMS = ((1.045, 0.0), (1.10, 0.0), (1.155, 0.0), (1.155, 0.05))
THRESHOLD_CASES = ((0.05, 0.0, 0.0), (0.1, 0.0, 0.0), (0.2, 0.0, 0.0), (0.3, 0.0, 0.0),
                   (0.1, 0.05, 0.0), (0.2, 0.05, 0.0), (0.1, 0.0, -0.1), (0.1, 0.0, 0.1))


def percent(value, digits=2):
    return f"{100 * value:.{digits}f}"


def signed(value, digits=2):
    return f"{round(value, digits) + 0.0:+.{digits}f}"


def figures(result):
    return [f"{result.omega:.4f}", f"{result.x.peak:.4f}", percent(result.x.thd), percent(result.y.thd),
            result.settle if result.settle is not None else "none"]


FIGURES = ["f / f0", "peak x", "THD x (%)", "THD y (%)", "cycles to 5 %"]


def attempt(loop):
    """Figures of a run, or the reason there are none."""
    try:
        return figures(run(loop))
    except NoOscillation:
        return ["no oscillation"] + [""] * (len(FIGURES) - 1)


def table_gain(form="plain"):
    rows = [[f"{w_l:g}", f"{gain:.2f}"] + attempt(Loop(gain, w_l, form=form))
            for w_l in (0.1, 0.2) for gain in GAINS]
    return spice.rst_table(["w_l", "G"] + FIGURES, rows)


def table_lowpass(form="plain", gain=1.10):
    rows = [[f"{w_l:g}"] + attempt(Loop(gain, w_l, form=form)) for w_l in LOWPASS]
    return spice.rst_table(["w_l"] + FIGURES, rows)


def table_offset(form="plain", gain=1.10):
    rows = [[f"{w_l:g}", f"{x0:g}"] + attempt(Loop(gain, w_l, x0=x0, form=form))
            for w_l in (0.2, 0.1) for x0 in OFFSETS]
    return spice.rst_table(["w_l", "x0"] + FIGURES, rows)


def table_bias(form="plain", gain=1.10, w_l=0.1):
    rows = []
    for b1, b2 in INPUT_OFFSETS:
        loop = Loop(gain, w_l, b1=b1, b2=b2, form=form)
        rest = rest_state(loop)
        cells = attempt(loop)
        rows.append([f"{b1:g}", f"{b2:g}", f"{rest[0]:+.3f}", f"{rest[1]:+.3f}"] + cells[:4])
    return spice.rst_table(["b1", "b2", "x dc", "y dc"] + FIGURES[:4], rows)


def table_threshold(form="plain"):
    rows = []
    for w_l, x0, b2 in THRESHOLD_CASES:
        gain, omega = threshold(Loop(1.0, w_l, x0=x0, b2=b2, form=form))
        rows.append([f"{w_l:g}", f"{x0:g}", f"{b2:g}", f"{gain:.4f}", f"{omega:.4f}", f"{1.10 / gain:.4f}"])
    return spice.rst_table(["w_l", "x0", "b2", "G_start", "f / f0 at start", "1.10 / G_start"], rows)


def table_lag(form="plain", gain=1.10, w_l=0.1):
    rows = []
    for place, f_lag, loop_lag in LAGS:
        loop = Loop(gain, w_l, form=form, f_lag=f_lag, loop_lag=loop_lag)
        start, _ = threshold(dataclasses.replace(loop, gain=1.0))
        rows.append([place, f"{f_lag:g}", f"{loop_lag:g}"] + attempt(loop) + [f"{start:.4f}"])
    return spice.rst_table(["lag", "F path (rad)", "loop (rad)"] + FIGURES + ["G_start"], rows)


def table_errors(form="plain", gain=1.10, w_l=0.1):
    rows = []
    for place, options in ERRORS:
        value = next(iter(options.values()), 1.0)
        rows.append([place, f"{value:g}"] + attempt(Loop(gain, w_l, form=form, **options)))
    return spice.rst_table(["gain error on", "gain"] + FIGURES, rows)


def table_plan(form="plain"):
    rows = []
    for case, gain, options, ratio, thd in PLAN:
        try:
            result = run(Loop(gain, form=form, **options))
        except NoOscillation:
            rows.append([case, f"{gain:.2f}", ratio, "no oscillation", "", thd, "", ""])
            continue
        shift = signed(100 * (result.omega / float(ratio) - 1)) if ratio else ""
        rows.append([case, f"{gain:.2f}", ratio, f"{result.omega:.4f}", shift,
                     thd, percent(result.x.thd), signed(100 * result.x.thd - float(thd))])
    return spice.rst_table(["case", "G", "plan f / f0", "f / f0", "f error (%)", "plan THD x (%)",
                            "THD x (%)", "THD error (points)"], rows)


def table_aim(form="plain"):
    """Effective G taken as G / G_start, as it is measured on the circuit."""
    rows = []
    for w_l in LOWPASS:
        start, _ = threshold(Loop(1.0, w_l, form=form))
        for effective, x0 in AIMS:
            gain = round(effective * start, 6)
            rows.append([f"{w_l:g}", f"{effective:.3f}", f"{x0:g}", f"{gain:.4f}"]
                        + attempt(Loop(gain, w_l, x0=x0, form=form)))
    return spice.rst_table(["w_l", "G / G_start", "x0", "G"] + FIGURES, rows)


def table_transistor(points, form="plain", effective=False):
    """Model beside transistor-level figures, each point (G, w_l, f/f0, THD)
    with THD as a fraction."""
    rows = []
    for gain, w_l, ratio, thd in points:
        pair = compare(gain, w_l, ratio, thd, effective, form=form)
        rows.append([f"{gain:.3f}", f"{pair.gain:.4f}", f"{pair.w_l:g}", f"{pair.model_ratio:.4f}", f"{pair.transistor_ratio:.4f}",
                     signed(100 * (pair.transistor_ratio / pair.model_ratio - 1)), percent(pair.model_thd),
                     percent(pair.transistor_thd), signed(100 * (pair.transistor_thd - pair.model_thd))])
    given = "G / G_start" if effective else "G"
    return spice.rst_table([given, "model G", "w_l", "model f / f0", "transistor f / f0", "f difference (%)", "model THD x (%)",
                            "transistor THD x (%)", "THD difference (points)"], rows)


TABLES = {
    "gain": table_gain,
    "lowpass": table_lowpass,
    "offset": table_offset,
    "bias": table_bias,
    "threshold": table_threshold,
    "lag": table_lag,
    "errors": table_errors,
    "aim": table_aim,
    "plan": table_plan,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.loop")
    parser.add_argument("--table", choices=sorted(TABLES) + ["transistor", "all"], default="gain")
    parser.add_argument("--circuit", action="store_true", help="F sees (x - z)/(1 + z)")
    parser.add_argument("--point", nargs=4, type=float, action="append", default=[],
                        metavar=("G", "W_L", "F_RATIO", "THD_PERCENT"),
                        help="transistor-level figure for the transistor table")
    parser.add_argument("--effective", action="store_true", help="the G of each point is G/G_start")
    arguments = parser.parse_args(argv)
    form = "circuit" if arguments.circuit else "plain"
    if arguments.table == "transistor" and not arguments.point:
        parser.error("the transistor table needs at least one --point")

    names = list(TABLES) if arguments.table == "all" else [arguments.table]
    for name in names:
        command = f"python3 -m analysis.loop --table {name}" + (" --circuit" if arguments.circuit else "")
        if name == "transistor":
            command += " --effective" if arguments.effective else ""
            command += "".join(" --point " + " ".join(f"{value:g}" for value in point) for point in arguments.point)
            points = [(gain, w_l, ratio, thd / 100) for gain, w_l, ratio, thd in arguments.point]
            text = table_transistor(points, form, arguments.effective)
        else:
            text = TABLES[name](form)
        print(command)
        print()
        print(text)
        print()
    return 0


if __name__ == "__main__":
    sys.exit(main())
