"""The sequencer with the cells that drive its lines on the kit's transistors."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from gavot import drivers, logic_current, seq_netlist
from gavot.ngspice import SimulationError

CASES = Path(__file__).resolve().parent / "cases" / "logic"


def test_the_output_flops_are_taken_out_and_their_nets_become_ports():
    parts = drivers.split(CASES / "order.v")
    assert sorted(instance for _, instance, _ in parts.drivers) == ["_1_", "_3_"]
    assert parts.returned == [("bias_on", None), ("start_hold", None)]
    assert parts.drive == [("bias_b", None), ("gated", None)]
    assert parts.line == {("bias_on", None): "bias_on_1v8", ("start_hold", None): "start_hold_1v8"}
    text = parts.verilog()
    assert "sky130_fd_sc_hd__dfrtp_1" not in text and "sky130_fd_sc_hd__inv_1 _2_" in text
    assert "assign bias_on = return_0;" in text and "assign drive_1 = gated;" in text
    ports = re.search(r"module gavot_seq_drivers\((.*?)\);", text, re.S).group(1).split(",")
    assert [port.strip() for port in ports] == ["clk", "rst_n", "en_1v8", "bias_good_1v8", "return_0", "return_1",
                                                "drive_0", "drive_1"]


@pytest.mark.skipif(not shutil.which("iverilog"), reason="Icarus is not installed")
def test_the_split_compiles_with_the_kit_models(tmp_path):
    source = tmp_path / "split.v"
    source.write_text(drivers.split(CASES / "order.v").verilog())
    verilog, _ = logic_current.kit_paths()
    done = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1", "-s", "gavot_seq_drivers", "-o",
                           str(tmp_path / "split.vvp"), str(source), str(verilog.parent / "primitives.v"), str(verilog)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_a_logic_with_other_lines_than_the_subcircuit_fails():
    with pytest.raises(drivers.DriverError, match="output lines"):
        drivers.subcircuit(drivers.split(CASES / "order.v"))


@pytest.mark.skipif(not drivers.NETLIST.is_file(), reason="make cosim has not run")
def test_every_line_of_the_sequencer_comes_from_a_kit_cell_on_vccd():
    parts = drivers.split(drivers.NETLIST)
    text = drivers.subcircuit(parts)
    cells = re.findall(r"^xcell_\S+ (.*)$", re.sub(r"\n\+", " ", text), re.M)
    assert len(cells) == len(parts.drivers) == len(seq_netlist.logic_outputs())
    driven = {words.split()[-2] for words in cells}
    assert driven == {seq_netlist.logic_net(name) for name in seq_netlist.logic_outputs()}
    assert all(" vss vss vccd vccd " in words for words in cells)
    assert not re.search(r"^b(?!drive_)\S+ \S+ vss v = v\(\S+_u\)", text, re.M)
    assert re.sub(r"\n\+", " ", text).count("seq_logic") == 1
    header = re.search(r"^\.subckt gavot_sequencer (.*)$", re.sub(r"\n\+", " ", text), re.M).group(1).split()
    assert header == seq_netlist.ports()


def test_a_stale_split_fails(tmp_path, monkeypatch):
    for name in ("NETLIST", "DRIVERS_PROGRAM"):
        target = tmp_path / name
        target.write_text((CASES / "order.v").read_text())
        monkeypatch.setattr(drivers, name, target)
    stale = tmp_path / "stale.v"
    stale.write_text("// an older split\n")
    monkeypatch.setattr(drivers, "DRIVERS_NETLIST", stale)
    with pytest.raises(SimulationError, match="make cosim"):
        drivers.logic_lines(tmp_path)
    monkeypatch.setattr(drivers, "DRIVERS_NETLIST", tmp_path / "missing.v")
    with pytest.raises(SimulationError, match="missing"):
        drivers.logic_lines(tmp_path)
