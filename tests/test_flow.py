"""Reading the flow's corner slacks and routing violations."""

import json
from pathlib import Path

import pytest

from gavot.flow import FlowError, read_corner_slacks, read_route_violations

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def corner_report():
    return (CASES / "corner_slack.rpt").read_text()


def test_each_corner_and_check_gets_its_own_slack():
    slacks = read_corner_slacks(corner_report())
    assert slacks == {
        ("slow", "setup"): 28.0998,
        ("slow", "hold"): 0.6502,
        ("fast", "setup"): 30.4958,
        ("fast", "hold"): 0.1942,
    }


def test_negative_slack_keeps_its_sign():
    text = corner_report().replace("0.1942", "-0.0371")
    assert read_corner_slacks(text)[("fast", "hold")] == pytest.approx(-0.0371)


def test_sections_in_another_order_read_the_same():
    sections = corner_report().split("\n\n")
    reordered = "\n\n".join([sections[3], sections[2], sections[1], sections[0]])
    assert read_corner_slacks(reordered) == read_corner_slacks(corner_report())


def test_missing_corner_fails():
    text = corner_report().replace("corner fast hold", "corner fast other")
    with pytest.raises(FlowError, match="fast hold"):
        read_corner_slacks(text)


def test_section_without_paths_fails():
    text = corner_report().replace("clk                                     0.6502", "No paths found.")
    with pytest.raises(FlowError, match="slow hold"):
        read_corner_slacks(text)


def test_empty_or_garbled_report_fails():
    with pytest.raises(FlowError):
        read_corner_slacks("")
    with pytest.raises(FlowError):
        read_corner_slacks(corner_report().replace("28.0998", "28.0998 ns"))


def test_two_slack_rows_in_one_section_fail():
    text = corner_report().replace("clk                                    28.0998", "clk 28.0998\nclk 27.5")
    with pytest.raises(FlowError, match="out of place"):
        read_corner_slacks(text)


def test_route_violations_from_metric_and_report():
    metrics = (CASES / "route_metrics.json").read_text()
    assert read_route_violations(metrics, (CASES / "route_drc.rpt").read_text()) == 2
    clean = json.dumps({"detailedroute__route__drc_errors": 0})
    assert read_route_violations(clean, "") == 0


def test_route_metric_and_report_that_disagree_fail():
    clean = json.dumps({"detailedroute__route__drc_errors": 0})
    with pytest.raises(FlowError, match="lists 2"):
        read_route_violations(clean, (CASES / "route_drc.rpt").read_text())


def test_missing_or_garbled_route_metric_fails():
    with pytest.raises(FlowError, match="missing"):
        read_route_violations(json.dumps({"detailedroute__route__drc_errors__iter:0": 3}), "")
    with pytest.raises(FlowError):
        read_route_violations(json.dumps({"detailedroute__route__drc_errors": "none"}), "")
    with pytest.raises(ValueError):
        read_route_violations("{ truncated", "")
