"""The disabled-output bench's measurement, run on stand-in loads with known answers."""

import math
import re
from pathlib import Path

import pytest
import standin

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "disabled.sp"
FIXTURE = ROOT / "benches" / "fixture.sp"
FIGURES = ["loss_g2_db", "loss_g8_db", "loss_db"]

# the fixture's element and mid-rail, without the amplifier
ELEMENT = """
.param vdd=5 vccd=1.8 seq_on=1
vmid_src vmid 0 2.5
rel out vmid 1k
cel out vmid 20p
"""


def stand_in_deck(load):
    lines = standin.splice(BENCH.read_text().split("\n"), ELEMENT + load,
                           lambda word, kept: word.startswith(("xdut", ".include")))
    return "\n".join(lines) + "\n"


def expected_loss(resistance, capacitance):
    """Worst loss over the bench's 61 points from 2 to 8 MHz of the element with a load beside it, in dB."""
    worst = -math.inf
    for step in range(61):
        omega = 2 * math.pi * (2e6 + step * 0.1e6)
        element = complex(1e-3, omega * 20e-12)
        load = complex(1 / resistance, omega * capacitance)
        worst = max(worst, 20 * math.log10(abs(element + load) / abs(element)))
    return worst


def test_a_known_load_gives_its_loss(tmp_path):
    figures, _ = standin.run(tmp_path, "disabled_stand_in.sp", stand_in_deck("rload out vmid 9.2k\ncload out vmid 2.2p\n"),
                             FIGURES)
    assert expected_loss(9.2e3, 2.2e-12) == pytest.approx(0.90, abs=0.01)
    assert figures["loss_db"] == pytest.approx(expected_loss(9.2e3, 2.2e-12), abs=0.002)


@pytest.mark.parametrize("low, high", [("5k", "20k"), ("20k", "5k")], ids=["gain_2_worse", "gain_8_worse"])
def test_the_worse_gain_is_taken(tmp_path, low, high):
    load = f"rload out vmid {{gain8 > 0.5 ? {high} : {low}}}\n"
    figures, _ = standin.run(tmp_path, "disabled_stand_in.sp", stand_in_deck(load), FIGURES)
    values = {"5k": 5e3, "20k": 20e3}
    assert figures["loss_g2_db"] == pytest.approx(expected_loss(values[low], 0), abs=0.002)
    assert figures["loss_g8_db"] == pytest.approx(expected_loss(values[high], 0), abs=0.002)
    assert figures["loss_db"] == pytest.approx(expected_loss(5e3, 0), abs=0.002)


def test_an_open_output_loses_nothing(tmp_path):
    figures, _ = standin.run(tmp_path, "disabled_stand_in.sp", stand_in_deck("rload out vmid 1e12\n"), FIGURES)
    assert figures["loss_db"] == pytest.approx(0, abs=1e-4)


def test_a_missing_output_prints_no_loss(tmp_path):
    deck = stand_in_deck("rload out vmid 9.2k\n").replace("v(out) - v(vmid)", "v(nowhere)")
    figures, _ = standin.run(tmp_path, "disabled_stand_in.sp", deck, FIGURES)
    assert figures["loss_db"] is None or math.isnan(figures["loss_db"])


def test_the_element_alone_matches_the_fixture():
    fixture = FIXTURE.read_text()
    bench = BENCH.read_text()
    for name in ("rel", "cel"):
        value = re.search(rf"^{name} out vmid (\S+)$", fixture, re.M).group(1)
        assert re.search(rf"^{name}_alone alone 0 {re.escape(value)}$", bench, re.M)
