import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from astpipe import flow_report

CASES = Path(__file__).parent / "cases" / "flow"
SLOW, FAST = CASES / "timing_slow.rpt", CASES / "timing_fast.rpt"


def test_one_corner_reads_as_written():
    report = flow_report.read_timing(SLOW)
    assert report["corner"] == "slow"
    assert report["liberty"] == "sky130_fd_sc_hd__ss_100C_1v60.lib"
    assert report["setup_slack_ns"] == 39.5852
    assert report["hold_slack_ns"] == 0.8033
    assert report["antenna_violations"] == 0


@pytest.mark.parametrize("order", [(SLOW, FAST), (FAST, SLOW)])
def test_the_worse_corner_is_taken_for_each_slack(order):
    # setup is worse at the slow corner and hold at the fast one
    result = flow_report.figures(order, CASES / "route_drc_clean.rpt")
    assert result == {"violations": 0, "setup_slack_ns": 39.5852, "hold_slack_ns": 0.2405}


@pytest.mark.parametrize("order", [(SLOW, CASES / "timing_fast_hold_violated.rpt"),
                                   (CASES / "timing_fast_hold_violated.rpt", SLOW)])
def test_a_negative_slack_stays_negative(order):
    assert flow_report.figures(order, CASES / "route_drc_clean.rpt")["hold_slack_ns"] == -0.0310


def test_route_and_antenna_violations_add_up():
    assert flow_report.count_route_violations(CASES / "route_drc_two.rpt") == 2
    result = flow_report.figures((CASES / "timing_antenna.rpt", FAST), CASES / "route_drc_two.rpt")
    assert result["violations"] == 5


def test_main_prints_the_three_figures(tmp_path, capsys):
    shutil.copy(SLOW, tmp_path / "timing_slow.rpt")
    shutil.copy(FAST, tmp_path / "timing_fast.rpt")
    reports = tmp_path / flow_report.REPORTS
    reports.mkdir(parents=True)
    shutil.copy(CASES / "route_drc_two.rpt", reports / "5_route_drc.rpt")
    flow_report.main(tmp_path)
    assert capsys.readouterr().out.splitlines() == [
        "violations = 2", "setup_slack_ns = 39.5852", "hold_slack_ns = 0.2405"]


@pytest.mark.parametrize("case", ["timing_truncated.rpt", "timing_garbled.rpt", "timing_untimed.rpt",
                                  "timing_unconstrained.rpt", "route_drc_clean.rpt", "no_such_report.rpt"])
def test_a_bad_timing_report_fails(case):
    with pytest.raises((OSError, ValueError)):
        flow_report.read_timing(CASES / case)


def test_both_corners_are_needed():
    with pytest.raises(ValueError, match="one report for each"):
        flow_report.figures((SLOW, SLOW), CASES / "route_drc_clean.rpt")
    with pytest.raises(ValueError, match="one report for each"):
        flow_report.figures((FAST,), CASES / "route_drc_clean.rpt")


@pytest.mark.parametrize("case", ["route_drc_garbled.rpt", "timing_slow.rpt", "no_such_report.rpt"])
def test_a_bad_route_report_fails(case):
    with pytest.raises((OSError, ValueError)):
        flow_report.count_route_violations(CASES / case)


def test_a_missing_report_fails_the_command(tmp_path):
    shutil.copy(SLOW, tmp_path / "timing_slow.rpt")
    run = subprocess.run([sys.executable, "-m", "astpipe.flow_report", str(tmp_path)],
                         cwd=Path(__file__).parents[1], capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stdout == ""
    assert "timing_fast.rpt" in run.stderr
