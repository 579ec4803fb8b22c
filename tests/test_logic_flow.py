from pathlib import Path

import pytest

from scripts import logic_flow_report as report

CASES = Path(__file__).resolve().parent / "cases"
FINISH = (CASES / "logic_finish_small.rpt").read_text()
ROUTE = (CASES / "logic_route_small.log").read_text()


def edited(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


# KNOWN ANSWERS
def test_known_answer():
    assert report.slacks(FINISH) == (pytest.approx(43.65), pytest.approx(0.21))
    assert report.route_violations(ROUTE) == 3


def test_setup_takes_the_worst_path_after_the_summary_line():
    text = edited(FINISH, "121.75   slack (MET)", "-3.10   slack (VIOLATED)")
    assert report.slacks(text)[0] == pytest.approx(-3.10)


def test_setup_takes_the_summary_line_when_it_is_worst():
    text = edited(FINISH, "worst slack max 43.65", "worst slack max -1.25")
    assert report.slacks(text)[0] == pytest.approx(-1.25)


def test_hold_takes_the_worst_path_in_either_order():
    assert report.slacks(edited(FINISH, "0.21   slack (MET)", "0.35   slack (MET)"))[1] == pytest.approx(0.28)
    assert report.slacks(edited(FINISH, "0.28   slack (MET)", "0.05   slack (MET)"))[1] == pytest.approx(0.05)


def test_hold_keeps_its_sign():
    text = edited(FINISH, "0.21   slack (MET)", "-0.21   slack (VIOLATED)")
    assert report.slacks(text)[1] == pytest.approx(-0.21)


def test_route_takes_the_last_iteration():
    assert report.route_violations(edited(ROUTE, "Number of violations = 3.", "Number of violations = 0.")) == 0


# MISSING AND GARBLED INPUT
@pytest.mark.parametrize("title", [
    "finish report_worst_slack",
    "finish report_checks -path_delay min",
    "finish report_checks -path_delay max",
])
def test_missing_section_fails(title):
    with pytest.raises(report.ReportError):
        report.slacks(edited(FINISH, title, "finish report_other"))


@pytest.mark.parametrize("old, new", [
    ("worst slack max 43.65", "worst slack max 43.6.5"),
    ("worst slack max 43.65", "worst slack max nan"),
    ("0.28   slack (MET)", "0.2B   slack (MET)"),
    ("121.75   slack (MET)", "slack (MET)"),
    ("                                 43.65   slack (MET)\n", ""),
])
def test_garbled_slack_fails(old, new):
    with pytest.raises(report.ReportError):
        report.slacks(edited(FINISH, old, new))


def test_a_missing_corner_fails():
    with pytest.raises(report.ReportError):
        report.slacks(FINISH.replace("Corner: fast", "Corner: typical"))


@pytest.mark.parametrize("old, new", [
    ("Number of violations = 3.", "Number of violations = 3x."),
    ("Number of violations = 3.", "Number of violations = -3."),
    ("[INFO DRT-0198] Complete detail routing.\n", ""),
])
def test_garbled_route_log_fails(old, new):
    with pytest.raises(report.ReportError):
        report.route_violations(edited(ROUTE, old, new))


def test_route_log_without_counts_fails():
    with pytest.raises(report.ReportError):
        report.route_violations("[INFO DRT-0198] Complete detail routing.\n")


# COMMAND
def test_command_prints_figures(capsys):
    assert report.main([str(CASES / "logic_finish_small.rpt"), str(CASES / "logic_route_small.log")]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 3",
        "setup_slack_ns = 43.650",
        "hold_slack_ns = 0.210",
    ]


def test_command_with_a_missing_report_prints_no_figure(tmp_path, capsys):
    assert report.main([str(tmp_path / "6_finish.rpt"), str(CASES / "logic_route_small.log")]) == 1
    assert "=" not in capsys.readouterr().out
