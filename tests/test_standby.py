"""The standby bench's decks."""

import pytest

from gavot import ngspice, standby


@pytest.fixture
def signoff_environment(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n.temp 85\n.param vdd=5.5\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "5.5")
    return tmp_path


def test_every_case_runs_the_logic_with_en_low(signoff_environment):
    for case in standby.CASES:
        text = standby.write_deck(signoff_environment, case).read_text()
        assert 'sim_args=["./seq_logic.vvp"]' in text
        assert (signoff_environment / "seq_logic.vvp").resolve() == ngspice.LOGIC_PROGRAM.resolve()
        assert "circuits/seq.sp" in text and "benches/seq_held.sp" not in text
        assert "ven en_s 0 dc 0" in text


def test_cases_cover_vccd_high_with_clk_running_and_stopped_and_vccd_at_0():
    cases = standby.CASES
    assert cases["running"] == (standby.VCCD_HIGH, True, False)
    assert cases["stopped"] == (standby.VCCD_HIGH, False, False)
    assert cases["unpowered"][0] == 0.0
    assert standby.VCCD_HIGH == 1.98


def test_a_missing_logic_program_fails(signoff_environment, monkeypatch):
    monkeypatch.setattr(ngspice, "LOGIC_PROGRAM", signoff_environment / "missing.vvp")
    with pytest.raises(standby.SimulationError):
        standby.write_deck(signoff_environment, "running")
