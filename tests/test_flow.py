import json

import pytest

from agasar import flow

CASES = "tests/cases"


def test_figures_read_back_with_their_sign():
    print("reading a timing report with a negative setup slack")
    text = "OpenROAD 26Q2\nsetup_slack_slow_ns = -0.6858\nhold_slack_slow_ns = 0.3938\n"
    figures = flow.parse_figures(text, ["setup_slack_slow_ns", "hold_slack_slow_ns"])
    assert figures == {"setup_slack_slow_ns": -0.6858, "hold_slack_slow_ns": 0.3938}


def test_missing_figure_fails():
    print("a report without its hold slack")
    with pytest.raises(ValueError, match="hold_slack_fast_ns"):
        flow.parse_figures("setup_slack_fast_ns = 0.2\n", ["setup_slack_fast_ns", "hold_slack_fast_ns"])


def test_garbled_figure_fails():
    print("a report with a slack that is no number")
    with pytest.raises(ValueError, match="not a number"):
        flow.parse_figures("setup_slack_slow_ns = -0.6x\n", ["setup_slack_slow_ns"])


def test_repeated_figure_fails():
    print("a report that prints one figure twice")
    with pytest.raises(ValueError, match="twice"):
        flow.parse_figures("hold_slack_slow_ns = 0.1\nhold_slack_slow_ns = 0.2\n", ["hold_slack_slow_ns"])


def test_power_total_in_watts():
    print("reading report_power's total")
    with open(f"{CASES}/flow_power_report.txt") as report:
        assert flow.total_power(report.read()) == pytest.approx(1.104192e-3)


def test_power_without_total_fails():
    print("a power report cut before its total")
    with pytest.raises(ValueError, match="Total"):
        flow.total_power("Group Internal Switching Leakage Total\nSequential 1e-4 1e-5 1e-8 1.1e-4 50%\n")


def test_route_violations_are_those_after_the_last_iteration():
    print("reading the detailed router's metrics")
    assert flow.route_violations(f"{CASES}/flow_route_metrics.json") == 3


def test_route_metrics_without_the_count_fail(tmp_path):
    print("router metrics without the final count")
    path = tmp_path / "route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 4}))
    with pytest.raises(ValueError, match="drc_errors"):
        flow.route_violations(path)


def test_route_metrics_with_a_garbled_count_fail(tmp_path):
    print("router metrics with a count that is no integer")
    path = tmp_path / "route.json"
    path.write_text(json.dumps({flow.ROUTE_ERRORS: "none"}))
    with pytest.raises(ValueError):
        flow.route_violations(path)


def test_areas_read_back(tmp_path):
    print("reading the placed and core areas")
    path = tmp_path / "report.json"
    path.write_text(json.dumps({flow.AREA_CELLS: 6880.2, flow.AREA_CORE: 13335.8}))
    assert flow.areas(path) == {"logic_cell_area_um2": 6880.2, "logic_core_area_um2": 13335.8}


def test_missing_area_fails(tmp_path):
    print("final metrics without the core area")
    path = tmp_path / "report.json"
    path.write_text(json.dumps({flow.AREA_CELLS: 6880.2}))
    with pytest.raises(ValueError, match="core"):
        flow.areas(path)
