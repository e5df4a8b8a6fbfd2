import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
MAIN = HERE.parents[2]
sys.path.insert(0, str(MAIN))

from analysis import osc_core, spice  # noqa: E402

RUNS = MAIN / "build" / "studies" / "hot_start"
osc_core.RUNS = RUNS / "runs"


def cell(name):
    return (RUNS / name).read_text()
