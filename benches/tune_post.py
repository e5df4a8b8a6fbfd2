#!/usr/bin/env python3
import math
import pathlib
import sys

# Run as a script, the folder of benches/wave.py would come first on the path
# and shadow the standard library module wave, so the project root takes its place.
HERE = pathlib.Path(__file__).resolve().parent
if sys.path and pathlib.Path(sys.path[0] or ".").resolve() == HERE:
    sys.path[0] = str(HERE.parent)

from benches import osc_post, wave  # noqa: E402

RECORDS = [f"tune_{point}.txt" for point in range(1, 6)]


def figures(records):
    currents = [float(record["io"][-1]) for record in records]
    if not all(current > 0 for current in currents):
        raise ValueError("an I_O is not positive")
    if any(high <= low for low, high in zip(currents, currents[1:])):
        raise ValueError("the control currents do not increase from record to record")

    frequencies = [osc_post.frequency(record) for record in records]
    result = [("f_khz", frequency / 1e3) for frequency in frequencies]

    # A segment with a dead end has no slope, and 0 fails the row with a value.
    for (low, f_low), (high, f_high) in zip(zip(currents, frequencies),
                                            zip(currents[1:], frequencies[1:])):
        slope = math.log(f_high / f_low) / math.log(high / low) if f_low > 0 and f_high > 0 else 0.0
        result.append(("slope", slope))
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    return wave.run(argv, RECORDS, figures)


if __name__ == "__main__":
    sys.exit(main())
