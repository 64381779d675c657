"""The standby bench's decks."""

import pytest

from gavot import ngspice, standby, tester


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


def test_clk_runs_at_25_mhz_with_1_ns_edges_or_stops_low():
    low, high, delay, rise, fall, width, period = standby.CLOCK_RUNNING.strip("[] ").split()
    assert (low, high, rise, fall) == ("0", "1.8", "1n", "1n")
    assert period == "40n" and width == "19n"
    assert standby.CLOCK_STOPPED.split()[1:3] == ["0", "0"]


def test_a_missing_netlist_fails_the_logic_share(signoff_environment, monkeypatch):
    monkeypatch.setattr(standby, "NETLIST", signoff_environment / "missing.v")
    with pytest.raises(standby.SimulationError, match="make cosim"):
        standby.logic_share(signoff_environment)


def test_each_case_adds_the_logic_share_of_its_clock(signoff_environment, monkeypatch):
    drawn = {"running": 300e-9, "stopped": 20e-9, "clocked": 280e-9}
    monkeypatch.setattr(standby.logic_current, "logic_current", lambda *arguments: drawn)
    monkeypatch.setattr(standby, "current", lambda folder, case: ({"running": 0.05, "stopped": 0.04,
                                                                   "unpowered": 0.01, "floating": 0.06}[case], 0.0))
    found = standby.standby(signoff_environment)
    assert found["running_ua"] == pytest.approx(0.35) and found["logic_running_ua"] == pytest.approx(0.3)
    assert found["stopped_ua"] == pytest.approx(0.06) and found["logic_stopped_ua"] == pytest.approx(0.02)
    assert found["unpowered_ua"] == pytest.approx(0.01) and found["logic_unpowered_ua"] == 0
    assert found["idd_ua"] == pytest.approx(0.35) and found["idd_floating_ua"] == pytest.approx(0.36)


def test_the_worst_case_is_taken_in_either_order(signoff_environment, monkeypatch):
    monkeypatch.setattr(standby.logic_current, "logic_current",
                        lambda *arguments: {"running": 10e-9, "stopped": 500e-9, "clocked": 5e-9})
    monkeypatch.setattr(standby, "current", lambda folder, case: (0.05, 0.0))
    assert standby.standby(signoff_environment)["idd_ua"] == pytest.approx(0.55)
    monkeypatch.setattr(standby, "current", lambda folder, case: (2.0 if case == "unpowered" else 0.05, 0.0))
    assert standby.standby(signoff_environment)["idd_ua"] == pytest.approx(2.0)


def test_the_after_disable_deck_enables_at_code_16_and_disables_after_on(signoff_environment):
    enable, fall_at = standby.after_disable_enable()
    text = standby.write_deck(signoff_environment, "after_disable", code=16, enable=enable).read_text()
    assert ".param gain8=1 code=16" in text
    assert "ven en_s 0 pulse(0 5 5e-07 2n 2n " in text
    assert 'sim_args=["./seq_logic.vvp"]' in text and "benches/seq_held.sp" not in text
    # en falls once the order has reached ON, 138 cycles after the first edge (document Turn-on sequencer)
    assert fall_at > 0.5e-6 + 138 * standby.PERIOD


def test_the_after_disable_timing_follows_the_order_and_the_datasheet_clock_rule():
    # the order from OFF to ON takes 138 cycles and from ON to OFF 122 (document Turn-on sequencer)
    assert tester.UP_CYCLES >= 138 and tester.DOWN_CYCLES >= 122
    # the clock keeps running at least 139 cycles after the last change of en, and stops after OFF
    assert standby.CLOCK_CYCLES_AFTER_FALL >= 139
    assert standby.CLOCK_CYCLES_AFTER_FALL > tester.DOWN_CYCLES
    assert standby.AFTER_FALL[0] >= 300e-6 and standby.AFTER_FALL[1] > standby.AFTER_FALL[0]
    assert 16e6 <= 1 / standby.PERIOD <= 25e6


def test_the_clock_stops_low_after_the_count_given():
    assert tester.clock_source(40e-9, 314).endswith(" 4e-08 314 ]")
    assert tester.clock_source(50e-9) == "alter @vclk[pulse] = [ 0 1.8 2.5e-08 1n 1n 2.4e-08 5e-08 ]"


def test_the_after_disable_figure_adds_the_running_share(signoff_environment, monkeypatch):
    monkeypatch.setattr(standby.logic_current, "logic_current",
                        lambda *arguments: {"running": 400e-9, "stopped": 30e-9, "clocked": 370e-9})
    seen = {}

    def after_disable(folder, share):
        seen["share"] = share
        return {"after_disable_ua": 0.1 + share}

    monkeypatch.setattr(standby, "after_disable", after_disable)
    assert standby.standby_after_disable(signoff_environment)["after_disable_ua"] == pytest.approx(0.5)
    assert seen["share"] == pytest.approx(0.4)
