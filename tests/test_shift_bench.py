"""The level-shifter bench's measurements, run on ideal stand-ins with known answers."""

import re
from pathlib import Path

import pytest
import standin

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "shift.sp"

FIGURES = [
    "shift_rise_ns", "shift_fall_ns", "down_delay_ns", "shift_static_na", "down_static_na",
    "vgood_static_na", "vgood_trip_v", "vgood_trip_fall_v", "vgood_zero_v", "shift_zero_v",
    "vgood_zero_na", "shift_zero_na", "shift_ramp_na", "shift_powerup_v",
]

# delayed copies of the inputs, 1 MOhm lines so they barely load the 50 Ohm and 1 kOhm sources
DELAYS = """
.param vdd=5 vccd=1.8
t1 in 0 in_1 0 z0=1meg td=1n
r1 in_1 0 1meg
t15 in 0 in_15 0 z0=1meg td=1.5n
r15 in_15 0 1meg
t2 in 0 in_2 0 z0=1meg td=2n
r2 in_2 0 1meg
t3 in 0 in_3 0 z0=1meg td=3n
r3 in_3 0 1meg
tdn dn_in 0 dn_d 0 z0=1meg td=0.5n
rdn_d dn_d 0 1meg
bdn dn_out 0 v = v(dn_d) * 1.8 / 5
"""

# out rises 2 ns and falls 1 ns after in, out_b rises 3 ns and falls 1.5 ns after in
OUTPUTS = """
bout out 0 v = min(v(in_1), v(in_2)) * 5 / 1.8
boutb out_b 0 v = 5 - max(v(in_15), v(in_3)) * 5 / 1.8
"""

# the same edges with out and out_b swapped in time
OUTPUTS_SWAPPED = """
bout out 0 v = min(v(in_15), v(in_3)) * 5 / 1.8
boutb out_b 0 v = 5 - max(v(in_1), v(in_2)) * 5 / 1.8
"""

# good rises at vccd = 1.1 V before 110 us and falls at 0.9 V after
DETECTOR = """
bgood good 0 v = 5 * (time < 110u ? (v(vccd) > 1.1) : (v(vccd) > 0.9))
"""


def currents(shift_low, shift_high, down_low, down_high, good_198, good_162):
    """Stand-in supply currents in nA, by input state and by vccd."""
    return f"""
bis vdd_shift 0 i = (v(in) > 0.9 ? {shift_high}n : {shift_low}n)
bic vccd_shift 0 i = 0.5n
bid vccd_down 0 i = (v(dn_in) > 2.5 ? {down_high}n : {down_low}n)
big vdd_good 0 i = (v(vccd) > 1.8 ? {good_198}n : {good_162}n)
"""


def stand_in_deck(circuit):
    """The bench with its blocks, loads and include replaced by circuit."""
    lines = standin.splice(BENCH.read_text().split("\n"), circuit,
                           lambda word, kept: word.startswith(("x", ".include")) or word == "cdn")
    return "\n".join(lines) + "\n"


def run(tmp_path, circuit):
    """Run the stand-in deck and return {figure: value or None}, and ngspice's output."""
    return standin.run(tmp_path, "shift_stand_in.sp", stand_in_deck(circuit), FIGURES)


@pytest.mark.parametrize("outputs", [OUTPUTS, OUTPUTS_SWAPPED], ids=["out_first", "out_b_first"])
def test_delays_take_the_slower_output(tmp_path, outputs):
    figures, _ = run(tmp_path, DELAYS + outputs + DETECTOR + currents(1, 2, 4, 3, 10, 20))
    assert figures["shift_rise_ns"] == pytest.approx(3.0, abs=0.05)
    assert figures["shift_fall_ns"] == pytest.approx(1.5, abs=0.05)
    assert figures["down_delay_ns"] == pytest.approx(0.5, abs=0.05)


@pytest.mark.parametrize(
    "levels, shift, down, good",
    [((1, 2, 4, 3, 10, 20), 2.5, 4, 20), ((2, 1, 3, 4, 20, 10), 2.5, 4, 20)],
    ids=["worst_second", "worst_first"],
)
def test_static_currents_take_the_worse_state(tmp_path, levels, shift, down, good):
    figures, _ = run(tmp_path, DELAYS + OUTPUTS + DETECTOR + currents(*levels))
    assert figures["shift_static_na"] == pytest.approx(shift, rel=0.02)
    assert figures["down_static_na"] == pytest.approx(down, rel=0.02)
    assert figures["vgood_static_na"] == pytest.approx(good, rel=0.02)


def test_sweep_reads_both_trips_and_the_state_at_zero(tmp_path):
    figures, _ = run(tmp_path, DELAYS + OUTPUTS + DETECTOR + currents(1, 2, 4, 3, 10, 20))
    assert figures["vgood_trip_v"] == pytest.approx(1.1, abs=0.01)
    assert figures["vgood_trip_fall_v"] == pytest.approx(0.9, abs=0.01)
    assert figures["vgood_zero_v"] == pytest.approx(0, abs=1e-3)
    assert figures["shift_zero_v"] == pytest.approx(0, abs=1e-3)
    assert figures["vgood_zero_na"] == pytest.approx(20, rel=0.02)
    assert figures["shift_zero_na"] == pytest.approx(1, rel=0.02)
    assert figures["shift_powerup_v"] == pytest.approx(0, abs=1e-3)


def test_ramp_current_is_the_mean_over_the_rise(tmp_path):
    figures, _ = run(tmp_path, DELAYS + OUTPUTS + DETECTOR + currents(1, 2, 4, 3, 10, 20))
    # the input passes 0.9 V at 45.45 us of the 100 us rise
    assert figures["shift_ramp_na"] == pytest.approx((45.45 * 1 + 54.55 * 2) / 100, rel=0.02)


def test_a_shifter_that_never_switches_prints_no_delay(tmp_path):
    stuck = "bout out 0 v = 0\nboutb out_b 0 v = 5\n"
    figures, output = run(tmp_path, DELAYS + stuck + DETECTOR + currents(1, 2, 4, 3, 10, 20))
    assert figures["shift_rise_ns"] is None and figures["shift_fall_ns"] is None
    assert "Error" in output


def test_a_detector_that_never_trips_prints_no_trip(tmp_path):
    stuck = "bgood good 0 v = 0\n"
    figures, output = run(tmp_path, DELAYS + OUTPUTS + stuck + currents(1, 2, 4, 3, 10, 20))
    assert figures["vgood_trip_v"] is None and figures["vgood_trip_fall_v"] is None
    assert "Error" in output


def test_figure_names_differ_from_measure_names():
    text = BENCH.read_text()
    measures = set(re.findall(r"^meas tran (\w+)", text, re.MULTILINE))
    printed = set(re.findall(r'^echo "(\w+) = ', text, re.MULTILINE))
    assert printed == set(FIGURES)
    assert not measures & printed


def test_input_is_25_mhz_with_1_ns_edges_through_50_ohm():
    text = BENCH.read_text()
    pulse = re.search(r"^vin in_s 0 pulse\(([^)]*)\)", text, re.MULTILINE).group(1).split()
    assert pulse[1] == "{vccd}" and pulse[3:7] == ["1n", "1n", "19n", "40n"]
    assert re.search(r"^rin in_s in 50$", text, re.MULTILINE)
