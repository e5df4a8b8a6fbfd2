import argparse
import math
import pathlib
import sys

from analysis import eq8, osc_core, spice
from benches import tune_post, wave

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "tune.sp"
RUNS = ROOT / "build" / "studies" / "tune_slope"
CURRENTS = (2e-9, 6.32e-9, 20e-9, 63.2e-9, 200e-9)
AGREEMENT = 0.03                  # slope; a factor of 2 or a swapped sense is off by 1 or more


def tune_deck(text, corner):
    section, temperature, cap = osc_core.CORNERS[corner]
    return osc_core.deck(BENCH, f"* tune study {corner}", osc_core.corner_header(section, temperature, cap), text)


def bench_slopes(text, corner):
    folder = spice.run_deck(RUNS / f"bench_{corner}", tune_deck(text, corner), timeout=3600)
    lines = tune_post.figures([wave.read_record(folder / name) for name in tune_post.RECORDS])
    return [value for name, value in lines if name == "slope"]


def hand_slopes(corner):
    """Segment slopes of f = k I_O / (2 pi n U_T C) with n of one 4/1 nfet
    finger at the state current of I_O / 2 a finger, from a V_GS sweep."""
    folder = spice.run_deck(RUNS / f"sweep_{corner}", eq8.sweep_deck(corner))
    finger = [current / osc_core.STATE_FINGERS for current in CURRENTS]
    n, _ = eq8.read_sweep(folder / "sweep.txt", eq8.CORNERS[corner][1], finger)
    return list(eq8.segment_slopes(CURRENTS, n)), list(n)


def compare(bench, hand, agreement=AGREEMENT):
    if len(bench) != len(hand) or not bench:
        raise ValueError(f"{len(bench)} bench slopes against {len(hand)} from equation (8)")
    if not all(math.isfinite(value) for value in [*bench, *hand]):
        raise ValueError("a slope is not finite")
    return [abs(measured - expected) <= agreement for measured, expected in zip(bench, hand)]


def report(text, corner):
    bench = bench_slopes(text, corner)
    hand, n = hand_slopes(corner)
    agree = compare(bench, hand)
    rows = []
    for index, (measured, expected, within) in enumerate(zip(bench, hand, agree)):
        low, high = CURRENTS[index], CURRENTS[index + 1]
        rows.append((f"{low * 1e9:g} to {high * 1e9:g}", f"{n[index]:.3f} to {n[index + 1]:.3f}",
                     f"{expected:.4f}", f"{measured:.4f}", f"{measured - expected:+.4f}",
                     "yes" if within else "no"))
    print(f"Tune slope at {corner}: the tune bench on cells/osc_core.spice against equation (8) with n "
          f"of one 4/1 nfet finger at I_O/{osc_core.STATE_FINGERS}, agreement {AGREEMENT}")
    print(spice.rst_table(("I_O (nA)", "n", "equation (8)", "bench", "difference", "agrees"), rows))
    return bench, hand, agree


def main(argv=None):
    parser = argparse.ArgumentParser(description="tune bench slope against equation (8) with n(I)")
    parser.add_argument("--corner", default="tt", choices=sorted(set(osc_core.CORNERS) & set(eq8.CORNERS)))
    args = parser.parse_args(argv)
    _, _, agree = report(osc_core.read_cell(), args.corner)
    return 0 if all(agree) else 1


if __name__ == "__main__":
    sys.exit(main())
