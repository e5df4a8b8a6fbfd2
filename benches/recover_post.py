#!/usr/bin/env python3
import pathlib
import sys

import numpy as np

# Run as a script, the folder of benches/wave.py would come first on the path
# and shadow the standard library module wave, so the project root takes its place.
HERE = pathlib.Path(__file__).resolve().parent
if sys.path and pathlib.Path(sys.path[0] or ".").resolve() == HERE:
    sys.path[0] = str(HERE.parent)

from benches import osc_post, wave  # noqa: E402

COLUMNS = wave.COLUMNS + ("vdd",)
STILL = 1e-6                      # relative change of supply or I_O that ends the event
DEAD = 100.0                      # settle_pct where the block does not oscillate after the event
NOMINAL = 2.2e12                  # Hz per A of I_O, the fest of the benches
BAND = (0.5, 2.0)                 # OUTI frequency over the nominal one, for a running block


def event_end(record):
    """Time after which the supply and I_O stay at their final values."""
    moved = np.zeros(record["time"].size, dtype=bool)
    for name in ("vdd", "io"):
        final = float(record[name][-1])
        if not final > 0:
            raise ValueError(f"final {name} of {final:g} is not positive")
        moved |= np.abs(record[name] / final - 1) > STILL
    index = np.nonzero(moved)[0]
    if index.size == 0:
        raise ValueError("the supply and I_O never move, so the record holds no event")
    if index[-1] >= record["time"].size - 3:
        raise ValueError("the supply or I_O still moves at the end of the record")
    return float(record["time"][index[-1] + 1])


def figures(records):
    record = records[0]
    start = event_end(record)
    after = record["time"] >= start
    if np.count_nonzero(after) < 3:
        raise ValueError("fewer than 3 samples after the event")
    time = record["time"][after]
    io = float(record["io"][-1])

    outputs = {name: wave.cycles(time, record[name][after], io) for name in ("outi", "outq")}
    crossings = outputs["outi"][0]
    alive = osc_post.alive(io, outputs)

    # a relaxation far below the loop's frequency is no recovery
    if alive:
        ratio = wave.frequency(crossings) / (NOMINAL * io)
        alive = BAND[0] <= ratio <= BAND[1]
    spread = 100 * max(wave.settle_spread(swings) for _, swings in outputs.values()) if alive else DEAD

    supply = wave.tail_mean(time, record["idd"][after])
    if not supply > 0:
        raise ValueError(f"mean supply current of {supply:g} A is not positive")
    return [("cycles", max(crossings.size - 1, 0)), ("settle_pct", spread), ("idd_ua", supply * 1e6)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    return wave.run(argv, ["recover.txt"], figures, COLUMNS)


if __name__ == "__main__":
    sys.exit(main())
