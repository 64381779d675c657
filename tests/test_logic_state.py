"""Net values of a gate-level netlist in OFF, from Icarus."""

import shutil
from pathlib import Path

import pytest

from gavot import logic_state

CASES = Path(__file__).resolve().parent / "cases" / "logic"
needs_icarus = pytest.mark.skipif(not shutil.which("iverilog"), reason="Icarus is not installed")


@needs_icarus
def test_off_values_and_toggles_of_a_small_netlist(tmp_path):
    netlist, running, changes, stopped = logic_state.off_states(CASES / "tiny.v", tmp_path)
    values = {name: running[(name, None)] for name in ("bias_on", "start_hold", "en_b", "gated", "bias_next")}
    assert values == {"bias_on": 0, "start_hold": 1, "en_b": 1, "gated": 0, "bias_next": 0}
    assert stopped == running
    assert {net: count for net, count in changes.items() if count} == {("clk", None): 2 * logic_state.WINDOW_CYCLES}
    assert len(netlist.nets) == 8


@needs_icarus
def test_an_output_off_its_off_level_fails(tmp_path):
    with pytest.raises(logic_state.StateError, match="start_hold"):
        logic_state.off_states(CASES / "wrong_off.v", tmp_path)


@needs_icarus
def test_a_cell_without_a_model_fails(tmp_path):
    with pytest.raises(logic_state.StateError, match="iverilog failed"):
        logic_state.off_states(CASES / "missing_cell.v", tmp_path)


def test_a_truncated_netlist_fails(tmp_path):
    with pytest.raises(logic_state.StateError):
        logic_state.off_states(CASES / "truncated.v", tmp_path)


def lines(netlist, value="0", drop=None, done=True):
    found = []
    for number, _ in enumerate(netlist.nets):
        if number != drop:
            found += [f"running {number} {value} 0", f"stopped {number} {value}"]
    return found + (["state bench done"] if done else [])


def test_an_unknown_or_missing_value_fails():
    netlist = logic_state.Netlist((CASES / "tiny.v").read_text())
    running, _, stopped = logic_state.read_states(lines(netlist), netlist)
    assert set(running.values()) == set(stopped.values()) == {0}
    with pytest.raises(logic_state.StateError, match="is x"):
        logic_state.read_states(lines(netlist, "x"), netlist)
    with pytest.raises(logic_state.StateError, match="no value"):
        logic_state.read_states(lines(netlist, drop=3), netlist)
    with pytest.raises(logic_state.StateError, match="did not finish"):
        logic_state.read_states(lines(netlist, done=False), netlist)


def test_references_escape_unusual_names():
    assert logic_state.reference(("count", 3)) == "dut.count[3]"
    assert logic_state.reference(("state.q", None)) == "dut.\\state.q "
