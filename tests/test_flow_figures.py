# ----------------------------------------------------------------------------
# test_flow_figures.py   figures read from the flow's reports
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("figures", ROOT / "flow" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)

ROUTE = CASES / "route.json"


def variant(tmp_path, case, old, new):
    text = (CASES / case).read_text()
    assert old in text
    path = tmp_path / case
    path.write_text(text.replace(old, new))
    return path


# ---- known figures ---------------------------------------------------------------
def test_slow_setup_and_fast_hold_are_worst():
    assert figures.figures(CASES / "corners_slow_worst.rpt", ROUTE) == {
        "clock_period_ns": "4.000",
        "setup_slack_ns": "-0.162",
        "hold_slack_ns": "0.059",
        "route_violations": "2",
    }


def test_fast_setup_and_slow_hold_are_worst():
    values = figures.figures(CASES / "corners_fast_worst.rpt", ROUTE)
    assert values["setup_slack_ns"] == "-0.044"
    assert values["hold_slack_ns"] == "0.031"


def test_main_prints_four_figures(capsys):
    status = figures.main(["figures.py", str(CASES / "corners_slow_worst.rpt"), str(ROUTE)])
    lines = capsys.readouterr().out.splitlines()
    assert status == 0
    assert [line.split(" = ")[0] for line in lines] == [
        "clock_period_ns", "setup_slack_ns", "hold_slack_ns", "route_violations"]


# ---- inputs that must fail ---------------------------------------------------------
def test_garbled_slack_fails():
    with pytest.raises(figures.ReportError, match="not a number"):
        figures.figures(CASES / "corners_garbled.rpt", ROUTE)


def test_missing_corner_fails(tmp_path):
    report = variant(tmp_path, "corners_slow_worst.rpt", "-scenes fast -path_delay min",
                     "-scenes typ -path_delay min")
    with pytest.raises(figures.ReportError, match="fast -path_delay min"):
        figures.figures(report, ROUTE)


def test_empty_table_fails(tmp_path):
    report = variant(tmp_path, "corners_fast_worst.rpt",
                     "asynchronous                            0.470\n"
                     "clk                                     0.031\n"
                     "start                                   0.528\n", "")
    with pytest.raises(figures.ReportError, match="empty table"):
        figures.figures(report, ROUTE)


def test_missing_clock_fails(tmp_path):
    report = variant(tmp_path, "corners_slow_worst.rpt", "clk                       4.00",
                     "clk2                      4.00")
    with pytest.raises(figures.ReportError, match="clock clk"):
        figures.figures(report, ROUTE)


def test_missing_route_count_fails():
    with pytest.raises(figures.ReportError, match="violations"):
        figures.figures(CASES / "corners_slow_worst.rpt", CASES / "route_no_count.json")


def test_missing_report_prints_nothing(tmp_path, capsys):
    status = figures.main(["figures.py", str(tmp_path / "none.rpt"), str(ROUTE)])
    assert status != 0
    assert capsys.readouterr().out == ""
