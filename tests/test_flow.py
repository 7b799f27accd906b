"""Routed sequencer figure tests."""

import json

import pytest

from diewake.flow import FlowError, figures, main, read_corner_slack, read_metric, worst_slack


def write_reports(folder, slack_text, route=None):
    (folder / "6_corner_slack.txt").write_text(slack_text)
    route = route if route is not None else {
        "detailedroute__route__drc_errors": 2,
        "detailedroute__antenna__violating__nets": 1,
    }
    (folder / "5_2_route.json").write_text(json.dumps(route))


def test_worst_slack_takes_the_smaller_corner_in_either_order():
    slow_first = {("slow", "setup"): 0.30, ("fast", "setup"): 1.20, ("slow", "hold"): 0.40, ("fast", "hold"): 0.12}
    fast_first = {("fast", "setup"): 1.20, ("slow", "setup"): 0.30, ("fast", "hold"): 0.12, ("slow", "hold"): 0.40}
    for slack in (slow_first, fast_first):
        assert worst_slack(slack, "setup") == (0.30, "slow")
        assert worst_slack(slack, "hold") == (0.12, "fast")


def test_a_negative_slack_stays_negative():
    slack = {("slow", "setup"): -0.25, ("fast", "setup"): 0.50}
    assert worst_slack(slack, "setup") == (-0.25, "slow")


def test_figures_from_reports(tmp_path, capsys):
    write_reports(tmp_path, "slow setup 0.302\nslow hold 0.51\nfast setup 2.5\nfast hold 0.1238\n")
    values = figures(tmp_path, tmp_path)
    assert values == {"setup_slack_ns": 0.302, "hold_slack_ns": 0.1238, "route_violations": 3}
    assert main([str(tmp_path), str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "setup_slack_ns = 0.3020" in out
    assert "hold_slack_ns = 0.1238" in out
    assert "route_violations = 3" in out


def test_a_missing_corner_fails(tmp_path):
    write_reports(tmp_path, "slow setup 0.3\nslow hold 0.5\n")
    with pytest.raises(FlowError, match="fast setup"):
        read_corner_slack(tmp_path / "6_corner_slack.txt")


def test_a_garbled_slack_fails(tmp_path):
    write_reports(tmp_path, "slow setup 0.3\nslow hold abc\nfast setup 1\nfast hold 1\n")
    with pytest.raises(FlowError, match="not a number"):
        read_corner_slack(tmp_path / "6_corner_slack.txt")
    write_reports(tmp_path, "slow setup nan\nslow hold 1\nfast setup 1\nfast hold 1\n")
    with pytest.raises(FlowError, match="finite"):
        read_corner_slack(tmp_path / "6_corner_slack.txt")
    write_reports(tmp_path, "slow setup\n")
    with pytest.raises(FlowError, match="expected"):
        read_corner_slack(tmp_path / "6_corner_slack.txt")


def test_missing_reports_fail(tmp_path, capsys):
    with pytest.raises(FlowError, match="cannot read"):
        read_corner_slack(tmp_path / "6_corner_slack.txt")
    with pytest.raises(FlowError, match="cannot read"):
        read_metric(tmp_path / "5_2_route.json", "detailedroute__route__drc_errors")
    assert main([str(tmp_path), str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_a_missing_or_garbled_metric_fails(tmp_path):
    write_reports(tmp_path, "slow setup 1\nslow hold 1\nfast setup 1\nfast hold 1\n", route={"other": 1})
    with pytest.raises(FlowError, match="has no detailedroute__route__drc_errors"):
        figures(tmp_path, tmp_path)
    (tmp_path / "5_2_route.json").write_text("{not json")
    with pytest.raises(FlowError, match="not JSON"):
        figures(tmp_path, tmp_path)
