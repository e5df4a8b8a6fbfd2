#!/usr/bin/env python3
import pathlib
import sys

# Run as a script, the folder of benches/wave.py would come first on the path
# and shadow the standard library module wave, so the project root takes its place.
HERE = pathlib.Path(__file__).resolve().parent
if sys.path and pathlib.Path(sys.path[0] or ".").resolve() == HERE:
    sys.path[0] = str(HERE.parent)

from benches import osc_post, wave  # noqa: E402

RECORDS = [f"supply_{point}.txt" for point in range(1, 4)]
COLUMNS = wave.COLUMNS + ("vdd",)
DEAD = 100.0                      # percent, printed where either run does not oscillate


def figures(records):
    supplies = [float(record["vdd"][-1]) for record in records]
    if any(high <= low for low, high in zip(supplies, supplies[1:])):
        raise ValueError("the supplies do not increase from record to record")

    frequencies = [osc_post.frequency(record) for record in records]
    result = [("f_khz", frequency / 1e3) for frequency in frequencies]
    reference = frequencies[0]
    for frequency in frequencies[1:]:
        change = 100 * (frequency / reference - 1) if reference > 0 and frequency > 0 else DEAD
        result.append(("df_pct", change))
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    return wave.run(argv, RECORDS, figures, COLUMNS)


if __name__ == "__main__":
    sys.exit(main())
