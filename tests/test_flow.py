from pathlib import Path

import pytest

from towchop import flow

CASES = Path(__file__).parent / "cases"


def corner(name):
    return flow.corner_figures(flow.read_report(CASES / name))


def test_slack_lines_give_their_values():
    slow = corner("flow_sta_slow.txt")
    assert slow["setup_slack"] == pytest.approx(3.9099, abs=1e-6)
    assert slow["hold_slack"] == pytest.approx(0.3703, abs=1e-6)
    assert all(slow[label] == 0 for label in flow.COUNTS)


def test_negative_slack_and_counts():
    failing = corner("flow_sta_failing.txt")
    assert failing["setup_slack"] == pytest.approx(-0.042, abs=1e-6)
    assert failing["setup"] == 3
    assert failing["max slew"] == 2
    assert failing["max cap"] == 1
    assert failing["antenna"] == 1
    assert failing["check_setup"] == 1


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_over_corners_in_either_order(order):
    figures = {"slow": corner("flow_sta_slow.txt"), "fast": corner("flow_sta_fast.txt")}
    setup, hold = flow.worst({name: figures[name] for name in order})
    assert setup == pytest.approx(3.9099, abs=1e-6)
    assert hold == pytest.approx(0.1251, abs=1e-6)


@pytest.mark.parametrize("order", [("slow", "failing"), ("failing", "slow")])
def test_violations_add_up_over_corners(order):
    figures = {"slow": corner("flow_sta_slow.txt"), "failing": corner("flow_sta_failing.txt")}
    assert flow.violations(2, {name: figures[name] for name in order}) == 2 + 1 + 3 + 2 + 1 + 1


def test_drc_report_agrees_with_route_log():
    report = flow.read_report(CASES / "flow_drc_rpt.txt")
    assert flow.drc_count(report, flow.read_report(CASES / "flow_route.txt")) == 2
    empty = flow.read_report(CASES / "flow_drc_empty_rpt.txt")
    assert flow.drc_count(empty, flow.read_report(CASES / "flow_route_clean.txt")) == 0


def test_drc_report_against_another_count_fails():
    report = flow.read_report(CASES / "flow_drc_rpt.txt")
    with pytest.raises(flow.FlowError, match="route log 0"):
        flow.drc_count(report, flow.read_report(CASES / "flow_route_clean.txt"))
    with pytest.raises(flow.FlowError, match="no number"):
        flow.drc_count(report, "")


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError, match="no violation entry"):
        flow.drc_count(flow.read_report(CASES / "flow_drc_garbled_rpt.txt"), flow.read_report(CASES / "flow_route.txt"))


@pytest.mark.parametrize("name, message", [
    ("flow_sta_garbled.txt", "worst setup slack is INF"),
    ("flow_sta_cut.txt", "0 lines of max slew violation count"),
])
def test_garbled_or_cut_sta_log_fails(name, message):
    with pytest.raises(flow.FlowError, match=message):
        corner(name)


def test_doubled_slack_line_fails():
    text = flow.read_report(CASES / "flow_sta_slow.txt") + "worst slack min 0.2000\n"
    with pytest.raises(flow.FlowError, match="2 lines of worst slack min"):
        flow.corner_figures(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_report(tmp_path / "6_final.spef")


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst({})


def test_sdc_derates():
    assert flow.derated(flow.read_report(flow.DESIGN / "constraint.sdc"))
    assert not flow.derated("set_timing_derate -early 0.95\nset_timing_derate -late 1.5\n")
    assert not flow.derated("set_timing_derate -early 0.95\n# set_timing_derate -late 1.05\n")
