import math
import os
import pathlib
import sys

import numpy as np

from analysis import spice

COLUMNS = ("time", "outi", "outq", "idd", "io")
WINDOW = 10                       # cycles judged for swing, settling and frequency
SWING_FLOOR = 0.05                # cycle peak to peak, in units of I_O
HOLD = 0.95                       # last judged swing over the first
BAND = 0.01                       # crossing hysteresis, in units of I_O
PERIODS = 16                      # periods in the FFT window
FEWEST_PERIODS = 8
GRID = 256                        # FFT points per period
HARMONICS = 10
TAIL = 0.2                        # share of the record averaged when nothing oscillates


# RECORD
def read_record(path, names=COLUMNS):
    columns = spice.read_wrdata(path)
    record = {}
    for name in names:
        try:
            values = spice.pick(columns, name, path)
        except KeyError as error:
            raise ValueError(error.args[0]) from None
        if np.iscomplexobj(values):
            raise ValueError(f"{path}: vector {name} is complex")
        record[name] = values

    time = record[names[0]]
    if time.size < 3:
        raise ValueError(f"{path}: {time.size} rows, at least 3 needed")
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return record


def window_mean(time, values, start, stop):
    """Time-weighted mean of `values` from `start` to `stop` (trapezoid)."""
    if not stop > start:
        raise ValueError("empty averaging window")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(stop, time, values)]))
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2 / (stop - start))


def window_least(time, values, start, stop):
    """Least of `values` from `start` to `stop`, the ends interpolated."""
    if not stop > start:
        raise ValueError("empty window")
    inside = values[(time > start) & (time < stop)]
    ends = np.interp([start, stop], time, values)
    return float(min(ends.min(), inside.min(initial=np.inf)))


def tail_window(time, share=TAIL):
    return time[-1] - share * (time[-1] - time[0]), time[-1]


def tail_mean(time, values, share=TAIL):
    return window_mean(time, values, *tail_window(time, share))


# CROSSINGS
def rising_crossings(time, signal, band=0.0):
    """Interpolated times and left sample indices of the rising zero crossings.
    A crossing counts only when the signal has been below -band since the
    previous one, so that solver jitter on a dead output adds no cycles."""
    candidates = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    below = np.maximum.accumulate(np.where(signal < -band, np.arange(signal.size), -1))
    kept = []
    for index in candidates:
        if below[index] > (kept[-1] if kept else -1):
            kept.append(index)
    index = np.array(kept, dtype=int)
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index]), index


def vertex(time, signal, index):
    """Extreme of the parabola through a sample and its two neighbours."""
    if index == 0 or index == signal.size - 1:
        return signal[index]
    t0, t1, t2 = time[index - 1:index + 2]
    y0, y1, y2 = signal[index - 1:index + 2]
    if (y1 - y0) * (y1 - y2) <= 0:
        return y1
    slope = (y1 - y0) / (t1 - t0)
    curve = ((y2 - y1) / (t2 - t1) - slope) / (t2 - t0)
    peak = 0.5 * (t0 + t1) - slope / (2 * curve)
    return y0 + slope * (peak - t0) + curve * (peak - t0) * (peak - t1)


def cycles(time, signal, io):
    """Rising crossings of the signal about its mean over the last half of the
    record, and the peak to peak of every whole cycle between them."""
    centred = signal - window_mean(time, signal, 0.5 * (time[0] + time[-1]), time[-1])
    crossings, index = rising_crossings(time, centred, BAND * io)
    swings = []
    for first, last in zip(index[:-1] + 1, index[1:] + 1):
        segment = centred[first:last]
        high = vertex(time, centred, first + int(np.argmax(segment)))
        low = vertex(time, centred, first + int(np.argmin(segment)))
        swings.append(high - low)
    return crossings, np.array(swings)


# OSCILLATION
def oscillating(swings, io, window=WINDOW):
    """At least `window` whole cycles, each of the last `window` swinging at
    least SWING_FLOOR of I_O, and the last of them at least HOLD of the first."""
    if swings.size < window:
        return False
    last = swings[-window:]
    return bool(last.min() >= SWING_FLOOR * io and last[-1] >= HOLD * last[0])


def settle_spread(swings, window=WINDOW):
    last = swings[-window:]
    return float((last.max() - last.min()) / last.mean())


def frequency(crossings, window=WINDOW):
    if crossings.size < window + 1:
        raise ValueError(f"{crossings.size} crossings, {window + 1} needed")
    return window / (crossings[-1] - crossings[-window - 1])


# SPECTRUM
def coherent_thd(time, signal, crossings, periods=PERIODS, grid=GRID, harmonics=HARMONICS):
    """THD over the last whole periods between rising crossings, resampled by
    linear interpolation to `grid` points a period, without a window. Returns
    the THD as a fraction and the window it was taken over."""
    count = min(periods, crossings.size - 1)
    if count < FEWEST_PERIODS:
        raise ValueError(f"{max(count, 0)} whole periods, {FEWEST_PERIODS} needed")
    if grid <= 2 * harmonics:
        raise ValueError(f"grid of {grid} points cannot hold harmonic {harmonics}")
    start, stop = crossings[-count - 1], crossings[-1]
    points = start + (stop - start) * np.arange(count * grid) / (count * grid)
    magnitude = np.abs(np.fft.rfft(np.interp(points, time, signal)))
    fundamental = magnitude[count]
    if not fundamental > 0:
        raise ValueError("no fundamental in the FFT window")
    distortion = magnitude[count * np.arange(2, harmonics + 1)]
    return math.sqrt(np.sum(distortion ** 2)) / fundamental, start, stop


# COMMAND LINE
def run(argv, names, compute, columns=COLUMNS):
    """Reads the records given as arguments, or else the files `names` in
    $SIGNOFF_DIR, and prints the figures that `compute` makes of them."""
    if argv:
        paths = [pathlib.Path(argument) for argument in argv]
    elif os.environ.get("SIGNOFF_DIR"):
        paths = [pathlib.Path(os.environ["SIGNOFF_DIR"]) / name for name in names]
    else:
        print("error: give the records as arguments or set SIGNOFF_DIR", file=sys.stderr)
        return 1

    try:
        if len(paths) != len(names):
            raise ValueError(f"{len(paths)} records given, {len(names)} expected")
        lines = compute([read_record(path, columns) for path in paths])
        if not all(math.isfinite(value) for _, value in lines):
            raise ValueError("a figure is not finite")
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in lines:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0
