"""The logic's own vccd current in OFF, from the kit's transistor-level cells."""

import re
import shutil
import subprocess
from pathlib import Path

import kit_header
import pytest

from gavot import cell_models, logic_current, logic_state

CASES = Path(__file__).resolve().parent / "cases" / "logic"
VCCD = 1.98
needs_tools = pytest.mark.skipif(not (shutil.which("ngspice") and shutil.which("iverilog")),
                                 reason="ngspice or Icarus is not installed")


def test_a_flop_is_loaded_by_a_clock_edge_and_left_at_its_off_inputs():
    values = {"CLK": 0, "D": 0, "RESET_B": 1, "Q": 1}
    phases = logic_current.walk("dfrtp", ["CLK", "D", "RESET_B"], values, True)
    assert phases == [{"CLK": 0, "D": 1, "RESET_B": 1}, {"CLK": 1, "D": 1, "RESET_B": 1},
                      {"CLK": 0, "D": 1, "RESET_B": 1}, {"CLK": 0, "D": 0, "RESET_B": 1}]
    held = logic_current.walk("dfstp", ["CLK", "D", "SET_B"], {"CLK": 1, "D": 0, "SET_B": 0, "Q": 1}, True)
    assert held[0] == {"CLK": 0, "D": 1, "SET_B": 1} and held[-1] == {"CLK": 1, "D": 0, "SET_B": 0}
    falling = logic_current.walk("dfrtn", ["CLK_N", "D"], {"CLK_N": 1, "D": 1, "Q": 0}, True)
    assert [phase["CLK_N"] for phase in falling] == [1, 0, 1, 1] and falling[1]["D"] == 0


def test_a_clock_gate_holds_gate_while_clk_is_low_and_gclk_while_high():
    assert logic_current.stored("dlclkp", {"CLK": 0, "GATE": 1, "GCLK": 0}) == 1
    assert logic_current.stored("dlclkp", {"CLK": 1, "GATE": 1, "GCLK": 0}) == 0
    phases = logic_current.walk("dlclkp", ["CLK", "GATE"], {"CLK": 1, "GATE": 1, "GCLK": 0}, True)
    assert phases == [{"CLK": 0, "GATE": 0}, {"CLK": 1, "GATE": 0}, {"CLK": 1, "GATE": 1}]
    assert logic_current.walk("nand2", ["A", "B"], {"A": 1, "B": 0, "Y": 1}, False) == [{"A": 1, "B": 0}]


def test_a_state_that_cannot_be_loaded_fails():
    with pytest.raises(logic_current.CurrentError, match="SCE"):
        logic_current.walk("sdfxtp", ["CLK", "D", "SCD", "SCE"], {"CLK": 0, "D": 0, "SCD": 0, "SCE": 0, "Q": 0}, True)
    with pytest.raises(logic_current.CurrentError, match="no connected output"):
        logic_current.walk("dfxtp", ["CLK", "D"], {"CLK": 0, "D": 0}, True)


def test_sources_step_through_the_phases():
    assert logic_current.pwl([1, 1], VCCD) == "dc 1.98"
    assert logic_current.pwl([0, 1, 0], VCCD) == "pwl(0 0 5n 0 5.5n 1.98 10n 1.98 10.5n 0)"


def test_pins_and_storage_from_the_kit_models():
    verilog, _ = logic_current.kit_paths()
    pins = logic_current.cell_pins(verilog.read_text(), {"sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__nand2_1",
                                                          "sky130_fd_sc_hd__dlclkp_1"})
    inputs, outputs, sequential = pins["sky130_fd_sc_hd__dfrtp_1"]
    assert set(inputs) == {"CLK", "D", "RESET_B"} and outputs == ["Q"] and sequential
    assert pins["sky130_fd_sc_hd__dlclkp_1"][2] and not pins["sky130_fd_sc_hd__nand2_1"][2]


def logic_of(tmp_path, name="tiny.v"):
    verilog, spice = logic_current.kit_paths()
    netlist, running, changes, stopped = logic_state.off_states(CASES / name, tmp_path)
    return logic_current.Logic(netlist, verilog.read_text(), spice.read_text()), running, changes, stopped


def kit_op_current(folder, cell, pins, name):
    """vccd current of one kit cell at an operating point, with the kit's own cards."""
    _, spice = logic_current.kit_paths()
    ports = logic_current.seq_cells.cell_ports(spice.read_text())[cell]
    supplies = {"VPWR": "vp", "VPB": "vp", "VGND": "0", "VNB": "0"}
    nodes = [supplies.get(port, f"p_{port}") for port in ports]
    lines = ["cell", f".include {folder / 'header.spice'}", f".include {spice}", f"vp vp 0 {VCCD}",
             f"x1 {' '.join(nodes)} {cell}"]
    lines += [f"v{pin} p_{pin} 0 {level * VCCD}" for pin, level in pins.items()]
    lines += [".control", "op", "let drawn = -i(vp)", 'echo "drawn = $&drawn"', ".endc", ".end", ""]
    (folder / name).write_text("\n".join(lines))
    output = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True).stdout
    return float(re.search(r"^drawn = (\S+)$", output, re.M).group(1))


@needs_tools
def test_static_current_weights_each_state_by_its_count(tmp_path):
    header = kit_header.write(tmp_path)
    logic, _, _, _ = logic_of(tmp_path)
    inverter, nand = "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1"
    library = tmp_path / "cells.spice"
    library.write_text(cell_models.shared_library(header, logic_current.kit_paths()[1], [inverter, nand]))
    low = kit_op_current(tmp_path, inverter, {"A": 0}, "low.sp")
    high = kit_op_current(tmp_path, inverter, {"A": 1}, "high.sp")
    both = kit_op_current(tmp_path, nand, {"A": 1, "B": 1}, "both.sp")
    counts = {(inverter, (("A", 0), ("Y", 1))): 2, (inverter, (("A", 1), ("Y", 0))): 1,
              (nand, (("A", 1), ("B", 1), ("Y", 0))): 3}
    found = logic_current.static_current(logic, counts, tmp_path, header, library, VCCD, "test")
    assert min(low, high, both) > 1e-13
    assert found == pytest.approx(2 * low + high + 3 * both, rel=0.01)


@needs_tools
def test_a_state_the_cells_do_not_hold_fails(tmp_path):
    header = kit_header.write(tmp_path)
    logic, _, _, _ = logic_of(tmp_path)
    inverter = "sky130_fd_sc_hd__inv_1"
    library = tmp_path / "cells.spice"
    library.write_text(cell_models.shared_library(header, logic_current.kit_paths()[1], [inverter]))
    with pytest.raises(logic_current.CurrentError, match="holds Y"):
        logic_current.static_current(logic, {(inverter, (("A", 0), ("Y", 0))): 1}, tmp_path, header, library, VCCD, "test")


def kit_clocked_current(folder):
    """Average vccd current of the kit's clock gate with GATE low and clk at 25 MHz, with the kit's own cards."""
    _, spice = logic_current.kit_paths()
    lines = ["gate", f".include {folder / 'header.spice'}", f".include {spice}", f"vp vp 0 {VCCD}",
             f"vclk s 0 pulse(0 {VCCD} 10n 1n 1n 19n 40n)", "rclk s clk 50", "vgate gate 0 0",
             "x1 clk gate 0 0 vp vp gclk sky130_fd_sc_hd__dlclkp_1",
             ".control", "option method=gear", "tran 0.02n 240n 0 0.1n", "meas tran drawn avg i(vp) from=80n to=240n",
             "let drawn = -drawn", 'echo "gate = $&drawn"', ".endc", ".end", ""]
    (folder / "gate.sp").write_text("\n".join(lines))
    output = subprocess.run(["ngspice", "-b", "gate.sp"], cwd=folder, capture_output=True, text=True).stdout
    return float(re.search(r"^gate = (\S+)$", output, re.M).group(1))


@needs_tools
def test_the_clock_gate_alone_sees_the_clock_and_draws_what_the_kit_cell_draws(tmp_path):
    header = kit_header.write(tmp_path)
    found = logic_current.logic_current(CASES / "tiny.v", tmp_path, header, VCCD)
    expected = kit_clocked_current(tmp_path)
    assert 10e-9 < expected < 10e-6
    assert found["clocked"] == pytest.approx(expected, rel=0.02)
    assert found["running"] > found["clocked"] > found["stopped"] > 0


def test_a_cell_without_a_model_fails():
    verilog, spice = logic_current.kit_paths()
    netlist = logic_state.Netlist((CASES / "missing_cell.v").read_text())
    with pytest.raises(logic_current.CurrentError, match="nokit"):
        logic_current.Logic(netlist, verilog.read_text(), spice.read_text())
