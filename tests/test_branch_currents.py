import concurrent.futures
import math
import pathlib
import re

import numpy as np
import pytest

from analysis import branch_currents, spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "branch_currents"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"


def case(name):
    return branch_currents.Netlist.read(CASES / name)


def point(netlist, log):
    result = branch_currents.read_point((CASES / log).read_text(), netlist)
    result["groups"] = branch_currents.groups(netlist.mos, result["currents"])
    return result


# NETLIST
def test_schematic_flattens_to_extraction_names():
    schematic = case("schematic.spice")
    paths = {device.path: device.nets for device in schematic.mos}
    assert paths["xi1.xa"] == ("outi", "io", "xi1_n", "vss")
    assert paths["xi2.xb"] == ("xi2_n", "io", "vss", "vss")
    assert schematic.probes()["xi1.xa"] == f"@m.xdut.xi1.xa.m{NFET}[id]"
    assert schematic.voltages()["xi1_n"] == "v(xdut.xi1.n)"
    assert "vss" not in schematic.voltages()
    assert [device.path for device in schematic.devices if device not in schematic.mos] == ["xc1"]


def test_extraction_drops_wiring_capacitors_and_keeps_mim():
    extracted = case("extracted.spice")
    assert extracted.capacitors == 2
    assert "Cw" not in extracted.text
    assert "X6 OUTI VSS sky130_fd_pr__cap_mim_m3_1" in extracted.text
    assert extracted.voltages()["xi1_n"] == "v(xdut.xi1_n)"


def test_both_sides_form_the_same_groups():
    schematic, extracted = case("schematic.spice"), case("extracted.spice")
    assert set(map(branch_currents.group_key, schematic.mos)) == set(map(branch_currents.group_key, extracted.mos))
    assert len(extracted.mos) == 6 and len(schematic.mos) == 5


def test_swapped_drain_and_split_device_sum_like_the_schematic(capsys):
    schematic, extracted = case("schematic.spice"), case("extracted.spice")
    first, second = point(schematic, "schematic_op.txt"), point(extracted, "extracted_op.txt")
    swapped = (NFET, ("outi", "xi1_n"), "io", "vss")
    split = (NFET, ("outq", "xi2_n"), "io", "vss")
    assert first["groups"][swapped] == pytest.approx(1e-8) and second["groups"][swapped] == pytest.approx(1.0001e-8)
    assert second["groups"][split] == pytest.approx(1e-8)
    assert branch_currents.report("case", ("schematic", "extracted"), first, second)
    assert "0 differ" in capsys.readouterr().out


@pytest.mark.parametrize("name,message", [
    ("garbled_parameter.spice", "parameter 'w=4x' is not a number"),
    ("trailing_word.spice", "cannot read 'trailing'"),
    ("three_nodes.spice", "3 nodes for a MOS device"),
    ("resistor.spice", "element 'R1' is not read"),
    ("unknown_model.spice", "unknown model pear"),
    ("no_ends.spice", "subcircuit osc_core has no .ends"),
    ("ports_swapped.spice", "osc_core ports vdd vss io outq outi"),
    ("garbled_capacitor.spice", "cannot read capacitor"),
])
def test_garbled_netlist_fails(name, message):
    with pytest.raises(branch_currents.NetlistError, match=re.escape(message)):
        case(name)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        branch_currents.Netlist.read(tmp_path / "osc_core.spice")
    assert branch_currents.main(["--schematic", str(CASES / "schematic.spice"),
                                 "--extracted", str(tmp_path / "osc_core.spice"), "--runs", str(tmp_path)]) == 2


# NGSPICE OUTPUT
def test_garbled_output_fails():
    with pytest.raises(ValueError, match="is not a number"):
        point(case("schematic.spice"), "garbled_op.txt")


def test_missing_or_repeated_print_fails():
    schematic = case("schematic.spice")
    lines = (CASES / "schematic_op.txt").read_text().splitlines()
    missing = "\n".join(line for line in lines if not line.startswith("v(xdut.xi2.n)"))
    with pytest.raises(ValueError, match=re.escape("not printed: v(xdut.xi2.n)")):
        branch_currents.read_point(missing, schematic)
    repeated = "\n".join(lines + ["i(voq) = 1.000000e-08"])
    with pytest.raises(ValueError, match="printed twice"):
        branch_currents.read_point(repeated, schematic)


def test_kit_spinit_without_behavior_line_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "spice_init", lambda root=None: "set ng_nomodcheck\n")
    with pytest.raises(RuntimeError, match="ngbehavior=hsa"):
        branch_currents.run_deck(tmp_path, "* deck\n.control\nop\n.endc\n.end\n")


# COMPARISON
@pytest.mark.parametrize("first,second", [(100e-9, 98.99e-9), (98.99e-9, 100e-9)])
def test_just_past_one_percent_differs(first, second):
    assert branch_currents.differs(first, second)
    comparison = branch_currents.compare({"a": first}, {"a": second})
    assert not branch_currents.passes(comparison) and len(comparison.differing) == 1


@pytest.mark.parametrize("first,second", [(100e-9, 99.01e-9), (99.01e-9, 100e-9), (-100e-9, -99.01e-9)])
def test_just_inside_one_percent_passes(first, second):
    assert branch_currents.passes(branch_currents.compare({"a": first}, {"a": second}))


@pytest.mark.parametrize("first,second", [(0.0, 21e-12), (21e-12, 0.0), (-10.5e-12, 10.5e-12)])
def test_small_group_just_past_floor_differs(first, second):
    assert branch_currents.differs(first, second)


@pytest.mark.parametrize("first,second", [(0.0, 19e-12), (19e-12, 0.0)])
def test_small_group_inside_floor_passes(first, second):
    assert not branch_currents.differs(first, second)


def test_opposite_signs_differ():
    assert branch_currents.differs(10e-9, -10e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_group_in_either_order(order):
    first = {"a": 10e-9, "b": 50e-9, "c": 1e-12}
    second = {"a": 10.05e-9, "b": 50.1e-9, "c": 5e-12}
    if order:
        first, second = second, first
    worst = branch_currents.compare(first, second).worst
    assert worst[0] == "a" and worst[3] == pytest.approx(0.05 / 0.1005, rel=1e-6)


@pytest.mark.parametrize("side", [0, 1])
def test_group_on_one_side_only_fails(side):
    values = [{"a": 1e-9, "b": 2e-9}, {"a": 1e-9}]
    if side:
        values.reverse()
    comparison = branch_currents.compare(*values)
    assert comparison.one_sided == [("b", side)]
    assert not branch_currents.passes(comparison)


def test_nothing_in_common_fails():
    assert not branch_currents.passes(branch_currents.compare({}, {}))


def test_non_finite_value_fails():
    with pytest.raises(ValueError):
        branch_currents.compare({"a": math.nan}, {"a": 1e-9})


def test_report_lists_every_differing_and_missing_group(capsys):
    key = (NFET, ("a1", "vss"), "x1", "vss")
    other = (NFET, ("b1", "vss"), "b1", "vss")
    base = {"terminals": {"supply": 1e-6}, "voltages": {"a1": 0.6}}
    good = branch_currents.report("case", ("schematic", "extracted"),
                                  {**base, "groups": {key: 10e-9, other: 1e-9}}, {**base, "groups": {key: 11e-9}})
    output = capsys.readouterr().out
    assert not good
    assert "nfet_g5v0d10v5 a1/vss g=x1 b=vss" in output and "nfet_g5v0d10v5 b1/vss g=b1 b=vss" in output
    assert "missing" in output


# OSCILLATION
def record(amplitude, cycles=12, frequency=40e3):
    time = np.linspace(0, cycles / frequency, cycles * 200 + 1)
    outi = 10e-9 + amplitude * np.sin(2 * np.pi * frequency * time)
    return {"time": time, "outi": outi, "io": np.full(time.size, 20e-9)}


def test_oscillation_figures():
    figures = branch_currents.oscillation(record(5e-9))
    assert figures["f_hz"] == pytest.approx(40e3, rel=1e-4)
    assert figures["swing"] == pytest.approx(10e-9, rel=1e-3)


def test_dead_output_fails():
    with pytest.raises(ValueError, match="does not oscillate"):
        branch_currents.oscillation(record(0.0))


def test_too_few_cycles_fail():
    with pytest.raises(ValueError, match="does not oscillate"):
        branch_currents.oscillation(record(5e-9, cycles=4))


# SIMULATION
def test_schematic_matches_extraction_and_behaviors(tmp_path):
    assert branch_currents.EXTRACTED.is_file(), "build/reduced/osc_core.spice is missing, run make reduced"
    good, results = branch_currents.check(branch_currents.Netlist.read(branch_currents.SCHEMATIC),
                                          branch_currents.Netlist.read(branch_currents.EXTRACTED), tmp_path)
    assert good
    assert results["schematic"]["terminals"]["supply"] > 10 * branch_currents.IO


def test_finger_count_form_differs_without_behavior(tmp_path):
    # w=N*unit nf=N simulates unlike N fingers once ngbehavior=hsa is gone,
    # which the comparison must catch
    text = branch_currents.SCHEMATIC.read_text()
    folded, count = re.subn(r"\bw=(\S+) l=(\S+) mult=(\d+) m=\3\b",
                            lambda match: f"w={float(match.group(1)) * int(match.group(3)):g} "
                                          f"l={match.group(2)} nf={match.group(3)}", text)
    assert count > 50
    netlist = branch_currents.Netlist(folded, "folded")
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        first, second = pool.map(lambda behavior: branch_currents.operating_point(
            tmp_path / str(behavior), netlist, behavior), (True, False))
    assert not branch_currents.passes(branch_currents.compare(first["groups"], second["groups"]))
