"""The kit's cells over model cards shared by every instance of a size."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import kit_header
import pytest

from gavot import cell_models

CASES = Path(__file__).resolve().parent / "cases" / "cell_models"
HEADER = CASES / "header.spice"
CELLS = CASES / "cells.spice"


def evaluate(expression):
    names = {"sw_shift": 0.01, "sw_mm": 0.002, "MC_MM_SWITCH": 0, "mismatch_factor": 1,
             "AGAUSS": lambda *arguments: 1.0, "sqrt": math.sqrt}
    return eval(expression, {"__builtins__": {}}, names)


def assignment(line, name):
    match = re.search(rf"\b{name}=\{{([^{{}}]*)\}}", line)
    assert match, f"{name} not in {line}"
    return match.group(1)


def test_spice_numbers_with_scale_suffixes():
    assert cell_models.spice_number("420000u") == pytest.approx(0.42)
    assert cell_models.spice_number("1e+06u") == pytest.approx(1.0)
    assert cell_models.spice_number("2.5meg") == pytest.approx(2.5e6)
    assert cell_models.spice_number("15f") == pytest.approx(1.5e-14)
    with pytest.raises(cell_models.CellModelError):
        cell_models.spice_number("wide")


def test_one_card_set_for_each_size():
    text = cell_models.shared_library(HEADER, CELLS, ["test__nest"])
    models = re.findall(r"^\.model (\S+) nmos", text, re.M)
    assert sorted(models) == ["sky130_fd_pr__nfet_test__l0p15_w0p42.1", "sky130_fd_pr__nfet_test__l0p15_w0p42.2",
                              "sky130_fd_pr__nfet_test__l0p15_w0p84.1", "sky130_fd_pr__nfet_test__l0p15_w0p84.2"]
    assert ".subckt test__nest" in text and ".subckt test__pair" in text
    transistors = re.findall(r"^mX\d .*$", text, re.M)
    assert len(transistors) == 3
    assert [line.split()[5] for line in transistors] == ["sky130_fd_pr__nfet_test__l0p15_w0p42",
                                                         "sky130_fd_pr__nfet_test__l0p15_w0p84",
                                                         "sky130_fd_pr__nfet_test__l0p15_w0p42"]
    assert transistors[0].split()[1:5] == ["Y", "A", "VGND", "VNB"]


def test_expressions_take_each_instance_size():
    text = cell_models.shared_library(HEADER, CELLS, ["test__pair"])
    narrow = next(line for line in text.splitlines() if line.startswith(".model sky130_fd_pr__nfet_test__l0p15_w0p42.1"))
    wide = next(line for line in text.splitlines() if line.startswith(".model sky130_fd_pr__nfet_test__l0p15_w0p84.2"))
    assert evaluate(assignment(narrow, "rsh")) == pytest.approx(89.1 / 0.42 + 443.5)
    assert evaluate(assignment(wide, "rsh")) == pytest.approx(89.1 / 0.84 + 443.5)
    assert "vth0=0.5 " in narrow and "vth0=0.52 " in wide
    transistor = next(line for line in text.splitlines() if line.startswith("mX1 "))
    assert evaluate(assignment(transistor, "w")) == pytest.approx(0.84)
    assert evaluate(assignment(transistor, "nrd")) == pytest.approx(0.14 / 0.84)
    assert evaluate(assignment(transistor, "delvto")) == pytest.approx(0.01 * (0.008 * 8 / 0.15 + 0.992))
    assert "sw_shift" in assignment(transistor, "delvto")


def test_mismatch_on_is_refused():
    with pytest.raises(cell_models.CellModelError, match="MC_MM_SWITCH"):
        cell_models.shared_library(CASES / "header_mismatch.spice", CELLS, ["test__pair"])


def test_a_missing_cell_or_device_fails():
    with pytest.raises(cell_models.CellModelError, match="test__none"):
        cell_models.shared_library(HEADER, CELLS, ["test__none"])
    with pytest.raises(cell_models.CellModelError, match="nfet_nokit"):
        cell_models.shared_library(HEADER, CELLS, ["test__foreign"])
    with pytest.raises(cell_models.CellModelError, match="cannot read"):
        cell_models.shared_library(HEADER, CASES / "missing.spice", ["test__pair"])


def flop_deck(header, library):
    return "\n".join([
        "flop", f".include {header}", f".include {library}",
        "vp vp 0 1.98", "vr r 0 1.98",
        "vc clk 0 pulse(0 1.98 20n 0.2n 0.2n 20n 40n)", "vd d 0 pulse(0 1.98 10n 0.2n 0.2n 40n 80n)",
        "x1 clk d r 0 0 vp vp q sky130_fd_sc_hd__dfrtp_1", "cq q 0 5f",
        ".control", "set num_threads=1", "op", "let leak = -i(vp)", 'echo "leak = $&leak"',
        "tran 0.01n 100n", "meas tran delay trig v(clk) val=0.99 rise=1 targ v(q) val=0.99 rise=1",
        'echo "delay = $&delay"', ".endc", ".end", ""])


def run(folder, name, text):
    deck = folder / name
    deck.write_text(text)
    print(f"running ngspice on {name}")
    output = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=300).stdout
    found = {}
    for figure in ("leak", "delay"):
        match = re.search(rf"^{figure} = (\S+)$", output, re.M)
        assert match, f"{figure} not printed\n{output[-2000:]}"
        found[figure] = float(match.group(1))
    return found


@pytest.mark.skipif(not shutil.which("ngspice"), reason="ngspice is not installed")
def test_a_kit_flop_leaks_and_switches_as_with_the_kit_cards(tmp_path):
    header = kit_header.write(tmp_path)
    kit_library = kit_header.CELLS / "spice" / "sky130_fd_sc_hd.spice"
    shared = tmp_path / "shared.spice"
    shared.write_text(cell_models.shared_library(header, kit_library, ["sky130_fd_sc_hd__dfrtp_1"]))
    kit = run(tmp_path, "kit.sp", flop_deck(header, kit_library))
    ours = run(tmp_path, "shared.sp", flop_deck(header, shared))
    assert 1e-12 < kit["leak"] < 1e-9 and 50e-12 < kit["delay"] < 1e-9
    assert ours["leak"] == pytest.approx(kit["leak"], rel=1e-3)
    assert ours["delay"] == pytest.approx(kit["delay"], rel=1e-3)
