"""The sequencer subcircuit and its held stand-in."""

import re

from gavot import seq_netlist


def test_committed_files_match_the_generator():
    assert seq_netlist.SUBCIRCUIT.read_text() == seq_netlist.subcircuit()
    assert seq_netlist.HELD.read_text() == seq_netlist.held()


def test_logic_outputs_follow_verilog_port_order_msb_first():
    outputs = seq_netlist.logic_outputs()
    assert len(outputs) == 2 + 16 + 16 + 32
    assert outputs[:3] == ["bias_on", "start_hold", "clamp15"]
    assert outputs[17:19] == ["clamp0", "hold15"]
    assert outputs[-1] == "ramp0" and outputs[-32] == "ramp31"


def test_port_count_stays_below_the_ngspice_limit():
    ports = seq_netlist.ports()
    assert len(ports) == len(set(ports)) < 95


def test_forced_state_pins_match_off():
    text = seq_netlist.SUBCIRCUIT.read_text()
    shifters = re.findall(r"^xshift_(\w+) \S+ \S+ \S+ (\S+) (\S+) good vccd vdd vss gavot_shift$", text, re.MULTILINE)
    assert sorted(name for name, *_ in shifters) == sorted(seq_netlist.FORCED)
    bare = re.findall(r"^xshift_(\w+) \S+ \S+ \S+ vccd vdd vss gavot_shift_bare$", text, re.MULTILINE)
    assert len(bare) == seq_netlist.UNITS
    assert set(seq_netlist.expected_levels("forced")) == {"bias_on", "bias_on_b", "start_hold", "start_hold_b"}
    for name, clear, preset in shifters:
        expected = ("good_b", "vss") if name == "bias_on" else ("vss", "good_b")
        assert (clear, preset) == expected, name


def test_on_and_off_levels_are_complements():
    on, off = seq_netlist.expected_levels("on"), seq_netlist.expected_levels("off")
    assert on.keys() == off.keys() == set(seq_netlist.five_volt_ports())
    assert all(on[port] != off[port] for port in on)
    assert on["bias_on"] == 1 and on["hold3"] == 0 and off["start_hold"] == 1


def test_held_stand_in_holds_every_port_but_the_inputs():
    text = seq_netlist.HELD.read_text()
    driven = set(re.findall(r"^b\w+ (\w+) vss v = ", text, re.MULTILINE))
    assert driven == set(seq_netlist.ports()) - {"clk", "rst_n", "en", "vccd", "vdd", "vss"}
    assert "bbias_on bias_on vss v = {seq_on} * v(vdd, vss)" in text
    assert "bclamp_n0 clamp_n0 vss v = {1 - seq_on} * v(vccd, vss)" in text
    assert "bramp31 ramp31 vss v = {seq_on} * v(vccd, vss)" in text
