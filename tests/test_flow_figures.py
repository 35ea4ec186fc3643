# ------------------------------------------------------------------------------
# test_flow_figures.py : flow report extraction on known reports
# ------------------------------------------------------------------------------

import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import flow_figures  # noqa: E402
from flow_figures import ReportError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return flow_figures.read_report(CASES / name)


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

def test_known_slacks():
    setup, hold = flow_figures.worst_slacks(case("timing_slow_met.rpt"), "slow")
    assert setup == pytest.approx(5.480)
    assert hold == pytest.approx(0.540)


def test_negative_slack_keeps_its_sign():
    setup, hold = flow_figures.worst_slacks(case("timing_slow_violated.rpt"), "slow")
    assert setup == pytest.approx(-0.200)
    assert hold == pytest.approx(1.270)


@pytest.mark.parametrize("name", ["timing_slow_unequal_a.rpt", "timing_slow_unequal_b.rpt"])
def test_worst_of_unequal_paths_in_either_order(name):
    # b holds the paths of a in the opposite order
    setup, hold = flow_figures.worst_slacks(case(name), "slow")
    assert setup == pytest.approx(0.130)
    assert hold == pytest.approx(0.060)


def test_setup_and_hold_are_not_swapped():
    setup, hold = flow_figures.worst_slacks(case("timing_slow_met.rpt"), "slow")
    assert setup > hold


def test_truncated_timing_report_fails():
    with pytest.raises(ReportError):
        flow_figures.worst_slacks(case("timing_slow_garbled.rpt"), "slow")


def test_report_of_another_corner_fails():
    with pytest.raises(ReportError):
        flow_figures.worst_slacks(case("timing_fast_met.rpt"), "slow")


def test_empty_timing_report_fails():
    with pytest.raises(ReportError):
        flow_figures.worst_slacks("", "slow")


def test_slack_that_contradicts_its_verdict_fails():
    text = case("timing_slow_met.rpt").replace("5.480   slack (MET)", "-5.480   slack (MET)")
    with pytest.raises(ReportError):
        flow_figures.worst_slacks(text, "slow")


def test_report_without_hold_paths_fails():
    text = case("timing_slow_met.rpt")
    setup_only = text[:text.index("Startpoint:", 1)]
    with pytest.raises(ReportError):
        flow_figures.worst_slacks(setup_only, "slow")


# ------------------------------------------------------------------------------
# Routing and antennas
# ------------------------------------------------------------------------------

def test_clean_route_counts_zero():
    assert flow_figures.route_violations(case("drc_clean.rpt")) == 0


def test_route_violations_are_counted():
    assert flow_figures.route_violations(case("drc_three.rpt")) == 3


def test_garbled_drc_report_fails():
    with pytest.raises(ReportError):
        flow_figures.route_violations(case("drc_garbled.rpt"))


def test_clean_antenna_check_counts_zero():
    assert flow_figures.antenna_violations(case("antenna_clean.log")) == 0


def test_antenna_violations_are_counted_by_net():
    assert flow_figures.antenna_violations(case("antenna_two.log")) == 2


def test_garbled_antenna_report_fails():
    with pytest.raises(ReportError):
        flow_figures.antenna_violations(case("antenna_garbled.log"))


# ------------------------------------------------------------------------------
# Whole run
# ------------------------------------------------------------------------------

def reports_folder(tmp_path, drc="drc_three.rpt", antenna="antenna_two.log"):
    shutil.copy(CASES / drc, tmp_path / flow_figures.DRC_REPORT)
    shutil.copy(CASES / antenna, tmp_path / flow_figures.ANTENNA_REPORT)
    shutil.copy(CASES / "timing_slow_violated.rpt", tmp_path / "6_timing_slow.rpt")
    shutil.copy(CASES / "timing_fast_met.rpt", tmp_path / "6_timing_fast.rpt")
    return tmp_path


def test_figures_of_a_run(tmp_path):
    values = flow_figures.figures(reports_folder(tmp_path))
    assert values == pytest.approx({
        "route_violations": 3,
        "antenna_violations": 2,
        "setup_slack_slow_ns": -0.200,
        "hold_slack_slow_ns": 1.270,
        "setup_slack_fast_ns": 5.480,
        "hold_slack_fast_ns": 0.540,
    })


@pytest.mark.parametrize("missing", [flow_figures.DRC_REPORT, flow_figures.ANTENNA_REPORT,
                                     "6_timing_slow.rpt", "6_timing_fast.rpt"])
def test_missing_report_fails(tmp_path, missing):
    folder = reports_folder(tmp_path)
    (folder / missing).unlink()
    with pytest.raises(ReportError):
        flow_figures.figures(folder)


def test_command_prints_figures_and_fails_without_reports(tmp_path, capsys):
    assert flow_figures.main([str(reports_folder(tmp_path))]) == 0
    assert "setup_slack_slow_ns = -0.2" in capsys.readouterr().out
    assert flow_figures.main([str(tmp_path / "none")]) == 1
