import pathlib

import pytest

from benches import supply_post
from ring_records import command as run_script
from ring_records import assert_fails, parse, printed, ring

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "supply_post.py"
SUPPLIES = [3.0, 3.3, 3.6]
F_LOW = 45.7e3                    # Hz at the lowest supply
IO = 20e-9


def records(folder, changes=(0.0, 0.0), dead=(), supplies=SUPPLIES):
    frequencies = [F_LOW] + [F_LOW * (1 + change / 100) for change in changes]
    return [ring(folder, f"supply_{point}.txt", frequency, IO, vdd=supply,
                 decay=0.2 if point in dead else 0.0)
            for point, (supply, frequency) in enumerate(zip(supplies, frequencies), start=1)]


def post(paths):
    figures = printed(supply_post.main, paths)
    assert list(figures) == ["f_khz", "df_pct"]
    assert len(figures["f_khz"]) == 3 and len(figures["df_pct"]) == 2
    return figures


def command(*arguments, folder=None):
    return run_script(SCRIPT, *arguments, folder=folder)


# CHANGE AGAINST THE LOWEST SUPPLY
@pytest.mark.parametrize("change", [-5.1, -4.9, 4.9, 5.1])
def test_change_on_either_side_of_limit(tmp_path, change):
    printed = post(records(tmp_path, (change, change)))["df_pct"]
    assert printed == pytest.approx([change] * 2, abs=0.01)
    assert all((abs(value) > 5) == (abs(change) > 5) for value in printed)


@pytest.mark.parametrize("changes", [(3.0, -4.0), (-4.0, 3.0)])
def test_supplies_in_order(tmp_path, changes):
    figures = post(records(tmp_path, changes))
    assert figures["df_pct"] == pytest.approx(changes, abs=0.01)
    assert figures["f_khz"][0] == pytest.approx(F_LOW / 1e3, rel=1e-4)


def test_reference_is_the_lowest_supply(tmp_path):
    # a sense error (reference at the top) would print -2.9 % and -2.9 % here
    figures = post(records(tmp_path, (1.0, 3.0)))
    assert figures["df_pct"] == pytest.approx([1.0, 3.0], abs=0.01)


# DEAD RUNS
def test_dead_reference(tmp_path):
    figures = post(records(tmp_path, dead=(1,)))
    assert figures["f_khz"][0] == 0.0
    assert figures["df_pct"] == [100.0, 100.0]


@pytest.mark.parametrize("point", [2, 3])
def test_dead_supply(tmp_path, point):
    figures = post(records(tmp_path, (2.0, 2.0), dead=(point,)))
    expected = [2.0, 2.0]
    expected[point - 2] = 100.0
    assert figures["df_pct"] == pytest.approx(expected, abs=0.01)


# BROKEN INPUT
def test_supplies_out_of_order_fail(tmp_path):
    result = command(*records(tmp_path, supplies=[3.0, 3.6, 3.3]))
    assert_fails(result, "do not increase")


def test_record_without_supply_fails(tmp_path):
    paths = records(tmp_path)
    ring(tmp_path, "supply_2.txt", F_LOW, IO)
    result = command(*paths)
    assert_fails(result, "no vector vdd")


def test_missing_record_fails(tmp_path):
    records(tmp_path)
    (tmp_path / "supply_3.txt").unlink()
    for result in (command(folder=tmp_path), command(*sorted(tmp_path.iterdir())), command()):
        assert_fails(result)


def test_garbled_record_fails(tmp_path):
    paths = records(tmp_path)
    text = paths[0].read_text()
    paths[0].write_text(text[: len(text) // 2] + "\n 3.1e-04  3.0e-08  x\n")
    result = command(folder=tmp_path)
    assert_fails(result)


def test_reads_signoff_dir(tmp_path):
    records(tmp_path, (0.5, 1.0))
    result = command(folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["df_pct"] == pytest.approx([0.5, 1.0], abs=0.01)
