# ------------------------------------------------------------------------------
# test_model_codes.py : threshold code signs, sums and trim
# ------------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from coeffshift.inputs import SLICERS  # noqa: E402
from coeffshift.lms import CASES, Registers, State, quantised_error, update  # noqa: E402
from coeffshift.thresholds import (Dac, calibrate, data_codes, error_centre,  # noqa: E402
                                   error_codes, saturate)

ZERO_TRIMS = {name: 0 for name in SLICERS}


def linear_dac(lsb=3e-3, vddq=1.8):
    return Dac(vddq, lsb * np.arange(256))


# ------------------------------------------------------------------------------
# Code 0 is VDDQ, a larger code is a lower threshold
# ------------------------------------------------------------------------------

def test_dac_code_zero_is_vddq_and_codes_go_down():
    dac = linear_dac()
    assert dac.volts(0) == pytest.approx(1.8)
    assert dac.volts(83) == pytest.approx(1.8 - 0.249)
    assert dac.volts(84) < dac.volts(83)


def test_p_slicer_sits_h1_above_vref_and_n_slicer_below():
    dac = linear_dac()
    codes = data_codes(vref=83, h1=13, trims=ZERO_TRIMS)
    vref = dac.volts(83)
    assert dac.volts(codes["ep"]) - vref == pytest.approx(0.039)
    assert vref - dac.volts(codes["en"]) == pytest.approx(0.039)
    assert codes["op"] == codes["ep"] and codes["on"] == codes["en"]


def test_trim_adds_to_the_code():
    trims = dict(ZERO_TRIMS, ep=2, on=-3)
    codes = data_codes(vref=83, h1=13, trims=trims)
    assert codes == {"ep": 72, "en": 96, "op": 70, "on": 93}


def test_error_levels_of_the_four_cases():
    dac = linear_dac()
    vref, h1, one, zero = 83, 13, 47, 45
    levels = {case: dac.volts(error_centre(vref, h1, one, zero, *case)) - dac.volts(vref)
              for case in CASES}
    assert levels[(True, True)] == pytest.approx(+0.003 * (one + h1))
    assert levels[(True, False)] == pytest.approx(+0.003 * (one - h1))
    assert levels[(False, True)] == pytest.approx(-0.003 * (zero - h1))
    assert levels[(False, False)] == pytest.approx(-0.003 * (zero + h1))


def test_error_slicers_sit_below_at_and_above_the_level():
    dac = linear_dac()
    codes = error_codes(centre=23, offset=8, trims=ZERO_TRIMS)
    assert dac.volts(codes["ec"]) - dac.volts(codes["el"]) == pytest.approx(0.024)
    assert dac.volts(codes["eh"]) - dac.volts(codes["ec"]) == pytest.approx(0.024)


def test_code_sums_saturate_instead_of_wrapping():
    assert saturate(-7) == 0 and saturate(263) == 255
    codes = data_codes(vref=5, h1=20, trims=ZERO_TRIMS)
    assert codes["ep"] == 0 and codes["en"] == 25
    codes = error_codes(centre=250, offset=8, trims=dict(ZERO_TRIMS, el=3))
    assert codes == {"el": 255, "ec": 250, "eh": 242}


@pytest.mark.parametrize("lsb", [2.5e-3, 4.0e-3])
@pytest.mark.parametrize("mid_below_vddq", [0.222, 0.273])
def test_code_sums_fit_eight_bits_at_both_lsb_extremes(lsb, mid_below_vddq):
    # Ones sit at VDDQ, so level + h1 reaches at most the half swing, and the
    # cursor is at least h1. Offset 8 and trims of -+15 come on top.
    assert 63 * lsb >= 0.120
    vref = round(mid_below_vddq / lsb)
    for h1_v in (0.0, mid_below_vddq / 4, mid_below_vddq / 2):
        h1 = min(round(h1_v / lsb), 63)
        level = round((mid_below_vddq - h1_v) / lsb)
        sums = [vref - h1 - 15, vref + h1 + 15]
        clipped = []
        for level_one, previous_one in CASES:
            centre = error_centre(vref, h1, level, level, level_one, previous_one)
            sums.append(centre + 8 + 15)
            (clipped if level_one else sums).append(centre - 8 - 15)
        assert 0 <= min(sums) and max(sums) <= 255
        # The one level's high slicer may pass VDDQ, where saturation parks
        # it and no input reaches
        assert max(clipped) <= 255


# ------------------------------------------------------------------------------
# Error decoding and update signs
# ------------------------------------------------------------------------------

def test_quantised_error_from_the_three_slicers():
    assert quantised_error(1, 1, 1) == (+1, 1)      # above L + off
    assert quantised_error(1, 1, 0) == (+1, 0)      # between L and L + off
    assert quantised_error(1, 0, 0) == (-1, 0)      # between L - off and L
    assert quantised_error(0, 0, 0) == (-1, 1)      # below L - off


def preset():
    return State.preset(h1=12, one=40, zero=44, vref=83)


@pytest.mark.parametrize("case", range(4))
@pytest.mark.parametrize("sign", [+1, -1])
def test_update_moves_each_accumulator_the_right_way(case, sign):
    state = preset()
    before = state.copy()
    level_one, previous_one = CASES[case]
    update(state, case, previous_one, sign, exponent=1)
    step = 2                                        # 2^(k+1) LSB in 2^-5 LSB units
    s = 1 if previous_one else -1
    assert state.h1 - before.h1 == sign * s * step

    # Absolute levels in code: one level at vref - one, zero level at vref + zero
    if level_one:
        assert (state.vref - state.one) - (before.vref - before.one) == -sign * step
        assert state.vref + state.zero == before.vref + before.zero
    else:
        assert (state.vref + state.zero) - (before.vref + before.zero) == -sign * step
        assert state.vref - state.one == before.vref - before.one


def test_error_above_the_level_raises_it_in_volts():
    dac = linear_dac()
    for case in range(4):
        state = preset()
        level_one, previous_one = CASES[case]
        before = dac.volts(error_centre(state.vref, state.h1, state.one, state.zero,
                                        level_one, previous_one) / 32)
        for _ in range(64):
            update(state, case, previous_one, +1, 1)
        after = dac.volts(error_centre(state.vref, state.h1, state.one, state.zero,
                                       level_one, previous_one) // 32)
        assert after > before


def test_vref_steps_towards_the_midpoint_of_the_levels():
    state = preset()                                # zero level 4 codes further than one
    for _ in range(200):
        update(state, 0, True, +1, 0)
        update(state, 0, True, -1, 0)
    assert state.code("vref") == 85
    assert abs(state.one - state.zero) < 2 * Registers().unit


def test_accumulators_saturate():
    state = State.preset(h1=63, one=127, zero=0, vref=255)
    for _ in range(100):
        update(state, 0, True, +1, 1)
    assert state.code("h1") == 63 and state.code("one") <= 127
    state = State.preset(h1=0, one=40, zero=40, vref=83)
    for _ in range(100):
        update(state, 0, True, -1, 1)
    assert state.h1 == 0


# ------------------------------------------------------------------------------
# Offset calibration
# ------------------------------------------------------------------------------

def test_trim_lowers_the_threshold_of_a_positive_offset():
    dac = linear_dac()
    trims, failed = calibrate(dac, 83, {"ep": +0.006, "en": -0.006, "op": +0.0031, "on": 0.0})
    assert trims == {"ep": 2, "en": -2, "op": 1, "on": 0}
    assert failed == []


def test_offset_beyond_the_trim_range_fails_calibration():
    dac = linear_dac()
    trims, failed = calibrate(dac, 83, {"ep": +0.060, "en": -0.060, "op": 0.040})
    assert failed == ["ep", "en"]
    assert trims["ep"] == 15 and trims["en"] == -15 and trims["op"] == 13
