import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "node_cap"


def run(*arguments):
    result = subprocess.run([sys.executable, "-m", "analysis.node_cap", *map(str, arguments)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


def test_just_past_the_limit_fails_and_just_under_passes():
    code, out, _ = run(CASES / "two_nets.spice", "x1=2p")
    assert code == 1 and "x1 200.2 fF, 10.01 % of 2 pF, over 10 %" in out
    code, out, _ = run(CASES / "two_nets.spice", "x2=2p")
    assert code == 0 and "x2 199.8 fF, 9.99 % of 2 pF, within 10 %" in out


@pytest.mark.parametrize("nets", [("x1=2p", "x2=2p"), ("x2=2p", "x1=2p")])
def test_one_net_over_fails_in_either_order(nets):
    code, out, _ = run(CASES / "two_nets.spice", *nets)
    assert code == 1
    assert "x1 200.2 fF" in out and "x2 199.8 fF" in out


def test_a_capacitor_from_a_net_to_itself_is_not_counted():
    code, out, _ = run(CASES / "two_nets.spice", "x1=2p", "--limit", "0.2")
    assert code == 0 and "x1 200.2 fF" in out


@pytest.mark.parametrize("case,nets,message", [
    ("two_nets.spice", ["z=2p"], "no net z"),
    ("garbled.spice", ["x1=2p"], "unparsed value '50.2x'"),
    ("short_line.spice", ["x2=2p"], "capacitor line without two nodes"),
    ("no_subckt.spice", ["x1=2p"], "no .subckt line"),
    ("missing.spice", ["x1=2p"], "No such file"),
    ("two_nets.spice", ["x1"], "'x1' is not NET=CAPACITANCE"),
    ("two_nets.spice", ["x1=0"], "gives no positive capacitance"),
])
def test_bad_input_fails(case, nets, message):
    code, _, err = run(CASES / case, *nets)
    assert code == 2 and message in err
