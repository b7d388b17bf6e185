import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import flow_figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def write_slack(path, values):
    path.write_text("".join(f"{corner}_{check}_ns = {value}\n" for (corner, check), value in values.items()))
    return path


# ROUTING

def test_counts_violations_in_the_report():
    assert flow_figures.drc_violations(CASES / "flow_drc_two.rpt") == 2


def test_empty_report_has_no_violations():
    assert flow_figures.drc_violations(CASES / "flow_drc_empty.rpt") == 0


def test_garbled_report_fails():
    with pytest.raises(flow_figures.FigureError, match="unexpected line"):
        flow_figures.drc_violations(CASES / "flow_drc_garbled.rpt")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow_figures.FigureError, match="missing"):
        flow_figures.drc_violations(tmp_path / "5_route_drc.rpt")


def test_last_logged_count_is_taken():
    assert flow_figures.logged_violations(CASES / "flow_route_two.log") == 2
    assert flow_figures.logged_violations(CASES / "flow_route_clean.log") == 0


def test_log_without_count_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(flow_figures.FigureError, match="no count"):
        flow_figures.logged_violations(log)


def test_report_and_log_must_agree():
    with pytest.raises(flow_figures.FigureError, match="logs 0 violations"):
        flow_figures.figures(CASES / "flow_drc_two.rpt", CASES / "flow_route_clean.log", CASES / "flow_slack_good.log")


# TIMING

def test_figures_take_the_worst_check_at_each_corner():
    result = flow_figures.figures(CASES / "flow_drc_two.rpt", CASES / "flow_route_two.log", CASES / "flow_slack_good.log")
    assert result["route_violations"] == 2
    assert result["slow_slack_ns"] == pytest.approx(0.2924)
    assert result["fast_slack_ns"] == pytest.approx(-0.3)


@pytest.mark.parametrize("setup, hold", [(0.5, 0.2), (0.2, 0.5), (-0.2, 0.5), (0.5, -0.2)])
def test_worst_is_taken_in_either_order(tmp_path, setup, hold):
    values = {("slow", "setup"): setup, ("slow", "hold"): hold, ("fast", "setup"): hold, ("fast", "hold"): setup}
    slack = write_slack(tmp_path / "slack.log", values)
    result = flow_figures.figures(CASES / "flow_drc_empty.rpt", CASES / "flow_route_clean.log", slack)
    assert result["slow_slack_ns"] == min(setup, hold)
    assert result["fast_slack_ns"] == min(setup, hold)


def test_corners_are_not_swapped(tmp_path):
    values = {("slow", "setup"): 3.0, ("slow", "hold"): 2.0, ("fast", "setup"): 5.0, ("fast", "hold"): 4.0}
    result = flow_figures.figures(CASES / "flow_drc_empty.rpt", CASES / "flow_route_clean.log",
                                  write_slack(tmp_path / "slack.log", values))
    assert (result["slow_slack_ns"], result["fast_slack_ns"]) == (2.0, 4.0)


@pytest.mark.parametrize("case, message", [
    ("flow_slack_missing.log", "0 lines of fast_hold_ns"),
    ("flow_slack_garbled.log", "not a number"),
    ("flow_slack_unconstrained.log", "no path was timed"),
])
def test_bad_slack_output_fails(case, message):
    with pytest.raises(flow_figures.FigureError, match=message):
        flow_figures.slacks(CASES / case)


def test_repeated_slack_line_fails(tmp_path):
    slack = tmp_path / "slack.log"
    slack.write_text((CASES / "flow_slack_good.log").read_text() + "slow_hold_ns = 0.5\n")
    with pytest.raises(flow_figures.FigureError, match="2 lines of slow_hold_ns"):
        flow_figures.slacks(slack)


def test_command_exits_non_zero_on_a_missing_file(tmp_path, capsys):
    code = flow_figures.main(["--drc", str(tmp_path / "none.rpt"), "--route-log", str(CASES / "flow_route_clean.log"),
                              "--slack", str(CASES / "flow_slack_good.log")])
    assert code == 1
    assert "missing" in capsys.readouterr().err
