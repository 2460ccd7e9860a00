import pytest

from benches import flow

REPORT = """\
setup slack slow: 0.4210
hold slack slow: 0.2365
setup slack fast: 1.5533
hold slack fast: -0.0120
late derate: 1.0500
early derate: 0.9500
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           2.266506e-03 5.782543e-05 2.941638e-07 2.324626e-03  45.0%
Clock                1.802871e-03 7.084761e-04 5.147614e-07 2.511862e-03  48.7%
------------------------------------------------------------------------
Total                4.200810e-03 9.582929e-04 1.315686e-06 5.160418e-03 100.0%
                            81.4%        18.6%         0.0%
Design area 58658 um^2 45% utilization.
die: 395.845 x 380.5
"""

METRICS = {"detailedroute__route__drc_errors": 3, "globalroute__antenna__violating__nets": 0}


def test_report_figures():
    found = flow.figures(flow.parse_report(REPORT), METRICS)
    assert found["setup_slack_slow_ns"] == pytest.approx(0.421)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.2365)
    assert found["setup_slack_fast_ns"] == pytest.approx(1.5533)
    assert found["hold_slack_fast_ns"] == pytest.approx(-0.012)
    assert found["logic_power_mw"] == pytest.approx(5.160418)
    assert found["derate_pct"] == pytest.approx(5.0)
    assert found["route_violations"] == 3
    assert found["logic_area_um2"] == pytest.approx(58658)
    assert (found["die_width_um"], found["die_height_um"]) == pytest.approx((395.845, 380.5))


def test_derate_takes_the_smaller_side():
    for late, early, expected in (("1.0500", "0.9800", 2.0), ("1.0200", "0.9500", 2.0)):
        text = REPORT.replace("late derate: 1.0500", f"late derate: {late}")
        text = text.replace("early derate: 0.9500", f"early derate: {early}")
        assert flow.figures(flow.parse_report(text), METRICS)["derate_pct"] == pytest.approx(expected)


@pytest.mark.parametrize("late, early", [("1.0000", "0.9500"), ("1.0500", "1.0000"), ("0.9500", "1.0500")])
def test_missing_or_swapped_derate_fails(late, early):
    text = REPORT.replace("late derate: 1.0500", f"late derate: {late}")
    text = text.replace("early derate: 0.9500", f"early derate: {early}")
    with pytest.raises(flow.FlowError):
        flow.figures(flow.parse_report(text), METRICS)


def test_slow_and_fast_are_not_swapped():
    found = flow.parse_report(REPORT)
    assert found["setup_slack_slow_ns"] != found["setup_slack_fast_ns"]
    assert found["hold_slack_slow_ns"] != found["hold_slack_fast_ns"]


@pytest.mark.parametrize("line", ["setup slack slow: 0.4210", "late derate: 1.0500", "Design area 58658",
                                  "Total                4.2"])
def test_missing_line_fails(line):
    text = "\n".join(row for row in REPORT.splitlines() if not row.startswith(line))
    with pytest.raises(flow.FlowError):
        flow.parse_report(text)


def test_repeated_line_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_report(REPORT + "setup slack slow: -1.0\n")


@pytest.mark.parametrize("value", ["INF?", "inf", "nan"])
def test_garbled_value_fails(value):
    with pytest.raises(flow.FlowError):
        flow.parse_report(REPORT.replace("hold slack fast: -0.0120", f"hold slack fast: {value}"))


def test_route_metrics_without_count_fail():
    with pytest.raises(flow.FlowError):
        flow.figures(flow.parse_report(REPORT), {"globalroute__antenna__violating__nets": 0})
