#!/usr/bin/env python3
import math
import os
import pathlib
import sys

# Run as a script, the folder of benches/wave.py would come first on the path
# and shadow the standard library module wave, so the project root takes its place.
HERE = pathlib.Path(__file__).resolve().parent
if sys.path and pathlib.Path(sys.path[0] or ".").resolve() == HERE:
    sys.path[0] = str(HERE.parent)

from benches import wave  # noqa: E402

DEAD = [("f_khz", 0.0), ("settle_pct", 100.0), ("thd_pct", 100.0), ("thd_pct", 100.0)]


def figures(record):
    time, idd = record["time"], record["idd"]
    io = float(record["io"][-1])
    if not io > 0:
        raise ValueError(f"I_O of {io:g} A is not positive")
    outputs = {name: wave.cycles(time, record[name], io) for name in ("outi", "outq")}
    crossings = outputs["outi"][0]
    result = [("cycles", max(crossings.size - 1, 0))]

    if all(wave.oscillating(swings, io) for _, swings in outputs.values()):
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
    if argv:
        path = pathlib.Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "osc.txt"
    else:
        print("error: give the record as an argument or set SIGNOFF_DIR", file=sys.stderr)
        return 1

    try:
        lines = figures(wave.read_record(path))
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in lines:
        print(f"{name} = {value}" if name == "cycles" else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
