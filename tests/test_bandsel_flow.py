# ==============================================================================
# test_bandsel_flow.py    Slack and violations from the flow's reports
# ==============================================================================

import pytest

import bandsel_flow as flow
from benchlib import BenchError
from casefiles import CASES, read_case


def test_report_figures():
    report = flow.parse_report(read_case("bandsel_report.log"))
    assert report == {"setup_slack_ns": pytest.approx(0.382),
                      "hold_slack_ns": pytest.approx(0.1922), "antenna_nets": 0}


def test_route_violations():
    assert flow.route_violations(read_case("bandsel_route.json")) == 2


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_corners_in_both_orders(order):
    first, second = order
    reports = {
        first: {"setup_slack_ns": -0.25, "hold_slack_ns": 0.4, "antenna_nets": 0},
        second: {"setup_slack_ns": 4.1, "hold_slack_ns": 0.19, "antenna_nets": 3},
    }
    assert flow.worst(reports, 2) == {"setup_slack_ns": -0.25, "hold_slack_ns": 0.19,
                                      "violations": 5}


def test_no_corner_fails():
    with pytest.raises(BenchError):
        flow.worst({}, 0)


@pytest.mark.parametrize("text", [
    "",
    read_case("bandsel_report.log").replace("hold_slack_ns 0.1922\n", ""),
    read_case("bandsel_report.log").replace("0.3820", "INF"),
    read_case("bandsel_report.log").replace("0.3820", "1e+30"),
    read_case("bandsel_report.log") + "setup_slack_ns 0.5\n",
])
def test_missing_or_garbled_report_fails(text):
    with pytest.raises(BenchError):
        flow.parse_report(text)


@pytest.mark.parametrize("text", ["", "{\"detailedroute__route__wirelength\": 3}", "{\"detailedroute"])
def test_missing_or_garbled_metrics_fail(text):
    with pytest.raises(BenchError):
        flow.route_violations(text)
