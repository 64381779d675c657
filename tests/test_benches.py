"""The bench fixture, the loop cut and the tester's deck."""

import re
from pathlib import Path

import pytest

from gavot import loopcut, tester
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
    text = (ROOT / "benches" / "fixture.sp").read_text()
    pulses = re.findall(r"pulse\(([^)]*)\)", text)
    assert len(pulses) == 6
    assert all(pulse.split()[3:5] == ["2n", "2n"] for pulse in pulses)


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
