# ------------------------------------------------------------------------------
# test_model_pulse.py : pulse response, sum rule and peak distortion
# ------------------------------------------------------------------------------

import dataclasses
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from coeffshift.budget import sequence_margin  # noqa: E402
from coeffshift.eye import pattern_margin, peak_distortion_margin  # noqa: E402
from coeffshift.inputs import load_pulse  # noqa: E402
from coeffshift.pulse import Pulse, PulseError  # noqa: E402
from coeffshift.synthetic import pulse_from_taps  # noqa: E402

CASES = ROOT / "tests" / "cases"
UI = 500e-12
PHASE = 1.6e-9

# Cursor 140 mV, h1 40 mV, the other taps 70 mV in all (half swing 250 mV)
BUDGET_TAPS = 1e-3 * np.array([2.0, 8.0, 140.0, 40.0, 25.0, 15.0, 10.0, 6.0, 4.0])


def budget_pulse(**options):
    return Pulse.from_record(pulse_from_taps(BUDGET_TAPS, -2, UI, PHASE, **options))


# ------------------------------------------------------------------------------
# Sum rule
# ------------------------------------------------------------------------------

def test_sum_rule_holds_on_the_synthetic_case():
    pulse = Pulse.from_record(load_pulse(CASES / "synthetic" / "pulse.json"))
    assert pulse.half_swing == pytest.approx(0.25, abs=1e-9)
    assert pulse.sum_rule_error() < 1e-4


def test_sum_rule_fails_on_a_cut_tail():
    record = pulse_from_taps(BUDGET_TAPS, -2, UI, PHASE)
    keep = record.t < PHASE + 3.5 * UI
    cut = dataclasses.replace(record, t=record.t[keep], v_lone_one=record.v_lone_one[keep])
    with pytest.raises(PulseError, match="sum rule"):
        Pulse.from_record(cut)


def test_sum_rule_fails_on_a_wrong_level():
    record = pulse_from_taps(BUDGET_TAPS, -2, UI, PHASE)
    with pytest.raises(PulseError, match="sum rule"):
        Pulse.from_record(dataclasses.replace(record, v_ones=record.v_ones + 0.03))


def test_budget_with_too_little_isi_breaks_the_sum_rule():
    # 140 + 40 + 50 mV cannot come from a 500 mV swing
    taps = 1e-3 * np.array([5.0, 140.0, 40.0, 25.0, 20.0])
    record = pulse_from_taps(taps, -1, UI, PHASE)
    record = dataclasses.replace(record, v_zeros=record.v_ones - 0.5)
    with pytest.raises(PulseError):
        Pulse.from_record(record)


# ------------------------------------------------------------------------------
# Superposition and cursor
# ------------------------------------------------------------------------------

def test_constant_sequences_give_the_dc_levels():
    pulse = budget_pulse()
    ones = pulse.samples(np.ones(40, dtype=np.uint8), PHASE)
    zeros = pulse.samples(np.zeros(40, dtype=np.uint8), PHASE)
    assert np.allclose(ones, pulse.v_ones, atol=1e-9)
    assert np.allclose(zeros, pulse.v_zeros, atol=1e-9)


def test_lone_one_reproduces_its_record():
    record = pulse_from_taps(BUDGET_TAPS, -2, UI, PHASE)
    pulse = Pulse.from_record(record)
    bits = np.zeros(30, dtype=np.uint8)
    bits[10] = 1
    times = 10 * UI + np.linspace(0.0, 4e-9, 81)
    expected = np.interp(times - 10 * UI, record.t, record.v_lone_one)
    assert np.allclose(pulse.waveform(bits, times), expected, atol=1e-9)


def test_instant_beyond_one_ui_samples_a_later_bit():
    pulse = budget_pulse()
    assert pulse.cursor(PHASE) == (0, pytest.approx(PHASE))
    assert pulse.cursor(PHASE + UI) == (1, pytest.approx(PHASE))
    assert pulse.cursor(PHASE - 3 * UI) == (-3, pytest.approx(PHASE))


# ------------------------------------------------------------------------------
# Design-review case DR-8
# ------------------------------------------------------------------------------

def test_lone_one_margin_is_cursor_less_other_taps():
    pulse = budget_pulse()
    after_one = pulse.mid + 0.040
    after_zero = pulse.mid - 0.040

    peak = peak_distortion_margin(pulse, PHASE, after_one, after_zero)[0]
    assert peak == pytest.approx(0.070, abs=1e-6)

    bits = np.zeros(40, dtype=np.uint8)
    bits[20] = 1
    lone = sequence_margin(pulse, bits, PHASE, after_one, after_zero, warmup=20, compared=1)
    assert lone == pytest.approx(0.070, abs=1e-6)


def test_peak_distortion_charges_h1_and_vref_errors():
    pulse = budget_pulse()
    # h1 set 6 mV low and Vref 4 mV high cost exactly 10 mV
    after_one = pulse.mid + 0.004 + 0.034
    after_zero = pulse.mid + 0.004 - 0.034
    peak = peak_distortion_margin(pulse, PHASE, after_one, after_zero)[0]
    assert peak == pytest.approx(0.060, abs=1e-6)


def test_pattern_margin_never_beats_peak_distortion():
    pulse = budget_pulse()
    taus = PHASE + np.linspace(-100e-12, 100e-12, 9)
    pattern = pattern_margin(pulse, taus, pulse.mid + 0.04, pulse.mid - 0.04)
    peak = peak_distortion_margin(pulse, taus, pulse.mid + 0.04, pulse.mid - 0.04)
    assert np.all(pattern >= peak - 1e-9)
