import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/magic/sky130A.magicrc"


def run_calls(calls, build, leafdir=None):
    environment = dict(os.environ, EIS_ROOT=str(ROOT), EIS_BUILD=str(build),
                       EIS_CALLS=calls, EIS_SCRIPT=str(CASES / "eis_call.tcl"))
    if leafdir is not None:
        environment["EIS_LEAFDIR"] = str(leafdir)
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(ROOT / "scripts/magic_run.tcl")],
        cwd=build, env=environment, capture_output=True, text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


def run_mirror(arguments, build, leafdir=None):
    return run_calls("mirror " + arguments, build, leafdir)


def call_error(calls, tmp_path):
    code, output = run_calls(calls, tmp_path)
    assert code != 0, output
    lines = [line for line in output.splitlines() if line.startswith("EIS-ERROR: ")]
    assert lines, output
    return lines[0][len("EIS-ERROR: "):]


def mirror_error(arguments, tmp_path, leafdir=None):
    code, output = run_mirror(arguments, tmp_path, leafdir)
    assert code != 0, output
    lines = [line for line in output.splitlines() if line.startswith("EIS-ERROR: ")]
    assert lines, output
    return lines[0][len("EIS-ERROR: "):]


def mirror_build(arguments, build):
    build.mkdir(parents=True, exist_ok=True)
    code, output = run_mirror(arguments, build)
    assert code == 0, output
    assert "EIS-BUILT: " in output, output
    return output


def layouts_equal(first, second):
    import klayout.db as db
    layouts = []
    for path in (first, second):
        layout = db.Layout()
        layout.read(str(path))
        layouts.append(layout)
    flags = db.LayoutDiff.Verbose * 0 | db.LayoutDiff.SmartCellMapping
    return db.LayoutDiff().compare(layouts[0], layouts[1], flags)


# ARGUMENT ERRORS

MIR_IO = "-name mir_io -dev nfet_g5v0d10v5 -ratio {1 1 2} -grid 4x2 -dummies 1"
NFET = "-name m -dev nfet_g5v0d10v5"
CAP = "caparray -name c -unit cap_mim_m3_1"
BLOCK = "block -name b -ports {VDD VSS A}"
DEVICES = "devices -block b -name g -dev nfet_g5v0d10v5"

# one row per error: the calls, and a part of the message that names the value
ERRORS = [
    ("mirror -name m -dev nokit -ratio {1 1 2} -grid 4x2", "unknown device 'nokit'"),
    (f"mirror {NFET} -ratio {{1 1 2 5}} -grid 4x2", "{1 1 2 5} has 9 units, which do not fill grid 4x2 (8 slots)"),
    (f"mirror {NFET} -ratio {{1 2}} -grid 4x2", "{1 2} has 3 units"),
    (f"mirror {NFET} -ratio {{1 0 2}} -grid 4x2", "ratio entry '0'"),
    (f"mirror {NFET} -ratio {{1 -1 2}} -grid 4x2", "ratio entry '-1'"),
    (f"mirror {NFET} -ratio {{1 1.5 2}} -grid 4x2", "ratio entry '1.5'"),
    (f"mirror {NFET} -ratio {{1 two 2}} -grid 4x2", "ratio entry 'two'"),
    (f"mirror {NFET} -ratio {{1 1 2}} -grid 4by2", "malformed grid '4by2'"),
    (f"mirror {NFET} -ratio {{1 1 2}} -grid 4x", "malformed grid '4x'"),
    (f"mirror {NFET} -ratio {{1 1 2}} -grid 0x2", "malformed grid '0x2'"),
    (f"mirror {NFET} -ratio {{1 1 2}} -grid x2", "malformed grid 'x2'"),
    (f"mirror {NFET} -ratio {{1 1 2}} -grid 4x2x1", "malformed grid '4x2x1'"),
    ("mirror -dev nfet_g5v0d10v5 -ratio {1 1 2} -grid 4x2", "-name is required"),
    ("mirror -name 1mir -dev nfet_g5v0d10v5 -ratio {1 1 2} -grid 4x2", "'1mir'"),
    ("mirror " + MIR_IO + " -rows 2", "unknown option '-rows'"),
    ("mirror -name m -dev", "options come in pairs"),
    (f"mirror {NFET} -ratio {{1 1 2}} -grid 4x2 -dummies -1", "dummy count '-1'"),
    ("pair -name p -dev nokit -pattern {ABBA BAAB}", "unknown device 'nokit'"),
    ("pair -name p -dev nfet_g5v0d10v5 -pattern {ABBA BABB}", "'BABB' has 1 A and 3 B"),
    ("pair -name p -dev nfet_g5v0d10v5 -pattern {ABBA BA}", "'BA' has 2 units, the first row has 4"),
    ("pair -name p -dev nfet_g5v0d10v5 -pattern {ABBA ABCA}", "'ABCA' may hold only the letters A and B"),
    ("pair -name p -dev nfet_g5v0d10v5 -pattern {ABBA abba}", "'abba' may hold only the letters A and B"),
    ("pair -name p -dev nfet_g5v0d10v5 -pattern {ABBA AB-A}", "'AB-A' may hold only the letters A and B"),
    ("pair -name p -dev nfet_g5v0d10v5", "-pattern is required"),
    ("mirror " + MIR_IO + "; ring -cell mir_io -type nwell", "unknown ring type 'nwell'"),
    ("ring -type ptap", "-cell is required"),
    ("ring -cell osc_core -type ptap", "cell 'osc_core' has not been built"),
    ("mirror -name mir_p -dev pfet_g5v0d10v5 -ratio {1 3} -grid 4x2; ring -cell mir_p -type ptap",
     "has no VSS port for a ptap ring"),
    (f"{CAP} -count 6 -centroid {{A B}}", "6 units do not split evenly"),
    (f"{CAP} -count 8 -centroid {{A A}}", "{A A} repeat a letter"),
    (f"{CAP} -count 12 -centroid {{A B C}}", "names 3 capacitors"),
    ("caparray -name c -unit nokit -count 8 -centroid {A B}", "unit 'nokit' is not a MiM device"),
    ("caparray -name c -unit nfet_g5v0d10v5 -count 8 -centroid {A B}", "unit 'nfet_g5v0d10v5' is not a MiM device"),
    ("caparray -name c -unit cap_mim_m4_2 -count 8 -centroid {A B}", "unit 'cap_mim_m4_2' is not a MiM device"),
    (f"{CAP} -count 5 -centroid {{A}}", "5 units do not split evenly over two rows and the capacitors {A}"),
    (f"{CAP} -count 8 -centroid {{A B}} -nets {{C1 x}}", "-nets needs -block"),
    (f"{BLOCK}; {CAP} -count 8 -centroid {{A B}} -block b -nets {{C1 x C2 y}}", "-nets gives no net for port VSS"),
    ("lef c_int", "cell 'c_int' has not been built"),
    ("netlist c_int", "cell 'c_int' has not been built"),
    ("netlist", "a cell name is required"),
    ("block -ports {A B}", "-name is required"),
    ("block -name b -ports {A B A}", "ports {A B A} repeat a name"),
    ("block -name b -ports {A 2B}", "net name '2B'"),
    (f"{DEVICES} -grid 2x1 -devices {{{{A A VSS 2}}}}", "no block 'b'"),
    (f"{BLOCK}; devices -name g -dev nfet_g5v0d10v5 -grid 2x1 -devices {{{{A A VSS 2}}}}", "-block is required"),
    (f"{BLOCK}; {DEVICES} -grid 2x1 -devices {{{{A A VSS}}}}", "'A A VSS' must be {DRAIN GATE SOURCE UNITS}"),
    (f"{BLOCK}; {DEVICES} -grid 2x1 -devices {{{{A 1x VSS 2}}}}", "net name '1x'"),
    (f"{BLOCK}; {DEVICES} -grid 2x1 -devices {{{{A A VSS 0}}}}", "unit count '0'"),
    (f"{BLOCK}; {DEVICES} -grid 2x1 -devices {{{{A A VSS 3}}}}", "3 = 3 units do not fit grid 2x1 (2 slots)"),
    (f"{BLOCK}; {DEVICES} -grid 2x1 -devices {{{{A A VSS 2}}}}; {DEVICES} -grid 2x1 -devices {{{{A A VSS 2}}}}",
     "block 'b' already has a group 'g'"),
    (f"{BLOCK}; {DEVICES} -grid 27x1 -devices {{" + " ".join(f"{{A A VSS 1}}" for _ in range(27)) + "}",
     "27 devices in one group, at most 26"),
    (f"{BLOCK}; mirror -block b -name m -dev nfet_g5v0d10v5 -ratio {{1 1}} -grid 2x1 -nets {{D1 A D2 B G A}}",
     "-nets gives no net for port S"),
    (f"{BLOCK}; mirror -block b -name m -dev nfet_g5v0d10v5 -ratio {{1 1}} -grid 2x1 -nets {{D1 A D2 B G A S VSS D3 C}}",
     "-nets names 'D3', which is no port here"),
    ("mirror -name m -dev nfet_g5v0d10v5 -ratio {1 1} -grid 2x1 -nets {D1 A}", "-nets needs -block"),
    ("assemble -block b", "no block 'b'"),
    (f"{BLOCK}; assemble -block b", "block 'b' has no groups"),
    (f"{BLOCK}; {DEVICES} -grid 2x1 -devices {{{{A A VSS 2}}}}; assemble -block b -bands {{{{g h}}}}",
     "band {g h} names 'h', which is no group of 'b'"),
    (f"{BLOCK}; {DEVICES} -grid 2x1 -devices {{{{A A VSS 2}}}}; assemble -block b -bands {{g g}}",
     "group 'g' stands in more than one band"),
    (f"{BLOCK}; {DEVICES} -grid 2x1 -devices {{{{A A VSS 2}}}}; devices -block b -name h -dev nfet_g5v0d10v5 "
     "-grid 2x1 -devices {{VDD A VSS 2}}; assemble -block b -bands {g}", "group 'h' stands in no band"),
    (f"{BLOCK}; {DEVICES} -grid 2x1 -devices {{{{A A VSS 2}}}}; devices -block b -name h -dev pfet_g5v0d10v5 "
     "-grid 2x1 -devices {{VDD A VDD 2}}; assemble -block b -bands {{g h}}", "groups of a band must share device and row count"),
    (f"{BLOCK}; {DEVICES} -grid 2x1 -devices {{{{A A VSS 2}}}}; devices -block b -name h -dev nfet_g5v0d10v5 "
     "-grid 1x2 -devices {{VDD A VSS 2}}; assemble -block b -bands {{g h}}", "groups of a band must share device and row count"),
    (f"{BLOCK}; {CAP} -count 4 -centroid {{A}} -block b -nets {{C1 A VSS VSS}}; {DEVICES} -grid 2x1 "
     "-devices {{VDD A VSS 2}}; assemble -block b -bands {c g}", "a band of cells must stand on a band of devices"),
    (f"{BLOCK}; {CAP} -count 4 -centroid {{A}} -block b -nets {{C1 A VSS VSS}}; {DEVICES} -grid 2x1 "
     "-devices {{VDD A VSS 2}}; assemble -block b -bands {{g c}}", "a band holds either groups of devices or built cells"),
    (f"{BLOCK}; {DEVICES} -grid 2x1 -devices {{{{A A VSS 2}}}}; assemble -block b", "port VDD meets no device or cell"),
    (f"{BLOCK}; {DEVICES} -grid 2x1 -devices {{{{A A VSS 1}} {{VDD A VSS 1}}}}; assemble -block b -sensitive {{x}}",
     "sensitive net x meets no device or cell"),
]


@pytest.mark.parametrize("calls,expected", ERRORS, ids=[f"{call[:40]}" for call, _ in ERRORS])
def test_argument_error(tmp_path, calls, expected):
    assert expected in call_error(calls, tmp_path)


def test_missing_leaf(tmp_path):
    empty = tmp_path / "noleaves"
    empty.mkdir()
    message = mirror_error(MIR_IO, tmp_path, leafdir=empty)
    assert "no leaf cell" in message


def test_garbled_leaf(tmp_path):
    message = mirror_error(MIR_IO, tmp_path, leafdir=CASES / "leaf_garbled")
    assert "has no FIXED_BBOX" in message


# BUILDS

def test_ratio_fills_grid_exactly(tmp_path):
    output = mirror_build("-name full -dev nfet_g5v0d10v5 -ratio {1 1 2 4} -grid 4x2 -dummies 1", tmp_path)
    assert "units 1+1+2+4 on grid 4x2" in output
    assert (tmp_path / "gds" / "full.gds").stat().st_size > 0


def test_two_builds_give_the_same_layout(tmp_path):
    mirror_build(MIR_IO, tmp_path / "first")
    mirror_build(MIR_IO, tmp_path / "second")
    mirror_build("-name mir_io -dev nfet_g5v0d10v5 -ratio {1 1 2} -grid 4x2 -dummies 2", tmp_path / "wider")
    first = tmp_path / "first" / "gds" / "mir_io.gds"
    assert layouts_equal(first, tmp_path / "second" / "gds" / "mir_io.gds")
    assert not layouts_equal(first, tmp_path / "wider" / "gds" / "mir_io.gds")


def test_a_rebuild_in_the_same_folder_draws_afresh(tmp_path):
    mirror_build(MIR_IO, tmp_path / "once")
    mirror_build("-name mir_io -dev nfet_g5v0d10v5 -ratio {1 1 2} -grid 4x2 -dummies 2", tmp_path / "twice")
    mirror_build(MIR_IO, tmp_path / "twice")
    assert layouts_equal(tmp_path / "once" / "gds" / "mir_io.gds", tmp_path / "twice" / "gds" / "mir_io.gds")


def test_mir_io_placement(tmp_path):
    output = mirror_build(MIR_IO, tmp_path)
    rows = [line.split()[-1] for line in output.splitlines() if line.startswith("eis::mirror: mir_io row ")]
    assert rows == ["CACB", "BCAC"]


# CENTROID

def centroid_cases():
    result = subprocess.run(["tclsh", str(CASES / "centroid.tcl")], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    cases = {}
    for line in result.stdout.splitlines():
        kind, _, rest = line.partition(" ")
        key, _, value = rest.partition(": ")
        cases[key] = (kind, value)
    return cases


def parse_rows(text):
    import re
    return [[int(value) for value in row.split()] for row in re.findall(r"\{([^}]*)\}", text)] or \
        [[int(value) for value in text.split()]]


def centroids(rows):
    sums = {}
    for r, row in enumerate(rows):
        for c, device in enumerate(row):
            x, y, n = sums.get(device, (0.0, 0.0, 0))
            sums[device] = (x + c, y + r, n + 1)
    return {device: (x / n, y / n, n) for device, (x, y, n) in sums.items()}


@pytest.mark.parametrize("key,columns,rows", [
    ("{2 2 4} 4x2", 4, 2), ("{4 4} 4x2", 4, 2), ("{1 2} 3x1", 3, 1), ("{8} 4x2", 4, 2)])
def test_centroid_exact(key, columns, rows):
    kind, value = centroid_cases()[key]
    assert kind == "PLACE", value
    placement = parse_rows(value)
    centre = ((columns - 1) / 2, (rows - 1) / 2)
    for device, (x, y, count) in centroids(placement).items():
        assert (x, y) == centre, (device, placement)


def test_centroid_mir_io_spreads_the_large_device():
    kind, value = centroid_cases()["{2 2 4} 4x2"]
    placement = parse_rows(value)
    assert placement == [[1, 2, 0, 2], [2, 0, 2, 1]]


def test_centroid_counts_kept():
    for key, (kind, value) in centroid_cases().items():
        if kind != "PLACE":
            continue
        counts = [int(v) for v in key.split("}")[0].strip("{").split()]
        placement = parse_rows(value)
        found = centroids(placement)
        assert [found[d][2] for d in range(len(counts))] == counts, key


def test_centroid_total_mismatch_fails():
    kind, value = centroid_cases()["{2 2} 4x2"]
    assert kind == "ERROR" and "4 units for 8 slots" in value


def test_pfet_mirror_is_drc_clean(tmp_path):
    mirror_build("-name mir_p -dev pfet_g5v0d10v5 -ratio {1 3} -grid 4x2 -dummies 1", tmp_path / "build")
    environment = dict(os.environ, EIS_CELL="mir_p", EIS_SCRIPT=str(ROOT / "scripts/drc.tcl"))
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(ROOT / "scripts/magic_run.tcl")],
        cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=600)
    report = (tmp_path / "build" / "drc" / "mir_p.txt").read_text()
    assert result.returncode == 0, report
    assert report.strip().endswith("mir_p: 0 DRC errors")


# PAIR

def test_pair_builds_rows_top_first(tmp_path):
    code, output = run_calls("pair -name p -dev nfet_g5v0d10v5 -pattern {AABB BBAA}", tmp_path)
    assert code == 0, output
    rows = [line.split()[-1] for line in output.splitlines() if line.startswith("eis::pair: p row ")]
    assert rows == ["AABB", "BBAA"]


# RING

def test_ringed_mirror_passes_the_ring_check(tmp_path):
    code, output = run_calls("mirror " + MIR_IO + "; ring -cell mir_io -type ptap", tmp_path)
    assert code == 0, output
    import sys
    sys.path.insert(0, str(ROOT / "tools"))
    import ring_check
    assert "closed ptap ring around 12 devices" in ring_check.check(tmp_path / "gds" / "mir_io.gds", "ptap")


# CAPACITOR ARRAY

C_INT = "caparray -name c_int -unit cap_mim_m3_1 -count 8 -centroid {A B} -bottom VDD"


def test_caparray_rows(tmp_path):
    code, output = run_calls(C_INT, tmp_path)
    assert code == 0, output
    rows = [line.split()[-1] for line in output.splitlines() if line.startswith("eis::caparray: c_int row ")]
    assert rows == ["BBAA", "AABB"]


# VIEWS

def test_netlist_and_lef_of_a_built_cell(tmp_path):
    code, output = run_calls(C_INT + "; netlist c_int; lef c_int", tmp_path)
    assert code == 0, output
    netlist = (tmp_path / "netlist" / "c_int.spice").read_text()
    assert ".subckt c_int C1 C2 VDD" in netlist
    assert netlist.count("sky130_fd_pr__cap_mim_m3_1") == 8
    lef = (tmp_path / "lef" / "c_int.lef").read_text()
    assert lef.startswith("# Generated by eis::lef")
    assert all(f"PIN {pin}" in lef for pin in ("C1", "C2", "VDD"))


# BLOCKS

BLK = ("block -name blk -ports {VDD VSS A B}; "
       "mirror -block blk -name mir -dev nfet_g5v0d10v5 -ratio {1 1} -grid 2x2 -nets {D1 A D2 B G A S VSS}; "
       "devices -block blk -name src -dev pfet_g5v0d10v5 -grid 3x1 -devices {{A VSS VDD 1} {B VSS VDD 1}}; "
       "caparray -block blk -name cap -unit cap_mim_m3_1 -count 2 -centroid {L} -nets {C1 B VSS VSS}; "
       "assemble -block blk -sensitive {B}")


def run_magic(script, cwd, **variables):
    environment = dict(os.environ, EIS_SCRIPT=str(script), **variables)
    return subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(ROOT / "scripts/magic_run.tcl")],
        cwd=cwd, env=environment, capture_output=True, text=True, timeout=600)


def test_block_builds_and_reports_its_dummies(tmp_path):
    (tmp_path / "build").mkdir()
    code, output = run_calls(BLK, tmp_path / "build")
    assert code == 0, output
    assert "eis::devices: src row 0 BA-" in output
    assert "blk has 4 dummy fingers of nfet_g5v0d10v5" in output
    assert "blk has 3 dummy fingers of pfet_g5v0d10v5" in output
    assert "eis::caparray: blk_cap row 0 L" in output


def test_block_matches_its_schematic_and_is_drc_clean(tmp_path):
    build = tmp_path / "build"
    build.mkdir()
    code, output = run_calls(BLK + "; netlist blk", build)
    assert code == 0, output
    netlist = build / "netlist" / "blk.spice"
    assert netlist.read_text().splitlines()[2].split() == [".subckt", "blk", "VDD", "VSS", "A", "B"]
    report = tmp_path / "lvs.txt"
    setup = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/netgen/sky130A_setup.tcl"
    subprocess.run(["netgen", "-batch", "lvs", f"{netlist} blk", f"{CASES / 'block' / 'blk.spice'} blk", str(setup),
                    str(report)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    text = report.read_text()
    assert "Netlists match uniquely." in text.splitlines() and "Property errors were found" not in text
    result = run_magic(ROOT / "scripts/drc.tcl", tmp_path, EIS_CELL="blk")
    drc = (build / "drc" / "blk.txt").read_text()
    assert result.returncode == 0, drc
    assert drc.strip().endswith("blk: 0 DRC errors")


def test_lef_keeps_its_header_behind_another_jobs_lock(tmp_path):
    build = tmp_path / "build"
    build.mkdir()
    code, output = run_calls(C_INT, build)
    assert code == 0, output
    hold = tmp_path / "hold.tcl"
    hold.write_text(f"addpath {build / 'mag'}\nload c_int -silent\nputs HELD\nflush stdout\nafter 20000\n")
    holder = subprocess.Popen(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(hold)],
        cwd=tmp_path, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    try:
        for line in holder.stdout:
            if "HELD" in line:
                break
        code, output = run_calls("lef c_int", build)
    finally:
        holder.kill()
        holder.wait()
    assert code == 0, output
    assert (build / "lef" / "c_int.lef").read_text().splitlines()[1] == "VERSION 5.7 ;"
