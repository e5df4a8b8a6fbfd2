import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TECH = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
PORTS = {
    "mir_io": "D1 D2 D3 G S VSS",
    "tl_loop": "DA DB GA GB S VSS",
    "c_int": "C1 C2 VDD",
    "osc_core": "VDD VSS IO OUTI OUTQ",
}


def read_lefs(paths):
    environment = dict(os.environ, EIS_TECH_LEF=str(TECH), EIS_LEFS=" ".join(str(path) for path in paths))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "tests/cases/read_lef.tcl")],
                            env=environment, capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def masters(output):
    found = {}
    for line in output.splitlines():
        if line.startswith("MASTER "):
            words = line.split()
            found[words[1]] = (float(words[2]), float(words[3]), " ".join(sorted(words[4:])))
    return found


def test_openroad_reads_every_view():
    views = sorted((ROOT / "views").glob("*.lef"))
    assert {path.stem for path in views} == set(PORTS)
    code, output = read_lefs(views)
    assert code == 0, output
    assert "[ERROR" not in output, output
    found = masters(output)
    for name, ports in PORTS.items():
        assert name in found, output
        assert found[name][2] == " ".join(sorted(ports.split())), found[name]
        assert found[name][0] > 0 and found[name][1] > 0


def test_openroad_refuses_a_garbled_view(tmp_path):
    bad = tmp_path / "bad.lef"
    bad.write_text((ROOT / "views/c_int.lef").read_text().replace("END C1", "END C9"))
    code, output = read_lefs([bad])
    assert code != 0 or "[ERROR" in output or "c_int" not in masters(output)
