#!/usr/bin/env python3
import math
import pathlib
import sys

# Run as a script, the folder of benches/wave.py would come first on the path
# and shadow the standard library module wave, so the project root takes its place.
HERE = pathlib.Path(__file__).resolve().parent
if sys.path and pathlib.Path(sys.path[0] or ".").resolve() == HERE:
    sys.path[0] = str(HERE.parent)

from benches import wave  # noqa: E402

DEAD = [("f_khz", 0.0), ("settle_pct", 100.0), ("thd_pct", 100.0), ("thd_pct", 100.0)]


def cycles(record):
    """I_O, and the rising crossings and cycle swings of each output."""
    io = float(record["io"][-1])
    if not io > 0:
        raise ValueError(f"I_O of {io:g} A is not positive")
    return io, {name: wave.cycles(record["time"], record[name], io) for name in ("outi", "outq")}


def alive(io, outputs):
    return all(wave.oscillating(swings, io) for _, swings in outputs.values())


def frequency(record):
    """Frequency in Hz from OUTI's crossings, or 0 where the block does not oscillate."""
    io, outputs = cycles(record)
    return wave.frequency(outputs["outi"][0]) if alive(io, outputs) else 0.0


def figures(record):
    time, idd = record["time"], record["idd"]
    io, outputs = cycles(record)
    crossings = outputs["outi"][0]
    result = [("cycles", max(crossings.size - 1, 0))]

    if alive(io, outputs):
        spectra = [wave.coherent_thd(time, record[name], outputs[name][0]) for name in outputs]
        start, stop = spectra[0][1:]
        result += [
            ("f_khz", wave.frequency(crossings) / 1e3),
            ("settle_pct", 100 * max(wave.settle_spread(swings) for _, swings in outputs.values())),
            *[("thd_pct", 100 * thd) for thd, _, _ in spectra],
        ]
        supply = wave.window_mean(time, idd, start, stop)
    else:
        result += DEAD
        supply = wave.tail_mean(time, idd)

    # A deck that writes the supply current with the wrong sign would pass
    # any upper limit, so a mean that is not positive stops the run.
    if not supply > 0:
        raise ValueError(f"mean supply current of {supply:g} A is not positive")
    result.append(("idd_ua", supply * 1e6))

    if not all(math.isfinite(value) for _, value in result):
        raise ValueError("a figure is not finite")
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    return wave.run(argv, ["osc.txt"], lambda records: figures(records[0]))


if __name__ == "__main__":
    sys.exit(main())
