import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "merge"
sys.path.insert(0, str(ROOT / "tools"))
import merge_fingers  # noqa: E402


def devices(text):
    result = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "fet" in line:
            values = dict(re.findall(r"(\w+)=([0-9.eE+-]+)", line))
            result[(*words[1:6], float(values["l"]))] = {key: float(value) for key, value in values.items()}
    return result


def test_parallel_fingers_merge_with_drain_and_source_in_either_order():
    text, fingers, count = merge_fingers.merge((CASES / "fingers.spice").read_text())
    merged = devices(text)
    assert merged[("A", "G", "VSS", "VSS", "sky130_fd_pr__nfet_g5v0d10v5", 1)] == pytest.approx(
        {"ad": 1.24, "pd": 8.62, "as": 337.28 / 3, "ps": 2344.64 / 3, "w": 4, "l": 1, "mult": 3, "m": 3}, rel=1e-5)
    assert fingers == 8 and count == 5


def test_other_gate_length_or_drain_stays_apart():
    merged = devices(merge_fingers.merge((CASES / "fingers.spice").read_text())[0])
    assert merged[("B", "G", "VSS", "VSS", "sky130_fd_pr__nfet_g5v0d10v5", 1)]["w"] == 4
    assert merged[("A", "B", "VSS", "VSS", "sky130_fd_pr__nfet_g5v0d10v5", 1)]["w"] == 4
    assert merged[("A", "G", "VSS", "VSS", "sky130_fd_pr__nfet_g5v0d10v5", 2)]["w"] == 4


def test_fingers_keep_their_own_width_and_multiply():
    merged = devices(merge_fingers.merge((CASES / "fingers.spice").read_text())[0])
    pfet = merged[("B", "VDD", "VDD", "VDD", "sky130_fd_pr__pfet_g5v0d10v5", 1)]
    assert pfet["w"] == 8 and pfet["mult"] == 2 and pfet["m"] == 2


def test_capacitors_and_other_lines_are_kept():
    source = (CASES / "fingers.spice").read_text()
    text = merge_fingers.merge(source)[0]
    for line in source.splitlines():
        if not line.startswith("X") or "cap_mim" in line:
            assert line in text.splitlines()


@pytest.mark.parametrize("case,message", [
    ("no_width.spice", "device without w"),
    ("garbled.spice", "unparsed parameter 'as=1.24x'"),
    ("no_subckt.spice", "no .subckt line"),
    ("continued.spice", "continuation lines"),
    ("multiplier.spice", "with m, which is not merged"),
    ("nf_given.spice", "with nf, which is not merged"),
])
def test_bad_netlists_fail(case, message):
    with pytest.raises(merge_fingers.MergeError, match=re.escape(message)):
        merge_fingers.merge((CASES / case).read_text())


def test_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools/merge_fingers.py"), str(tmp_path / "none.spice"),
                             "-o", str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 1 and "cannot read" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_the_merged_netlist(tmp_path):
    output = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, str(ROOT / "tools/merge_fingers.py"), str(CASES / "fingers.spice"),
                             "-o", str(output)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "8 fingers into 5 devices" in result.stdout
    assert output.read_text().startswith("* fingers.spice with parallel fingers merged")
