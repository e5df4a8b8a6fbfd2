import pytest
import klayout.db as db

from analysis import cap_check

CASES = "tests/cases/cap"


def test_mim_units_and_hand_value():
    text = open(f"{CASES}/extracted.spice").read()
    assert cap_check.mim_units(text, "C1") == [(15.66, 15.66), (20.0, 10.0)]
    assert cap_check.mim_units(text, "C2") == [(15.66, 15.66)]
    expected = 2e-15 * 15.81 * 15.81 + 2e-15 * 20.15 * 10.15
    assert cap_check.mim_hand(cap_check.mim_units(text, "C1")) == pytest.approx(expected)


def test_no_units_fails():
    with pytest.raises(cap_check.CapError):
        cap_check.mim_hand([])


def test_unit_without_size_fails():
    with pytest.raises(cap_check.CapError):
        cap_check.mim_units("X0 C1 VSS sky130_fd_pr__cap_mim_m3_1 w=3\n", "C1")


def test_substrate_sum():
    value = cap_check.substrate_capacitance(f"{CASES}/extracted.spice", "VSS")
    assert value == pytest.approx(38.8023e-15 + 1.2e-15)


def test_substrate_missing_or_garbled(tmp_path):
    with pytest.raises(cap_check.CapError):
        cap_check.substrate_capacitance(f"{CASES}/extracted.spice", "C2")
    bad = tmp_path / "bad.spice"
    bad.write_text("C0 VSS untied_substrate 3..1q\n")
    with pytest.raises(cap_check.CapError):
        cap_check.substrate_capacitance(bad, "VSS")
    with pytest.raises(FileNotFoundError):
        cap_check.substrate_capacitance(tmp_path / "none.spice", "VSS")


HIERARCHY = """* two units under one cell
.subckt unit TOP BOT w_10_10#
X0 TOP.t0 BOT.t0 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
R0 TOP TOP.t0 0.02
C0 TOP BOT 20f
C1 TOP w_10_10# 2f
C2 TOP.t0 w_10_10# 3f
C3 a_5_5# w_10_10# 9f
.ends

.subckt pair A B VDD
Xunit_0 A VDD w_0_100# unit
Xunit_1 B VDD w_0_100# unit
C0 A B 1.5f
C1 A.n2 w_0_100# 0.5f
C2 VDD w_0_100# -1f
C3 VDD.n1 VDD 4f
.ends
"""


def test_wiring_flattens_units_and_joins_pieces(tmp_path):
    path = tmp_path / "pair.spice"
    path.write_text(HIERARCHY)
    pairs = cap_check.wiring(path, "pair")
    expected = {
        ("A", "B"): 1.5e-15,
        ("A", "VDD"): 20e-15,
        ("B", "VDD"): 20e-15,
        ("A", "substrate"): 5.5e-15,
        ("B", "substrate"): 5e-15,
        ("VDD", "substrate"): -1e-15,
        ("Xunit_0/a_5_5#", "substrate"): 9e-15,
        ("Xunit_1/a_5_5#", "substrate"): 9e-15,
    }
    assert pairs == pytest.approx(expected)


def test_wiring_of_a_flat_netlist():
    pairs = cap_check.wiring(f"{CASES}/extracted.spice", "c_int")
    assert pairs == pytest.approx({("C1", "C2"): 7.15196e-15, ("VSS", "substrate"): 38.8023e-15 + 1.2e-15})
    with pytest.raises(cap_check.CapError):
        cap_check.wiring(f"{CASES}/extracted.spice", "c_other")


def test_wiring_table(capsys):
    assert cap_check.main(["--wiring", f"{CASES}/extracted.spice"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[3].split() == ["C1", "C2", "7.2", "fF"]
    assert lines[4].split() == ["VSS", "substrate", "40.0", "fF"]


@pytest.mark.parametrize("other,expected", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_agreement_limit_both_sides(other, expected):
    assert cap_check.agree(1.0, other, 0.10) is expected


def test_agreement_refuses_non_positive():
    with pytest.raises(cap_check.CapError):
        cap_check.agree(1.0, 0.0, 0.1)


def test_plate_from_layout(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("plate")
    cell.shapes(layout.layer(70, 20)).insert(db.Box(0, 0, 10000, 20000))
    path = tmp_path / "plate.gds"
    layout.write(str(path))
    area, perimeter, value = cap_check.plate_hand(path, "plate")
    assert (area, perimeter) == pytest.approx((200.0, 60.0))
    assert value == pytest.approx(200 * 12.37e-18 + 60 * 40.99e-18)


def test_plate_unreadable(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(cap_check.CapError):
        cap_check.plate_hand(path)


def test_simulated_plain_capacitors(tmp_path):
    values = cap_check.simulated(f"{CASES}/two_caps.spice", "pair", ["A", "B"], tmp_path)
    assert values["A"] == pytest.approx(1.5e-12, rel=1e-3)
    assert values["B"] == pytest.approx(3.0e-12, rel=1e-3)
    with pytest.raises(cap_check.CapError):
        cap_check.simulated(f"{CASES}/two_caps.spice", "pair", ["Z"], tmp_path)


def test_c_int_against_hand_calculation(tmp_path):
    assert cap_check.main(["--run", str(tmp_path)]) == 0
