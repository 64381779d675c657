"""The bench fixture, the loop cut and the tester's deck."""

import re
from pathlib import Path

import pytest

from gavot import loopcut, ngspice, tester
from gavot.ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent


def elements(text):
    """{name: the rest of its line} for the element lines of a deck."""
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if words and not line.startswith(("*", ".", "+")):
            found[words[0].lower()] = words[1:]
    return found


def test_fixture_sources_have_the_planned_impedances():
    fixture = elements((ROOT / "benches" / "fixture.sp").read_text())
    assert fixture["rmid"][2] == "0.5"
    assert fixture["rin"][2] == "50"
    assert fixture["rref"][2] == "10meg"
    assert fixture["iref"][2] == "20u"
    assert fixture["rel"][2] == "1k" and fixture["cel"][2] == "20p"
    for pin in ("g8", "trim4", "trim3", "trim2", "trim1", "trim0", "en"):
        resistor = [words for name, words in fixture.items() if name.startswith("r") and words[1] == pin]
        assert resistor and resistor[0][2] == "1k", pin


def test_logic_pins_have_2_ns_edges():
    fixture = elements((ROOT / "benches" / "fixture.sp").read_text())
    pulses = [" ".join(words[2:]) for name, words in fixture.items() if name in ("vg8", "vt4", "vt3", "vt2", "vt1", "vt0")]
    assert len(pulses) == 6
    assert all(re.fullmatch(r"pulse\(\S+ \S+ 0 2n 2n 1 2\)", pulse) for pulse in pulses)


def test_clock_is_20_mhz_at_1v8_with_1_ns_edges_through_50_ohm():
    fixture = elements((ROOT / "benches" / "fixture.sp").read_text())
    assert " ".join(fixture["vclk"][2:]) == "pulse(0 1.8 25n 1n 1n 24n 50n)"
    assert fixture["rclk"] == ["clk_s", "clk", "50"]
    assert fixture["rrst"] == ["rst_s", "rst_n", "50"]
    assert fixture["vccd"][2] == "{vccd}"


def test_loop_cut_is_the_generated_one():
    top = (ROOT / "circuits" / "gavot.sp").read_text()
    assert (ROOT / "benches" / "loop_cut.sp").read_text() == loopcut.cut(top)


def test_loop_cut_moves_only_the_feedback_network():
    top = elements((ROOT / "circuits" / "gavot.sp").read_text())
    cut = elements(loopcut.cut((ROOT / "circuits" / "gavot.sp").read_text()))
    changed = [name for name in top if top[name] != cut[name]]
    assert changed == ["xfb"]
    assert cut["xfb"][1] == "inmf" and top["xfb"][1] == "inm"


def test_loop_cut_refuses_a_changed_top():
    with pytest.raises(SystemExit):
        loopcut.cut("* title\n.subckt gavot a b\n.ends gavot\n")


def test_trim_header_sets_27_c_and_4_5_v():
    header = ".lib x tt\n.option seed=3\n.temp 85\n.param vdd=5.5\n"
    changed = tester.trim_header(header)
    assert ".temp 27" in changed and ".param vdd=4.5" in changed
    assert ".temp 85" not in changed and "seed=3" in changed


def test_trim_header_refuses_a_header_without_temperature():
    with pytest.raises(SimulationError):
        tester.trim_header(".param vdd=5.5\n")


def test_en_changes_land_on_the_clock_falling_edge():
    enable, times = tester.en_pwl([(0, None, "a", ""), (12, None, "a", ""), (7, None, "b", "")], 1.0)
    assert times[0] == pytest.approx(1e-6)
    assert times[1] == pytest.approx(1.6e-6)
    assert times[2] == pytest.approx(1.95e-6)
    assert enable.startswith("pwl(0 0 1e-06 0 1.002e-06 5 1.6e-06 5 1.602e-06 0 1.95e-06 0 1.952e-06 5)")


def test_late_changes_follow_the_rising_edge_and_the_next_returns_to_the_grid():
    changes = [(0, None, "a", ""), (85, 10, "b", ""), (3, None, "a", "")]
    for period in (62.5e-9, 50e-9, 40e-9):
        _, times = tester.en_pwl(changes, 1.0, period)
        assert times[1] == pytest.approx(1e-6 + 85 * period + period / 2 + 0.5e-9 + 10e-9)
        assert times[2] == pytest.approx(1e-6 + 88 * period)
    _, times = tester.en_pwl(changes, 1.0)
    assert times[1] - times[0] == pytest.approx(85 * 50e-9 + 35.5e-9)


def test_reenable_changes_alternate_and_cover_every_state():
    changes = tester.REENABLE_CHANGES
    assert [label.split()[0] for *_, label in changes] == ["rise", "fall"] * (len(changes) // 2)
    assert {group for _, _, group, _ in changes} == {"reenable", "late_reenable"}
    states = {label.split()[2].rstrip(",") for *_, label in changes}
    assert states == {"OFF", "GRIP", "BIAS", "OPEN", "TRICKLE", "RAMP_UP", "SETTLE", "RELEASE", "ON", "GRAB",
                      "RAMP_DOWN", "TAIL", "CLAMP", "STOP", "LOOSE"}
    late = [after for _, after, *_ in changes if after is not None]
    assert late == [10, 300, 700]
    assert all(cycles >= 1 for cycles, *_ in changes[1:])


def test_logic_link_is_lower_case_and_points_at_the_program(tmp_path):
    folder = tmp_path / "Run With Capitals"
    folder.mkdir()
    program = tmp_path / "Program.vvp"
    program.write_text("#! vvp\n")
    name = ngspice.logic_link(folder, program)
    assert name == name.lower()
    assert (folder / name).resolve() == program.resolve()
    assert ngspice.logic_link(folder, program) == name
