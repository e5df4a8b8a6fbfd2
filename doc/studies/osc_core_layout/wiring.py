"""osc bench at tt and 20 nA on the merged extracted netlist with groups of
wiring capacitors left out, to see which nets move f and THD."""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from analysis import osc_core  # noqa: E402

INTEGRATING = {"x1", "x2", "z"}
BIAS = {"pb", "pcas", "nc1", "nc2", "pc1", "iob"}


def without(test):
    return lambda first, second: not (test(first) or test(second))


VARIANTS = {
    "all": lambda first, second: True,
    "none": lambda first, second: False,
    "integrating_only": lambda first, second: first in INTEGRATING or second in INTEGRATING,
    "without_integrating": without(lambda net: net in INTEGRATING),
    "without_integrator_inner": without(lambda net: net.startswith(("xi1_", "xi2_"))),
    "without_inputs": without(lambda net: net in ("a1", "b1", "a2", "b2")),
    "without_f_cell": without(lambda net: net.startswith("xf_")),
    "without_servo": without(lambda net: net.startswith("xs_")),
    "without_bias": without(lambda net: net in BIAS or net.startswith("xk")),
}


def run(name):
    keep = VARIANTS[name]
    lines = (ROOT / "build/reduced/osc_core.spice").read_text().splitlines()
    kept = [line for line in lines if not (line.startswith("C") and not keep(*line.split()[1:3]))]
    return name, osc_core.run_bench("wiring_" + name, "\n".join(kept), "tt", 20e-9)


if __name__ == "__main__":
    names = sys.argv[1:] or list(VARIANTS)
    print(f"{'wiring kept':26} {'f kHz':>8} {'THD OUTI %':>11} {'THD OUTQ %':>11}")
    with ThreadPoolExecutor(4) as pool:
        for name, figures in pool.map(run, names):
            print(f"{name:26} {figures['f_khz']:8.3f} {figures['thd_pct_outi']:11.3f} {figures['thd_pct_outq']:11.3f}")
