"""Known answers and bad lines for the finger merge of the extracted core."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "fingers.spice"

spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("XM"):
            words = line.split()
            params = {key: merge_fingers.number(value) for key, value in (word.split("=") for word in words[6:])}
            found[(words[1], words[3], params["l"])] = params
    return found


def test_parallel_fingers_become_one_device():
    text, fingers, count = merge_fingers.merge(CASE.read_text())
    assert (fingers, count) == (6, 4)
    output = devices(text)[("d1", "vdd", 1.25)]
    assert output["m"] == 3 and output["mult"] == 3
    assert output["w"] == 8.75


def test_flipped_finger_keeps_its_drain_geometry_on_the_drain():
    text, _, _ = merge_fingers.merge(CASE.read_text())
    output = devices(text)[("d1", "vdd", 1.25)]

    # drain areas 1, 1 (flipped finger's as) and 1; source areas 2, 3 and 1500
    assert output["ad"] == pytest.approx(1.0)
    assert output["as"] == pytest.approx((2 + 3 + 1500) / 3)
    assert output["pd"] == pytest.approx(4.0)
    assert output["ps"] == pytest.approx((6 + 8 + 6) / 3)


def test_other_length_gate_or_net_stays_apart():
    text, _, _ = merge_fingers.merge(CASE.read_text())
    found = devices(text)
    assert found[("d1", "vdd", 2.5)]["m"] == 1
    assert found[("d2", "vdd", 1.25)]["m"] == 1
    assert found[("vdd", "g", 1.25)]["m"] == 1


def test_other_lines_pass_unchanged():
    text, _, _ = merge_fingers.merge(CASE.read_text())
    assert "C0 d1 vdd 1.5e-15" in text.splitlines()
    assert text.splitlines()[-1] == ".ends pair"


@pytest.mark.parametrize("bad", ["w=8.75 l=1.25", "ad=1 pd=4 as=2 ps=6 w=8.75 l=one", "ad=1 pd=4 as=2 ps=6 w=8.75 l=1.25 nf"])
def test_garbled_transistor_line_fails(bad):
    line = f"X9 d1 g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 {bad}"
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(f".subckt bad d1 g vdd\n{line}\n.ends bad\n")


def test_netlist_without_transistors_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(".subckt empty a b\nC0 a b 1e-15\n.ends empty\n")
