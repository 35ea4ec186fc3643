# ------------------------------------------------------------------------------
# test_offset.py : trim bench figures on slicers with known offsets
# ------------------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from coeffshift.measure import MeasurementError  # noqa: E402
from coeffshift.offset import crossing, evaluate, parse_log, trip_point  # noqa: E402

VREF = 83
LIMIT = 15
SUPPLY = 1.8
LSB_MV = 3.0
TOLERANCE_MV = 0.06


def run(*args):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "model"))
    return subprocess.run([sys.executable, "-m", "coeffshift.offset", *map(str, args)],
                          capture_output=True, text=True, env=env, timeout=60)


# ------------------------------------------------------------------------------
# Synthetic pair
# ------------------------------------------------------------------------------

def trip_mv(offset_mv, code, lsb_mv):
    """Pad level against VCAL where a slicer with this offset turns to 1."""
    return offset_mv - (code - VREF) * lsb_mv


def least_trim(offset_mv, lsb_mv, cal_shift_mv):
    for trim in range(-LIMIT, LIMIT + 1):
        if trip_mv(offset_mv + cal_shift_mv, VREF + trim, lsb_mv) < 0:
            return trim
    return LIMIT + 1


def record(cal, codes, input_mv, offsets, lsb_mv, cal_shift_mv=0.0):
    """One decision line. With cal the slicers see VCAL, whatever the pad does."""
    levels = []
    for offset, code in zip(offsets, codes):
        if cal:
            one = trip_mv(offset + cal_shift_mv, code, lsb_mv) < 0
        else:
            one = input_mv > trip_mv(offset, code, lsb_mv)
        levels.append(SUPPLY if one else 0.0)
    return (f"decision {int(cal)} {codes[0]} {codes[1]} {input_mv:.5f} "
            f"{levels[0]:.5E} {levels[1]:.5E}")


def pair_log(offsets, lsb_mv=LSB_MV, cal_shift_mv=0.0):
    """Log of a pair with these pad-input offsets in mV, read on a dense grid.

    cal_shift_mv moves both offsets as VCAL on the input sees them.
    """
    lines = ["vdd_v = 1.8", "vddq_v = 1.8", "vcal_v = 1.55"]
    grid = [-100.05 + 0.1 * step for step in range(2002)]

    for level in grid:
        lines.append(record(False, (VREF, VREF), level, offsets, lsb_mv))

    for trim in range(-LIMIT, LIMIT + 1):
        lines.append(record(True, (VREF + trim, VREF + trim), 250.0, offsets, lsb_mv,
                            cal_shift_mv))

    crosses = [least_trim(offset, lsb_mv, cal_shift_mv) for offset in offsets]
    for side in (-1, 0):
        codes = tuple(VREF + min(max(cross + side, -LIMIT), LIMIT) for cross in crosses)
        for level in grid:
            lines.append(record(False, codes, level, offsets, lsb_mv))
    return "\n".join(lines) + "\n"


def figures_of(text):
    supply, decisions = parse_log(text)
    return evaluate(decisions, supply, VREF, LIMIT)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_offsets_trims_and_residuals():
    figures = figures_of(pair_log((7.4, -4.1)))
    assert figures["raw_offset_p_mv"] == pytest.approx(7.4, abs=TOLERANCE_MV)
    assert figures["raw_offset_n_mv"] == pytest.approx(-4.1, abs=TOLERANCE_MV)
    assert figures["trim_p"] == 2
    assert figures["trim_n"] == -1
    assert figures["residual_p_mv"] == pytest.approx(1.4, abs=TOLERANCE_MV)
    assert figures["residual_n_mv"] == pytest.approx(-1.1, abs=TOLERANCE_MV)
    assert figures["residual_offset_mv"] == pytest.approx(1.4, abs=TOLERANCE_MV)
    assert figures["residual_bound_mv"] == pytest.approx(1.9, abs=TOLERANCE_MV)
    assert figures["cal_fail"] == 0
    assert figures["cal_pad_error_mv"] == pytest.approx(0.0, abs=TOLERANCE_MV)
    assert figures["resolution_mv"] == pytest.approx(0.1, abs=1e-6)
    assert figures["decisions"] == 3 * 2002 + 31


def test_decisions_counts_every_record():
    lines = pair_log((7.4, -4.1)).splitlines()
    shorter = "\n".join(line for number, line in enumerate(lines) if number != 5) + "\n"
    assert figures_of(shorter)["decisions"] == 3 * 2002 + 31 - 1


def test_signs_follow_the_offsets():
    figures = figures_of(pair_log((-7.4, 4.1)))
    assert figures["trim_p"] == -2
    assert figures["trim_n"] == 1
    assert figures["residual_p_mv"] == pytest.approx(-1.4, abs=TOLERANCE_MV)
    assert figures["residual_n_mv"] == pytest.approx(1.1, abs=TOLERANCE_MV)


def test_bound_takes_the_magnitude():
    # -8.0 mV leaves +1.0 mV at trim -3 and -2.0 mV at trim -2, and the
    # other slicer leaves at most 1.6 mV
    figures = figures_of(pair_log((-8.0, 1.4)))
    assert figures["trim_p"] == -3
    assert figures["residual_bound_mv"] == pytest.approx(2.0, abs=TOLERANCE_MV)


def test_nearest_code_not_first_crossing():
    # 8.2 mV crosses between trims 2 and 3 and lies nearer 3
    figures = figures_of(pair_log((8.2, 0.5)))
    assert figures["trim_p"] == 3
    assert figures["residual_p_mv"] == pytest.approx(-0.8, abs=TOLERANCE_MV)
    assert figures["trim_n"] == 0
    assert figures["residual_n_mv"] == pytest.approx(0.5, abs=TOLERANCE_MV)


def test_lsb_twice_as_large():
    figures = figures_of(pair_log((7.4, -4.1), lsb_mv=6.0))
    assert figures["trim_p"] == 1
    assert figures["residual_p_mv"] == pytest.approx(1.4, abs=TOLERANCE_MV)
    assert figures["trim_n"] == -1
    assert figures["residual_n_mv"] == pytest.approx(1.9, abs=TOLERANCE_MV)


@pytest.mark.parametrize("offsets, worst", [((7.4, 0.3), 1.4), ((0.3, 7.4), 1.4),
                                            ((-8.0, 0.2), 1.0), ((0.2, -8.0), 1.0)])
def test_worst_of_the_pair_in_both_orders(offsets, worst):
    assert figures_of(pair_log(offsets))["residual_offset_mv"] == pytest.approx(worst, abs=TOLERANCE_MV)


@pytest.mark.parametrize("offset, trim", [(60.0, 15), (-60.0, -15)])
def test_offset_beyond_the_trim_range(offset, trim):
    figures = figures_of(pair_log((offset, 0.4)))
    assert figures["cal_fail"] == 1
    assert figures["trim_p"] == trim
    assert figures["residual_p_mv"] == pytest.approx(offset - trim * LSB_MV, abs=TOLERANCE_MV)
    assert figures["residual_offset_mv"] == pytest.approx(15.0, abs=TOLERANCE_MV)
    assert figures["residual_bound_mv"] == pytest.approx(15.0, abs=TOLERANCE_MV)


def test_calibration_seeing_another_offset():
    # VCAL on the input reads 2 mV lower than the pad, so the pad keeps 1 mV
    figures = figures_of(pair_log((1.0, 0.4), cal_shift_mv=-2.0))
    assert figures["trim_p"] == 0
    assert figures["residual_p_mv"] == pytest.approx(1.0, abs=TOLERANCE_MV)
    assert figures["cal_pad_error_mv"] == pytest.approx(1.0, abs=TOLERANCE_MV)
    assert figures["residual_bound_mv"] == pytest.approx(4.0, abs=TOLERANCE_MV)


def test_trip_point_uses_only_its_codes():
    text = pair_log((7.4, -4.1))
    supply, decisions = parse_log(text)
    trip, width = trip_point(decisions, "p", (VREF + 3, VREF - 1), supply)
    assert trip == pytest.approx(7.4 - 3 * LSB_MV, abs=TOLERANCE_MV)
    assert width == pytest.approx(0.1, abs=1e-6)
    assert crossing(decisions, "p", VREF, LIMIT, supply) == 3
    assert crossing(decisions, "n", VREF, LIMIT, supply) == -1


# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------

BASE = "vdd_v = 1.8\n"


def test_cli_prints_figures(tmp_path):
    path = tmp_path / "trim.log"
    path.write_text(pair_log((7.4, -4.1)))
    result = run(path, "--vref", VREF, "--limit", LIMIT)
    assert result.returncode == 0, result.stderr
    assert "residual_offset_mv = 1.4" in result.stdout
    assert "trim_n = -1" in result.stdout
    assert f"decisions = {3 * 2002 + 31}" in result.stdout


def test_cli_missing_file(tmp_path):
    result = run(tmp_path / "absent.log", "--vref", VREF, "--limit", LIMIT)
    assert result.returncode == 1
    assert "residual_offset_mv" not in result.stdout


def test_cli_garbled_file(tmp_path):
    path = tmp_path / "trim.log"
    path.write_text(BASE + "decision 0 83 83 1.0 1.8\n")
    result = run(path, "--vref", VREF, "--limit", LIMIT)
    assert result.returncode == 1
    assert "six fields" in result.stderr


@pytest.mark.parametrize("text, message", [
    ("", "no vdd_v"),
    (BASE, "no decision"),
    ("decision 0 83 83 1.0 1.8 0.0\n", "no vdd_v"),
    (BASE + "decision 0 83 83 one 1.8 0.0\n", "not a number"),
    (BASE + "decision 2 83 83 1.0 1.8 0.0\n", "0 or 1"),
    (BASE + "decision 0 83.5 83 1.0 1.8 0.0\n", "not an integer"),
    (BASE + "decision 0 83 83 nan 1.8 0.0\n", "not finite"),
])
def test_garbled_logs(text, message):
    with pytest.raises(MeasurementError, match=message):
        parse_log(text)


def decisions_of(lines):
    return parse_log(BASE + "\n".join(lines) + "\n")


def test_undecided_output():
    supply, decisions = decisions_of(["decision 0 83 83 1.0 0.9 0.0",
                                      "decision 0 83 83 -1.0 0.0 0.0"])
    with pytest.raises(MeasurementError, match="neither 0 nor 1"):
        trip_point(decisions, "p", (83, 83), supply)


def test_trip_not_bracketed():
    supply, decisions = decisions_of(["decision 0 83 83 1.0 0.0 0.0",
                                      "decision 0 83 83 2.0 0.0 0.0"])
    with pytest.raises(MeasurementError, match="not bracketed"):
        trip_point(decisions, "p", (83, 83), supply)


def test_trip_not_monotonic():
    supply, decisions = decisions_of(["decision 0 83 83 1.0 1.8 0.0",
                                      "decision 0 83 83 2.0 0.0 1.8",
                                      "decision 0 83 83 3.0 1.8 1.8"])
    with pytest.raises(MeasurementError, match="lies above"):
        trip_point(decisions, "p", (83, 83), supply)


def test_trip_within_repeatability():
    supply, decisions = decisions_of(["decision 0 83 83 -0.141 0.0 0.0",
                                      "decision 0 83 83 -0.186 1.8 0.0",
                                      "decision 0 83 83 -1.0 0.0 0.0",
                                      "decision 0 83 83 1.0 1.8 0.0"])
    trip, width = trip_point(decisions, "p", (83, 83), supply)
    assert trip == pytest.approx(-0.1635)
    assert width == pytest.approx(0.045)


def test_trip_beyond_repeatability():
    supply, decisions = decisions_of(["decision 0 83 83 -0.05 0.0 0.0",
                                      "decision 0 83 83 -0.2 1.8 0.0"])
    with pytest.raises(MeasurementError, match="lies above"):
        trip_point(decisions, "p", (83, 83), supply)


def test_crossing_without_its_neighbour():
    supply, decisions = decisions_of(["decision 1 81 83 250 0.0 0.0",
                                      "decision 1 85 83 250 1.8 0.0"])
    with pytest.raises(MeasurementError, match="no 0 recorded"):
        crossing(decisions, "p", VREF, LIMIT, supply)


def test_crossing_contradicted():
    supply, decisions = decisions_of(["decision 1 84 83 250 0.0 0.0",
                                      "decision 1 84 83 250 1.8 0.0"])
    with pytest.raises(MeasurementError, match="both 0 and 1"):
        crossing(decisions, "p", VREF, LIMIT, supply)


def test_crossing_out_of_order():
    supply, decisions = decisions_of(["decision 1 86 83 250 0.0 0.0",
                                      "decision 1 84 83 250 1.8 0.0"])
    with pytest.raises(MeasurementError, match="reads 0 above"):
        crossing(decisions, "p", VREF, LIMIT, supply)


def test_crossing_never_read_at_the_top():
    supply, decisions = decisions_of(["decision 1 90 83 250 0.0 0.0"])
    with pytest.raises(MeasurementError, match="no decision recorded"):
        crossing(decisions, "p", VREF, LIMIT, supply)


def test_trim_outside_the_range():
    supply, decisions = decisions_of(["decision 1 99 83 250 0.0 0.0"])
    with pytest.raises(MeasurementError, match="outside the range"):
        crossing(decisions, "p", VREF, LIMIT, supply)
