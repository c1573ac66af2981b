import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("trim_flow", ROOT / "logic" / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def text(name):
    return (CASES / name).read_text()


def test_known_slacks():
    assert flow.worst_slacks(text("flow_slack.log")) == {"slow": 0.85, "fast": 0.25}


def test_worse_of_setup_and_hold_in_both_orders():
    assert flow.worst_slacks(text("flow_slack_setup_worse_at_slow.log")) == {"slow": -0.125, "fast": 0.0625}
    assert flow.worst_slacks(text("flow_slack_hold_first.log")) == {"slow": -0.25, "fast": 0.375}


@pytest.mark.parametrize("name", ["flow_slack_no_fast_hold.log", "flow_slack_garbled.log",
                                  "flow_slack_unconstrained.log", "flow_drc_two.rpt"])
def test_incomplete_slack_fails(name):
    with pytest.raises(flow.ReportError):
        flow.worst_slacks(text(name))


def test_repeated_slack_fails():
    with pytest.raises(flow.ReportError):
        flow.worst_slacks(text("flow_slack.log") + "worst_slack fast hold 0.5\n")


def test_drc_markers():
    assert flow.drc_markers(text("flow_drc_clean.rpt")) == 0
    assert flow.drc_markers(text("flow_drc_two.rpt")) == 2


def test_garbled_drc_report_fails():
    with pytest.raises(flow.ReportError):
        flow.drc_markers(text("flow_drc_garbled.rpt"))
    with pytest.raises(flow.ReportError):
        flow.drc_markers(text("flow_drc_two.rpt") + "violation type: Short\n")


def test_known_figures():
    figures = flow.flow_figures(CASES / "flow_slack.log", CASES / "flow_drc_two.rpt",
                                CASES / "flow_final_metrics.json", CASES / "flow_route_metrics.json")
    # two markers, one slew and two fanout violations, one antenna net
    assert figures == {"slack_slow_ns": 0.85, "slack_fast_ns": 0.25, "violations": 6}


@pytest.mark.parametrize("final", ["flow_final_metrics_no_fanout.json", "flow_final_metrics_cut.json",
                                   "flow_slack.log", "no_such_report.json"])
def test_bad_metrics_fail(final):
    with pytest.raises(flow.ReportError):
        flow.flow_figures(CASES / "flow_slack.log", CASES / "flow_drc_clean.rpt", CASES / final,
                          CASES / "flow_route_metrics.json")


@pytest.mark.parametrize("slack, drc", [("no_such.log", "flow_drc_clean.rpt"), ("flow_slack.log", "no_such.rpt")])
def test_missing_report_fails(slack, drc):
    with pytest.raises(flow.ReportError):
        flow.flow_figures(CASES / slack, CASES / drc, CASES / "flow_final_metrics.json",
                          CASES / "flow_route_metrics.json")
