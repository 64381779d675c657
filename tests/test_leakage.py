"""Leakage current of a netlist from a Liberty view."""

import subprocess
import sys
from pathlib import Path

import pytest

from gavot import leakage

CASES = Path(__file__).parent / "cases" / "leakage"
ROOT = Path(__file__).resolve().parent.parent


def tiny_view(text=None):
    return leakage.view(leakage.parse_liberty(text or (CASES / "tiny.lib").read_text()))


def test_known_sum_at_the_view_voltage():
    name, voltage, temperature, cells = tiny_view()
    assert (name, voltage, temperature) == ("tiny_tt_025C_1v50", 1.5, 25.0)
    counts = leakage.netlist_cells((CASES / "tiny.v").read_text())
    assert counts == {"tiny_inv": 2, "tiny_nand": 1, "tiny_flop": 1}
    # 2 x 3 + 12 + 45 nW at 1.5 V; the state-dependent 100 nW of tiny_inv is not the cell's figure
    assert leakage.leakage_na(counts, voltage, cells) == pytest.approx(42.0, rel=1e-9)


@pytest.mark.parametrize("unit, current", [("1nW", 42.0), ("10pW", 0.42), ("1uW", 42000.0)])
def test_power_unit(unit, current):
    text = (CASES / "tiny.lib").read_text().replace('"1nW"', f'"{unit}"')
    _, voltage, _, cells = tiny_view(text)
    counts = leakage.netlist_cells((CASES / "tiny.v").read_text())
    assert leakage.leakage_na(counts, voltage, cells) == pytest.approx(current, rel=1e-9)


def test_voltage_divides():
    text = (CASES / "tiny.lib").read_text().replace("nom_voltage : 1.5;", "nom_voltage : 3.0;")
    _, voltage, _, cells = tiny_view(text)
    counts = leakage.netlist_cells((CASES / "tiny.v").read_text())
    assert leakage.leakage_na(counts, voltage, cells) == pytest.approx(21.0, rel=1e-9)


def test_cell_missing_from_the_liberty_fails():
    _, voltage, _, cells = tiny_view()
    counts = leakage.netlist_cells((CASES / "missing_cell.v").read_text())
    with pytest.raises(leakage.LibertyError, match="tiny_xor"):
        leakage.leakage_na(counts, voltage, cells)


@pytest.mark.parametrize("case, message", [
    ("garbled.lib", "not closed by ';'"),
    ("truncated.lib", "ends inside|not closed"),
    ("no_figure.lib", "no cell_leakage_power"),
])
def test_bad_liberty_fails(case, message):
    with pytest.raises(leakage.LibertyError, match=message):
        tiny_view((CASES / case).read_text())


def test_missing_unit_fails():
    text = (CASES / "tiny.lib").read_text().replace('leakage_power_unit : "1nW";', "")
    with pytest.raises(leakage.LibertyError, match="leakage_power_unit"):
        tiny_view(text)


def test_command_prints_each_view_and_fails_on_a_bad_one():
    print("running python3 -m gavot.leakage on the tiny cases")
    command = [sys.executable, "-m", "gavot.leakage", str(CASES / "tiny.v"), str(CASES / "tiny.lib")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "leakage_tiny_tt_025C_1v50_na = 42\n" in result.stdout
    result = subprocess.run(command + [str(CASES / "garbled.lib")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "leakage:" in result.stderr
