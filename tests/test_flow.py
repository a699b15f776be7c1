# ------------------------------------------------------------------------------------------
# test_flow.py   known answers for the flow's report parsing
# ------------------------------------------------------------------------------------------
from pathlib import Path

import pytest

from lifelinerx import flow

CASES = Path(__file__).resolve().parent / "cases"


def report(name):
    return (CASES / name).read_text()


# ---- slack ----
def test_known_answers_in_ns():
    slacks, size = flow.parse_timing(report("flow_timing_slow.rpt"), "slow")
    assert slacks["setup_slack_slow_ns"] == pytest.approx(0.04695)
    assert slacks["hold_slack_slow_ns"] == pytest.approx(0.01250)
    assert size == {"cell_count": 6112, "area_um2": pytest.approx(1318.52), "flip_flops": 1090}


def test_negative_slack_keeps_its_sign():
    slacks, _ = flow.parse_timing(report("flow_timing_negative.rpt"), "fast")
    assert slacks["setup_slack_fast_ns"] == pytest.approx(-0.37736)
    assert slacks["hold_slack_fast_ns"] == pytest.approx(0.01250)


@pytest.mark.parametrize("name", ["flow_timing_worst_first.rpt", "flow_timing_worst_last.rpt"])
def test_worst_of_several_in_either_order(name):
    slacks, _ = flow.parse_timing(report(name), "slow")
    assert slacks["hold_slack_slow_ns"] == pytest.approx(0.0032)


def test_worst_setup_across_groups_in_either_order():
    lines = report("flow_timing_slow.rpt").split("== setup\n")[1].split("== hold")[0].splitlines()
    groups, current = [], []
    for line in lines:
        if line.startswith("max_delay/") and current:
            groups.append(current)
            current = []
        current.append(line)
    groups.append(current)
    forward = [line for group in groups for line in group]
    backward = [line for group in reversed(groups) for line in group]
    assert flow.worst_slack(forward, "setup") == pytest.approx(46.95)
    assert flow.worst_slack(backward, "setup") == pytest.approx(46.95)


def test_time_unit_scales_ps_and_ns():
    assert flow.time_unit_ns("9.999999960041972e-13") == pytest.approx(1e-3)
    assert flow.time_unit_ns("1e-09") == pytest.approx(1.0)
    with pytest.raises(flow.FlowError):
        flow.time_unit_ns("1e-06")


# ---- broken reports ----
@pytest.mark.parametrize("name", ["flow_timing_stopped.rpt", "flow_timing_garbled.rpt",
                                  "flow_timing_swapped.rpt", "flow_timing_unconstrained.rpt"])
def test_broken_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.parse_timing(report(name), "slow")


def test_forwarded_word_clock_alone_passes():
    text = report("flow_timing_slow.rpt").replace(
        "== unconstrained\n", "== unconstrained\nWarning: There is 1 unconstrained endpoint.\n  clk_word\n")
    slacks, _ = flow.parse_timing(text, "slow")
    assert slacks["setup_slack_slow_ns"] == pytest.approx(0.04695)


def test_wrong_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_timing(report("flow_timing_slow.rpt"), "fast")


def test_missing_hold_section_fails():
    text = report("flow_timing_slow.rpt").replace("== hold", "== held")
    with pytest.raises(flow.FlowError):
        flow.parse_timing(text, "slow")


def test_sign_against_mark_fails():
    text = report("flow_timing_slow.rpt").replace("66.90 (MET)", "66.90 (VIOLATED)")
    with pytest.raises(flow.FlowError):
        flow.parse_timing(text, "slow")


def test_empty_report_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_timing("", "slow")


# ---- detailed route ----
def test_route_violations_after_last_iteration():
    assert flow.route_violations(report("flow_route_clean.log")) == 0
    assert flow.route_violations(report("flow_route_violations.log")) == 3


def test_route_log_that_stops_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(report("flow_route_stopped.log"))
    with pytest.raises(flow.FlowError):
        flow.route_violations("")
