#!/usr/bin/env python3
import argparse
import concurrent.futures
import itertools
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[3]))

from analysis import amp_loop, spice  # noqa: E402

RATES = (0.016, 0.032, 0.064)
GAINS = (0.0, 0.1)
LIMITS = (2.0, 4.0)


def variant(options):
    nominal = amp_loop.single(start="power-up", **options)
    extremes = amp_loop.simulate(amp_loop.grid(**options))
    fails = sum(bool(result.misses) for result in extremes)
    dead = sum(not result.alive for result in extremes)
    return [f"{options['w_a']:g}", f"{options['kp']:g}", f"{options['limit']:g}",
            amp_loop.number(nominal.settle_cycle, 1), amp_loop.number(100 * nominal.thd_x, 2),
            amp_loop.number(100 * nominal.thd_y, 2), amp_loop.number(nominal.g_reg),
            f"{fails} of {len(extremes)}", str(dead)]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=3)
    arguments = parser.parse_args(argv)
    variants = [{"w_a": rate, "kp": gain, "limit": limit}
                for rate, gain, limit in itertools.product(RATES, GAINS, LIMITS)]
    with concurrent.futures.ProcessPoolExecutor(arguments.workers) as pool:
        rows = list(pool.map(variant, variants))
    print(spice.rst_table(["w_a", "kp", "limit", "power-up settled (periods)", "THD x (%)", "THD y (%)",
                           "g_reg", "extremes failing", "of them dead"], rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
