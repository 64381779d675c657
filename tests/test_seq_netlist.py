"""The sequencer subcircuit and its held stand-in."""

import re
import shutil
import subprocess

import pytest

from gavot import seq_netlist, sequencer

# supplies of the stand-in run, apart from each other and from the nominal values
VDD = 4.6
VCCD = 1.7
INPUTS = ("clk", "rst_n", "en", "bgood")
SUPPLIES = ("vccd", "vdd", "vss")


def rtl_outputs():
    """The logic's output bits in the RTL's port order, each vector from its top bit."""
    text = sequencer.RTL.read_text()
    bits = []
    for high, name in re.findall(r"^\s*output\s+logic\s+(?:\[(\d+):0\]\s+)?(\w+)", text, re.MULTILINE):
        bits += [name] if not high else [f"{name}{index}" for index in reversed(range(int(high) + 1))]
    return bits


def test_committed_files_match_the_generator():
    assert seq_netlist.SUBCIRCUIT.read_text() == seq_netlist.subcircuit()
    assert seq_netlist.HELD.read_text() == seq_netlist.held()


def test_logic_outputs_follow_verilog_port_order_msb_first():
    outputs = seq_netlist.logic_outputs()
    assert len(outputs) == 4 + 16 + 16 + 32
    assert outputs[:5] == ["bias_on", "start_hold", "inm_hold", "grip", "clamp15"]
    assert outputs[19:21] == ["clamp0", "hold15"]
    assert outputs[-1] == "ramp0" and outputs[-32] == "ramp31"
    assert outputs == rtl_outputs()


def test_logic_inputs_follow_verilog_port_order():
    text = seq_netlist.SUBCIRCUIT.read_text()
    assert "aadc [clk rst_n en_1v8 bias_good_1v8] [clk_d rst_n_d en_d good_d] seq_adc" in text
    inputs = re.findall(r"^\s*input\s+logic\s+(\w+)", sequencer.RTL.read_text(), re.MULTILINE)
    assert inputs == ["clk", "rst_n", "en_1v8", "bias_good_1v8"]


def test_en_and_bias_good_each_have_a_down_shifter():
    text = seq_netlist.SUBCIRCUIT.read_text()
    downs = re.findall(r"^x\w+ (\w+) (\w+) vccd vss gavot_down$", text, re.MULTILINE)
    assert sorted(downs) == [("bgood", "bias_good_1v8"), ("en", "en_1v8")]


def test_port_count_stays_below_the_ngspice_limit():
    ports = seq_netlist.ports()
    assert len(ports) == len(set(ports)) < 95
    assert ports[:4] == list(INPUTS) and ports[-3:] == list(SUPPLIES)


def test_forced_state_pins_match_off():
    text = seq_netlist.SUBCIRCUIT.read_text()
    shifters = re.findall(r"^xshift_(\w+) \S+ \S+ \S+ (\S+) (\S+) good vccd vdd vss gavot_shift$", text, re.MULTILINE)
    assert sorted(name for name, *_ in shifters) == sorted(seq_netlist.FORCED)
    bare = re.findall(r"^xshift_(\w+) \S+ \S+ \S+ vccd vdd vss gavot_shift_bare$", text, re.MULTILINE)
    assert len(bare) == seq_netlist.UNITS
    forced = seq_netlist.expected_levels("forced")
    assert set(forced) == {port for name in seq_netlist.FORCED for port in (name, f"{name}_b")}
    for name, clear, preset in shifters:
        expected = ("vss", "good_b") if forced[name] else ("good_b", "vss")
        assert (clear, preset) == expected, name
    assert forced["bias_on"] == 0 and forced["start_hold"] == 1 and forced["inm_hold"] == 0 and forced["grip"] == 0


def test_on_and_off_levels():
    on, off = seq_netlist.expected_levels("on"), seq_netlist.expected_levels("off")
    assert on.keys() == off.keys() == set(seq_netlist.five_volt_ports())
    assert [port for port in on if on[port] == off[port]] == ["inm_hold", "inm_hold_b"]
    assert on["bias_on"] == 1 and on["grip"] == 1 and on["hold3"] == 0 and on["inm_hold"] == 0
    assert off["start_hold"] == 1 and off["grip"] == 0 and off["hold3"] == 1 and off["inm_hold"] == 0


def test_held_stand_in_holds_every_port_but_the_inputs():
    text = seq_netlist.HELD.read_text()
    driven = re.findall(r"^b\w+ (\w+) vss v = ", text, re.MULTILINE)
    assert len(driven) == len(set(driven))
    assert set(driven) == set(seq_netlist.ports()) - set(INPUTS) - set(SUPPLIES)
    assert "bbias_on bias_on vss v = {seq_on} * v(vdd, vss)" in text
    assert "bclamp_n0 clamp_n0 vss v = (1 - {seq_on}) * v(vccd, vss)" in text
    assert "bramp31 ramp31 vss v = {seq_on} * v(vccd, vss)" in text
    assert not re.search(r"\{[^}]*[-+*/][^}]*\}", text), "an expression inside braces in a B source"


def stand_in_levels(folder, seq_on):
    """{port: volts} of the stand-in at its operating point, with seq_on as given."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    lines = [port for port in seq_netlist.ports() if port not in INPUTS + SUPPLIES]
    pins = ["0" if port == "vss" else "in" if port in INPUTS else port for port in seq_netlist.ports()]
    deck = folder / f"held_{seq_on}.sp"
    deck.write_text("\n".join([
        "Gavot held stand-in levels",
        f".include {seq_netlist.HELD}",
        f".param seq_on={seq_on}",
        f"vdd vdd 0 {VDD}",
        f"vccd vccd 0 {VCCD}",
        "vin in 0 0",
        "xseq " + " ".join(pins) + " gavot_sequencer",
        ".control",
        "op",
        *[f"print v({port})" for port in lines],
        ".endc",
        ".end", ""]))
    print(f"running ngspice on {deck.name}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output[-3000:]
    levels = {}
    for port in lines:
        match = re.search(rf"^v\({port}\) = (\S+)$", output, re.MULTILINE)
        assert match, f"v({port}) not printed\n{output[-3000:]}"
        levels[port] = float(match[1])
    return levels


@pytest.mark.parametrize("seq_on", [1, 0])
def test_stand_in_drives_every_line_to_its_level(tmp_path, seq_on):
    levels = stand_in_levels(tmp_path, seq_on)
    five_volt = seq_netlist.expected_levels("on" if seq_on else "off")
    expected = {port: high * VDD for port, high in five_volt.items()}
    expected |= {f"clamp_n{index}": (1 - seq_on) * VCCD for index in range(seq_netlist.UNITS)}
    expected |= {f"ramp{index}": seq_on * VCCD for index in range(seq_netlist.RAMP_UNITS)}
    expected |= {"good": VDD, "good_b": 0.0}
    assert levels.keys() == expected.keys()
    wrong = {port: (levels[port], volts) for port, volts in expected.items() if abs(levels[port] - volts) > 1e-3}
    assert not wrong
