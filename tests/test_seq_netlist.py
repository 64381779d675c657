"""The sequencer subcircuit and its co-simulation bench, and the bench's measurements on stand-ins."""

import re

import pytest
import standin

from gavot import seq_netlist

FIGURES = (
    [f"{name}_{unit}" for name, *_ in seq_netlist.ENABLE_EVENTS + seq_netlist.DISABLE_EVENTS for unit in ("ns", "cycles")]
    + ["on_order_error_cycles", "off_order_error_cycles"]
    + [f"{state}_{level}" for state in ("on", "off", "forced") for level in ("high_min_v", "low_max_v")]
    + ["on_vccd_na", "off_vccd_na"]
)

# known event delays from en at mid-rail, in ns
ENABLE_DELAYS = {"bias_on": 125, "clamp_b0": 675, "clamp_b15": 2175, "ramp31": 4325, "hold15": 6875}
DISABLE_DELAYS = {"ramp0": 1725, "clamp_b15": 3375, "clamp_b0": 4875, "hold0": 6475, "bias_on": 6175}


def test_committed_files_match_the_generator():
    assert seq_netlist.SUBCIRCUIT.read_text() == seq_netlist.subcircuit()
    assert seq_netlist.BENCH.read_text() == seq_netlist.bench()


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
    assert len(shifters) == 34
    for name, clear, preset in shifters:
        expected = ("good_b", "vss") if name == "bias_on" else ("vss", "good_b")
        assert (clear, preset) == expected, name


def test_on_and_off_levels_are_complements():
    on, off = seq_netlist.expected_levels("on"), seq_netlist.expected_levels("off")
    assert on.keys() == off.keys() == set(seq_netlist.five_volt_ports())
    assert all(on[port] != off[port] for port in on)
    assert on["bias_on"] == 1 and on["hold3"] == 0 and on["clamp_b3"] == 1 and off["start_hold"] == 1


def test_every_port_of_the_bench_is_loaded():
    text = seq_netlist.BENCH.read_text()
    for port in seq_netlist.five_volt_ports():
        assert re.search(rf"^xload_{port} {port} vdd 0 load_gates$", text, re.MULTILINE), port


def test_figure_names_differ_from_measure_names():
    text = seq_netlist.BENCH.read_text()
    measures = set(re.findall(r"^meas tran (\w+)", text, re.MULTILINE))
    printed = set(re.findall(r'^echo "(\w+) = ', text, re.MULTILINE))
    assert printed == set(FIGURES)
    assert not measures & printed


def stand_in(enable=ENABLE_DELAYS, disable=DISABLE_DELAYS, dips=None, vccd_current_ua=(3.0, 1.0)):
    """Ideal sources in place of the sequencer, with known edges, levels and vccd current.

    Each port moves at its known delay after en, or 500 ns after it, a delay of None leaves it in OFF
    throughout, and dips maps a port to (time in us, level) for a short excursion.
    """
    vdd, vccd = 5.0, 1.8
    en_on = seq_netlist.EN_RISE + 0.001
    en_off = seq_netlist.EN_FALL + 0.001
    en_again = seq_netlist.EN_RISE_AGAIN + 0.001
    forced = seq_netlist.VCCD_FALL + 0.1
    levels_on = seq_netlist.expected_levels("on")
    lines = [".param vdd=5 vccd=1.8"]
    for port in seq_netlist.ports()[3:-5]:
        if port in levels_on:
            on_level, off_level = vdd * levels_on[port], vdd * (1 - levels_on[port])
            moves = [(en_on + (enable.get(port) or 500) * 1e-3, on_level),
                     (en_off + disable.get(port, 500) * 1e-3, off_level), (en_again + 0.5, on_level), (forced, off_level)]
        else:
            on_level, off_level = vccd, 0
            moves = [(en_on + (enable.get(port) or 500) * 1e-3, on_level), (en_off + disable.get(port, 500) * 1e-3, off_level)]
        if enable.get(port, 500) is None:
            moves = []
        points, level = [(0, off_level)], off_level
        for time, new_level in moves:
            points += [(time, level), (time + 0.001, new_level)]
            level = new_level
        if dips and port in dips:
            time, dip = dips[port]
            before = [new_level for moved, new_level in [(0, off_level)] + moves if moved < time][-1]
            points += [(time, before), (time + 0.01, dip), (time + 0.02, before)]
        points.sort()
        text = " ".join(f"{time:.4f}u {value:g}" for time, value in points)
        lines.append(f"v_{port} {port} 0 pwl({text})")
    on_ua, off_ua = vccd_current_ua
    start, stop = seq_netlist.ON_WINDOW
    lines.append(f"bi_vccd vccd 0 i = (time > {start}u && time < {stop}u) ? {on_ua}u : {off_ua}u")
    return "\n".join(lines) + "\n"


def stand_in_deck(circuit):
    """The bench without its includes, sequencer, model and loads, with circuit in their place."""
    def skipped(word, kept):
        return word.startswith(("x", ".include", ".model")) or (word == "+" and not kept[-1].startswith(("save", "+")))
    lines = standin.splice(seq_netlist.bench().split("\n"), circuit, skipped)
    return "\n".join(line.replace("tran 0.1n", "tran 1n") for line in lines) + "\n"


def run(tmp_path, circuit):
    return standin.run(tmp_path, "seq_cosim_stand_in.sp", stand_in_deck(circuit), FIGURES)


def test_order_delays_and_cycles(tmp_path):
    figures, _ = run(tmp_path, stand_in())
    assert figures["on_bias_ns"] == pytest.approx(125, abs=1)
    assert figures["on_clamp_first_ns"] == pytest.approx(675, abs=1)
    assert figures["on_hold_last_ns"] == pytest.approx(6875, abs=1)
    assert figures["on_hold_last_cycles"] == pytest.approx(137.5, abs=0.02)
    assert figures["on_order_error_cycles"] == pytest.approx(-0.5, abs=0.02)
    assert figures["off_clamp_first_ns"] == pytest.approx(3375, abs=1)
    assert figures["off_clamp_last_ns"] == pytest.approx(4875, abs=1)
    assert figures["off_ramp_last_ns"] == pytest.approx(1725, abs=1)
    assert figures["off_bias_cycles"] == pytest.approx(123.5, abs=0.02)
    assert figures["off_order_error_cycles"] == pytest.approx(0.5, abs=0.02)


def test_vccd_current_by_window_in_both_orders(tmp_path):
    figures, _ = run(tmp_path, stand_in(vccd_current_ua=(3.0, 1.0)))
    assert figures["on_vccd_na"] == pytest.approx(3000.0, rel=0.02)
    assert figures["off_vccd_na"] == pytest.approx(1000.0, rel=0.02)
    figures, _ = run(tmp_path, stand_in(vccd_current_ua=(1.0, 3.0)))
    assert figures["on_vccd_na"] == pytest.approx(1000.0, rel=0.02)
    assert figures["off_vccd_na"] == pytest.approx(3000.0, rel=0.02)


def test_levels_at_the_rails(tmp_path):
    figures, _ = run(tmp_path, stand_in())
    for state in ("on", "off", "forced"):
        assert figures[f"{state}_high_min_v"] == pytest.approx(5.0, abs=1e-3)
        assert figures[f"{state}_low_max_v"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("first, second", [("hold0", "clamp_b15"), ("clamp_b15", "hold0")])
def test_levels_take_the_worst_port(tmp_path, first, second):
    # in OFF hold0 is high and clamp_b15 low, in ON the reverse
    dips = {first: (9.5, 4.2), second: (18.5, 0.7)}
    figures, _ = run(tmp_path, stand_in(dips=dips))
    if first == "hold0":
        assert figures["on_high_min_v"] == pytest.approx(5.0, abs=1e-3)
        assert figures["on_low_max_v"] == pytest.approx(4.2, abs=1e-3)
        assert figures["off_low_max_v"] == pytest.approx(0.7, abs=1e-3)
    else:
        assert figures["on_high_min_v"] == pytest.approx(4.2, abs=1e-3)
        assert figures["off_high_min_v"] == pytest.approx(0.7, abs=1e-3)


def test_an_output_stuck_in_off_prints_no_delay(tmp_path):
    stuck = dict(ENABLE_DELAYS, hold15=None)
    figures, output = run(tmp_path, stand_in(enable=stuck))
    assert figures["on_hold_last_ns"] is None
    assert "Error" in output or "failed" in output.lower()
