import shutil
from pathlib import Path

import pytest

from flow import figures

CASES = Path(__file__).parent / "cases"
RUN = CASES / "flow_run"
REPORTS = Path("reports/ihp-sg13g2/puktrim_cal/base")
LOGS = Path("logs/ihp-sg13g2/puktrim_cal/base")


def run_main(work, capsys):
    status = figures.main([str(work)])
    output = capsys.readouterr()
    printed = {}
    for line in output.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            printed[name] = value
    return status, printed, output


# KNOWN ANSWER

def test_run_gives_its_figures(capsys):
    status, printed, output = run_main(RUN, capsys)
    assert status == 0
    assert output.err == ""
    assert printed == {
        "route_violations": "0",
        "setup_slack_ns": "698.6042",
        "hold_slack_ns": "0.1011",
        "area_um2": "2815.95",
        "power_uw": "3.010",
        "cells": "175",
    }
    assert "fast corner" in output.out


def test_listed_violations_are_counted():
    count = figures.route_violations(CASES / "flow_drc_two.rpt", CASES / "flow_route_two.json")
    assert count == 2


# MISSING AND UNREADABLE REPORTS

@pytest.mark.parametrize("report", [
    REPORTS / "6_corner_slack.rpt",
    REPORTS / "6_finish.rpt",
    REPORTS / "5_route_drc.rpt",
    LOGS / "5_2_route.json",
    LOGS / "6_report.json",
])
def test_missing_report_fails(report, tmp_path, capsys):
    work = tmp_path / "flow"
    shutil.copytree(RUN, work)
    (work / report).unlink()
    status, printed, output = run_main(work, capsys)
    assert status != 0
    assert printed == {}
    assert report.name in output.err


def test_garbled_slack_line_fails():
    with pytest.raises(figures.FigureError, match=":3: unreadable line"):
        figures.corner_slacks(CASES / "flow_slack_garbled.rpt")


def test_missing_corner_fails():
    with pytest.raises(figures.FigureError, match="at the fast corner"):
        figures.corner_slacks(CASES / "flow_slack_one_corner.rpt")


def test_router_count_must_agree_with_report():
    with pytest.raises(figures.FigureError, match="2 violations listed, the router counted 0"):
        figures.route_violations(CASES / "flow_drc_two.rpt", RUN / LOGS / "5_2_route.json")


# WORST OF TWO CORNERS

def test_worst_with_slow_corner_first():
    slacks = figures.corner_slacks(CASES / "flow_slack_slow_first.rpt")
    assert figures.worst(slacks, "setup") == 12.5
    assert figures.worst(slacks, "hold") == -0.02


def test_worst_with_fast_corner_first():
    slacks = figures.corner_slacks(CASES / "flow_slack_fast_first.rpt")
    assert figures.worst(slacks, "setup") == -1.25
    assert figures.worst(slacks, "hold") == 0.04
