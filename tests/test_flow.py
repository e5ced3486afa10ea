"""Routed control logic figures tests"""

from pathlib import Path

import pytest

from ishmarg import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def test_worst_setup_and_hold_of_a_corner():
    setup, setup_end, hold, hold_end = flow.worst_slacks(CASES / "slow.rpt")
    assert setup == pytest.approx(-0.1431)
    assert setup_end == "_26_"
    assert hold == pytest.approx(0.0431)
    assert hold_end == "_21_"


def test_borrowing_latch_is_judged_at_its_closing_edge():
    setup, setup_end, hold, _ = flow.worst_slacks(CASES / "borrow.rpt")
    assert setup == pytest.approx(4.8028 - 3.6478)
    assert setup_end == "_23_"
    assert hold == pytest.approx(0.0431)


@pytest.mark.parametrize("case", ["truncated.rpt", "no_hold.rpt", "infinite.rpt", "absent.rpt"])
def test_bad_timing_report_fails(case):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(CASES / case)


def test_text_before_the_first_path_fails(tmp_path):
    report = tmp_path / "report.rpt"
    report.write_text("Error: sdc line 3\n" + (CASES / "slow.rpt").read_text())
    with pytest.raises(flow.FlowError, match="before its first path"):
        flow.worst_slacks(report)


def test_clean_route_has_no_violations():
    assert flow.count_route_violations(CASES / "route_clean.rpt", CASES / "route_clean.log") == 0


def test_route_violations_are_counted():
    assert flow.count_route_violations(CASES / "route_two.rpt", CASES / "route_two.log") == 2


@pytest.mark.parametrize("report, log", [
    ("route_two.rpt", "route_clean.log"),
    ("route_unknown.rpt", "route_two.log"),
    ("absent.rpt", "route_clean.log"),
    ("route_clean.rpt", "antenna_clean.log"),
])
def test_bad_route_report_fails(report, log):
    with pytest.raises(flow.FlowError):
        flow.count_route_violations(CASES / report, CASES / log)


def test_antenna_violations_are_counted():
    assert flow.count_antenna_violations(CASES / "antenna_clean.log") == 0
    assert flow.count_antenna_violations(CASES / "antenna_three.log") == 3


@pytest.mark.parametrize("case", ["antenna_none.log", "absent.log"])
def test_antenna_log_without_a_count_fails(case):
    with pytest.raises(flow.FlowError):
        flow.count_antenna_violations(CASES / case)


def test_figures_are_printed(capsys):
    status = flow.main(["--timing", f"slow={CASES / 'slow.rpt'}", "--timing", f"fast={CASES / 'borrow.rpt'}",
                        "--route-report", str(CASES / "route_two.rpt"), "--route-log", str(CASES / "route_two.log"),
                        "--antenna-log", str(CASES / "antenna_three.log")])
    output = capsys.readouterr().out
    assert status == 0
    assert "setup_slack_ns = -0.1431" in output
    assert "hold_slack_ns = 0.0431" in output
    assert "violations = 5" in output


def test_missing_report_stops_with_an_error(capsys):
    status = flow.main(["--timing", f"slow={CASES / 'absent.rpt'}",
                        "--route-report", str(CASES / "route_clean.rpt"), "--route-log", str(CASES / "route_clean.log"),
                        "--antenna-log", str(CASES / "antenna_clean.log")])
    assert status == 1
    assert "setup_slack_ns" not in capsys.readouterr().out
