# ------------------------------------------------------------------------------
# test_model_eye.py : statistical eye, bathtub and timing margin
# ------------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest
from scipy.special import ndtr, ndtri

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from coeffshift import eye  # noqa: E402
from coeffshift.prbs import PERIOD, prbs7, self_check_errors  # noqa: E402
from coeffshift.pulse import Pulse  # noqa: E402
from coeffshift.synthetic import pulse_from_taps  # noqa: E402

UI = 500e-12
PHASE = 1.6e-9
HALF = 0.25

# Triangle pulse of base 2 UI: a linear step of one UI rise time
TRIANGLE = Pulse.from_record(pulse_from_taps([HALF], 0, UI, PHASE, smooth=False))

# Share of PRBS7 bits that differ from their neighbour
TRANSITIONS = np.count_nonzero(prbs7(PERIOD) != np.roll(prbs7(PERIOD), 1)) / PERIOD


def test_prbs7_matches_the_bench_generator():
    bits = prbs7(254)
    assert "".join(map(str, bits[:16])) == "0000001000001100"
    assert np.array_equal(bits[:127], bits[127:])
    assert np.count_nonzero(bits[:127]) == 64
    assert self_check_errors(bits) == 0
    bits[40] ^= 1
    assert self_check_errors(bits) == 3


def test_triangle_eye_closes_linearly():
    taus = PHASE + UI * np.array([-0.25, 0.0, 0.1, 0.4])
    margin = eye.peak_distortion_margin(TRIANGLE, taus, TRIANGLE.mid, TRIANGLE.mid)
    assert margin == pytest.approx(HALF * (1 - 2 * np.abs([-0.25, 0.0, 0.1, 0.4])), abs=1e-9)


def test_rate_is_q_of_margin_over_noise():
    noise = 0.05
    taus, rate = eye.bathtub(TRIANGLE, PHASE, TRIANGLE.mid, TRIANGLE.mid, noise, 0.0)
    for d in (-0.3, 0.0, 0.2):
        expected = (TRANSITIONS * ndtr(-HALF * (1 - 2 * abs(d)) / noise)
                    + (1 - TRANSITIONS) * ndtr(-HALF / noise))
        assert np.interp(PHASE + d * UI, taus, rate) == pytest.approx(expected, rel=2e-3)


def test_width_at_the_target_from_noise_alone():
    noise = 0.010
    width, _ = eye.timing_margin(TRIANGLE, PHASE, TRIANGLE.mid, TRIANGLE.mid, noise, 0.0)
    margin = -ndtri(eye.TARGET_RATE / TRANSITIONS) * noise
    assert width == pytest.approx(1 - margin / HALF, abs=0.003)


def test_width_at_the_target_from_jitter_alone():
    jitter = 10e-12
    width, _ = eye.timing_margin(TRIANGLE, PHASE, TRIANGLE.mid, TRIANGLE.mid, 1e-5, jitter)
    reach = -ndtri(eye.TARGET_RATE / TRANSITIONS) * jitter
    assert width == pytest.approx(1 - 2 * reach / UI, abs=0.003)


def test_closed_eye_has_no_width():
    width, rate = eye.timing_margin(TRIANGLE, PHASE + 0.6 * UI, TRIANGLE.mid, TRIANGLE.mid)
    assert width == 0.0 and rate > 0.1


def test_opening_is_the_region_around_the_instant():
    taus = np.arange(10.0)
    rate = np.array([1, 0, 0, 1, 0, 0, 0, 0, 1, 0]) * 1e-3
    assert eye.opening(taus, rate, 5.0) == (4.0, 7.0)
    assert eye.opening(taus, rate, 1.0) == (1.0, 2.0)
    assert eye.opening(taus, rate, 3.0) is None
