"""Sequencer flow figures"""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import sequencer_flow  # noqa: E402


def test_route_violations_known_answer():
    # the final count, not that of an early iteration
    assert sequencer_flow.route_violations(CASES / "flow_route_metrics.json") == 3


def test_route_metrics_without_count_fail():
    with pytest.raises(sequencer_flow.FigureError):
        sequencer_flow.route_violations(CASES / "flow_route_no_count.json")


def test_garbled_route_metrics_fail():
    with pytest.raises(sequencer_flow.FigureError):
        sequencer_flow.route_violations(CASES / "flow_route_garbled.json")


def test_missing_route_metrics_fail(tmp_path):
    with pytest.raises(sequencer_flow.FigureError):
        sequencer_flow.route_violations(tmp_path / "5_2_route.json")


def test_setup_worse_than_hold():
    assert sequencer_flow.corner_slack(CASES / "flow_slack_setup_worse.rpt") == pytest.approx(-0.317)


def test_hold_worse_than_setup():
    assert sequencer_flow.corner_slack(CASES / "flow_slack_hold_worse.rpt") == pytest.approx(-0.045)


def test_report_without_hold_fails():
    with pytest.raises(sequencer_flow.FigureError, match="hold"):
        sequencer_flow.corner_slack(CASES / "flow_slack_no_hold.rpt")


def test_garbled_slack_fails():
    with pytest.raises(sequencer_flow.FigureError):
        sequencer_flow.corner_slack(CASES / "flow_slack_garbled.rpt")


def test_unconstrained_design_fails():
    with pytest.raises(sequencer_flow.FigureError):
        sequencer_flow.corner_slack(CASES / "flow_slack_unconstrained.rpt")


def test_slack_in_other_unit_fails():
    with pytest.raises(sequencer_flow.FigureError, match="unit"):
        sequencer_flow.corner_slack(CASES / "flow_slack_picoseconds.rpt")


def test_missing_slack_report_fails(tmp_path):
    with pytest.raises(sequencer_flow.FigureError):
        sequencer_flow.corner_slack(tmp_path / "slack_slow.rpt")


def test_run_times_known_answer():
    wall, cpu = sequencer_flow.run_times(CASES / "flow_time.log")
    assert wall == pytest.approx(61.3)
    assert cpu == pytest.approx(72.65)
