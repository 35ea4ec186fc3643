# ------------------------------------------------------------------------------
# test_model_budget.py : sequence margin on the comparator inputs
# ------------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from coeffshift.aperture import Comparator  # noqa: E402
from coeffshift.budget import sequence_margin  # noqa: E402
from coeffshift.prbs import prbs7  # noqa: E402
from coeffshift.synthetic import pulse_from_taps  # noqa: E402
from coeffshift.pulse import Pulse, TailedPulse  # noqa: E402

UI = 500e-12
PHASE = 1.6e-9

# cursor 0.140 V and h1 0.040 V, nothing else
PULSE = Pulse.from_record(pulse_from_taps([0.140, 0.040], 0, UI, PHASE, smooth=False),
                          tolerance=1.0)
BITS = prbs7(200)


def margin(comparator=None, thr_one=None, thr_zero=None):
    mid = PULSE.mid
    thr_one = mid + 0.040 if thr_one is None else thr_one
    thr_zero = mid - 0.040 if thr_zero is None else thr_zero
    return sequence_margin(PULSE, BITS, PHASE, thr_one, thr_zero, 32, 136, comparator)


def comparators(ep=(1.0, 0.0, 0.0), en=(1.0, 0.0, 0.0)):
    return {"ep": Comparator(*ep), "en": Comparator(*en)}


def test_unit_comparator_gives_the_input_margin():
    assert margin(comparators()) == pytest.approx(margin())
    assert margin() == pytest.approx(0.140, abs=1e-6)


def test_gain_scales_the_margin():
    assert margin(comparators((0.8, 0.0, 0.0), (0.8, 0.0, 0.0))) == pytest.approx(
        0.8 * 0.140, abs=1e-6)


@pytest.mark.parametrize("shift", [0.005, -0.005])
def test_a_kicked_shift_moves_the_input_and_the_decision_point_alike(shift):
    assert margin(comparators((1.0, shift, 0.0), (1.0, shift, 0.0))) == pytest.approx(
        0.140, abs=1e-6)


@pytest.mark.parametrize("offset", [0.005, -0.005])
def test_an_offset_takes_its_size_from_the_worse_side(offset):
    shifted = comparators((0.8, -0.004, offset), (0.8, -0.004, offset))
    assert margin(shifted) == pytest.approx(0.8 * (0.140 - 0.005), abs=1e-6)


def test_each_slicer_keeps_its_own_gain():
    assert margin(comparators((1.0, 0.0, 0.0), (0.5, 0.0, 0.0))) == pytest.approx(
        0.5 * 0.140, abs=1e-6)


@pytest.mark.parametrize("ep, en", [(0.002, -0.007), (-0.007, 0.002)])
def test_the_slicer_with_the_larger_offset_sets_the_margin_in_either_order(ep, en):
    assert margin(comparators((1.0, 0.0, ep), (1.0, 0.0, en))) == pytest.approx(
        0.140 - 0.007, abs=1e-6)


# ------------------------------------------------------------------------------
# Margin with the trained tail
# ------------------------------------------------------------------------------

# cursor 140 mV, h1 40 mV and a tail of 20 mV at r = 0.5 up to k = 5
TAILED = Pulse.from_record(pulse_from_taps([0.140, 0.040, 0.020, 0.010, 0.005, 0.0025], 0, UI,
                                           PHASE, smooth=False), tolerance=1.0)


def test_tail_takes_a_r_k_minus_2_from_h2_on():
    tailed = TailedPulse.of(TAILED, PHASE, 0.020, 0.5)
    expected = {0: 0.140, 1: 0.040, 2: 0.0, 3: 0.0, 4: 0.0, 5: 0.0, 6: -0.00125, 7: -0.000625}
    for k, tap in expected.items():
        assert tailed.tap(PHASE, k) == pytest.approx(tap, abs=1e-12)
    # held over each bit: 0.3 UI either side of the bit's phase loses the same a
    for offset in (-0.3, 0.3):
        t = PHASE + (2 + offset) * UI
        assert TAILED.at(t) - tailed.at(t) == pytest.approx(0.020, abs=1e-12)


def test_tail_opens_the_sequence_margin():
    # without the tail the taps from h2 on take 37.5 mV off the cursor; the
    # tail leaves the 1.875 mV it adds beyond k = 5
    tailed = TailedPulse.of(TAILED, PHASE, 0.020, 0.5)
    plain = sequence_margin(TAILED, BITS, PHASE, TAILED.mid + 0.040, TAILED.mid - 0.040, 32, 136)
    cancelled = sequence_margin(tailed, BITS, PHASE, TAILED.mid + 0.040, TAILED.mid - 0.040,
                                32, 136)
    assert plain == pytest.approx(0.1025, abs=1e-9)
    assert cancelled == pytest.approx(0.138125, abs=1e-9)
    # a tail of the wrong sign doubles the post-cursors
    doubled = TailedPulse.of(TAILED, PHASE, -0.020, 0.5)
    assert sequence_margin(doubled, BITS, PHASE, TAILED.mid + 0.040, TAILED.mid - 0.040,
                           32, 136) < plain - 0.030
