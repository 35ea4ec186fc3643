# ------------------------------------------------------------------------------
# test_model_lms.py : log-log LMS convergence, Vref and replay
# ------------------------------------------------------------------------------

import dataclasses
import functools
import json
import pathlib
import sys
from unittest import mock

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from coeffshift.inputs import SLICERS, load_dac, load_pulse, load_strobe  # noqa: E402
from coeffshift.lane import PATTERN, LaneModel  # noqa: E402
from coeffshift.lms import CASES as CASE_BITS, Registers, State, adapt_word  # noqa: E402
from coeffshift.lms import kept_sample, kept_samples, quantised_error  # noqa: E402
from coeffshift import lms, training  # noqa: E402
from coeffshift.prbs import PERIOD  # noqa: E402
from coeffshift.pulse import Pulse  # noqa: E402
from coeffshift.synthetic import pulse_from_taps  # noqa: E402
from coeffshift.thresholds import Dac  # noqa: E402
from coeffshift.training import (Settings, Trace, adapt, final_error,  # noqa: E402
                                 settle_words, train)

CASES = ROOT / "tests" / "cases"
UI = 500e-12
PHASE = 1.6e-9
LSB = 3e-3
ZERO_TRIMS = {name: 0 for name in SLICERS}
SETTINGS = Settings()


def linear_dac():
    return Dac(1.8, LSB * np.arange(256))


def adapt_on(taps, words=6144, first=-1, preset=(12, 40, 40, 83)):
    pulse = Pulse.from_record(pulse_from_taps(taps, first, UI, PHASE))
    dac = linear_dac()
    state = State.preset(*preset)
    trace = Trace()
    adapt(LaneModel(pulse, dac), PHASE, state, ZERO_TRIMS, words, SETTINGS, trace)
    return pulse, dac, state, trace


def h1_error(pulse, trace, target=None):
    target = pulse.tap(PHASE, 1) if target is None else target
    return (np.array(trace.h1) // 32) - target / LSB


# ------------------------------------------------------------------------------
# Convergence to a known post-cursor
# ------------------------------------------------------------------------------

# The model draws no random number, so its learning curves are exact: the
# word after which h1 stays within 2 LSB of the post-cursor (6145 when it
# never does), the h1 accumulator at the end and the h1 codes of the last
# cycle of the four cases.
LEARNING_CURVES = [
    ([6.0, 140.0, 40.0, 28.0, 18.0, 10.0, 6.0, 2.0], 905, 444, {13, 14}),
    ([4.0, 150.0, 25.0, 35.0, 20.0, 10.0, 6.0], 921, 290, {8, 9}),
    ([8.0, 120.0, 60.0, 30.0, 20.0, 8.0, 4.0], 397, 642, {19, 20}),
]


@pytest.mark.parametrize("taps_mv, settle, accumulator, codes", LEARNING_CURVES)
def test_h1_learning_curve(taps_mv, settle, accumulator, codes):
    pulse, _, state, trace = adapt_on(1e-3 * np.array(taps_mv))
    error = h1_error(pulse, trace)
    assert pulse.tap(PHASE, 1) / LSB == pytest.approx(taps_mv[2] / 3.0, abs=1e-9)
    assert settle_words(error, 2.0) == settle
    assert state.h1 == accumulator
    assert set((np.array(trace.h1[-4 * 256:]) // 32).tolist()) == codes


@pytest.mark.parametrize("taps_mv, settle, accumulator, codes", LEARNING_CURVES)
def test_h1_converges_to_the_first_post_cursor(taps_mv, settle, accumulator, codes):
    _, _, _, trace = adapt_on(1e-3 * np.array(taps_mv))
    last = set((np.array(trace.h1[-4 * 256:]) // 32).tolist())
    assert all(abs(code - taps_mv[2] / 3.0) <= 1.0 for code in last)


def test_h1_preset_far_off_learning_curve():
    taps = 1e-3 * np.array([6.0, 140.0, 40.0, 28.0, 18.0, 10.0, 6.0, 2.0])
    pulse, _, state, trace = adapt_on(taps, preset=(0, 20, 60, 70))
    error = h1_error(pulse, trace)
    assert error[0] == pytest.approx(-40.0 / 3.0, abs=1e-9)
    assert settle_words(error, 2.0) == 237
    assert state.h1 == 439


def test_h1_preset_far_off_still_converges():
    taps = 1e-3 * np.array([6.0, 140.0, 40.0, 28.0, 18.0, 10.0, 6.0, 2.0])
    pulse, _, _, trace = adapt_on(taps, preset=(0, 20, 60, 70))
    assert settle_words(h1_error(pulse, trace), 2.0) < len(trace.h1)


def kept_samples_of(words, level_one, previous_one):
    """Even bits of the PRBS7 words that are level_one after previous_one."""
    stream = np.concatenate(([PATTERN[-1]], PATTERN[np.arange(16 * words) % PERIOD]))
    even, previous = stream[1::2], stream[:-1:2]
    kept = (even == level_one) & (previous == previous_one)
    return kept.reshape(words, 8).sum(axis=1)


def test_first_kept_samples_step_h1_by_two_to_the_k_plus_one_each():
    # cursor 141 mV and h1 39 mV alone, 47 and 13 LSB, levels on the cursor
    # and Vref on the midpoint. Words after the drop keep one to three
    # samples of case 0, and each sees e = 13 LSB above off = 8, so sign +1,
    # exp 1 and a step of 2^(k+1) LSB, two accumulator units. A word's S of
    # 2, 4 or 6 units rounds to 2, 4 or 8. The updates reach the codes 11
    # words later and move the Vref code by one, which leaves e above off.
    pulse = Pulse.from_record(pulse_from_taps(1e-3 * np.array([141.0, 39.0]), 0, UI, PHASE))
    dac = linear_dac()
    assert dac.code_of(pulse.mid) == 60
    state = State.preset(0, 47, 47, 60)
    trace = Trace()
    adapt(LaneModel(pulse, dac), PHASE, state, ZERO_TRIMS, 112, SETTINGS, trace)
    expected = kept_samples_of(112, 1, 1)
    expected[:96] = 0
    assert trace.kept == expected.tolist()
    assert int(expected.sum()) == 32
    assert np.bincount(expected[96:]).tolist() == [0, 5, 6, 5]
    steps = 5 * 2 + 6 * 4 + 5 * 8
    assert state.h1 == steps
    # every word's level steps are shared with Vref, half each
    assert state.vref == 60 * 32 - steps // 2
    assert state.one == state.zero == 47 * 32 + steps // 2


def test_levels_after_6144_words():
    taps = 1e-3 * np.array([6.0, 140.0, 40.0, 28.0, 18.0, 10.0, 6.0, 2.0])
    _, _, state, _ = adapt_on(taps)
    assert (state.one, state.zero) == (1502, 1502)


def test_levels_converge_to_the_cursor():
    taps = 1e-3 * np.array([6.0, 140.0, 40.0, 28.0, 18.0, 10.0, 6.0, 2.0])
    _, _, state, _ = adapt_on(taps)
    dlev = (state.one + state.zero) / 64 * LSB
    assert dlev == pytest.approx(0.140, abs=0.5 * LSB)


def test_first_words_of_each_case_are_dropped():
    taps = 1e-3 * np.array([6.0, 140.0, 40.0, 28.0, 18.0, 10.0, 6.0, 2.0])
    _, _, _, trace = adapt_on(taps, words=2048)
    kept = np.array(trace.kept).reshape(-1, 256)
    assert np.all(kept[:, :96] == 0)
    # after the drop a word keeps every even bit of its case, counted on PRBS7
    for block in range(8):
        level_one, previous_one = CASE_BITS[block % 4]
        expected = kept_samples_of(2048, level_one, previous_one).reshape(-1, 256)[block]
        assert kept[block, 96:].tolist() == expected[96:].tolist()


def test_every_sixteen_kept_words_see_every_prbs7_phase():
    registers = Registers()
    for block in range(8):
        for first in range(registers.drop_words, registers.block_words - 15):
            words = block * registers.block_words + first + np.arange(16)
            phases = (16 * words[:, None] + 2 * np.arange(8)[None, :]) % 127
            assert np.unique(phases).size == 127


def test_a_block_below_drop_plus_16_is_taken_as_drop_plus_16():
    assert Registers(block_words=64).block_words == 112
    assert Registers(block_words=64, drop_words=20).block_words == 64
    assert Registers(block_words=35, drop_words=20).block_words == 36
    assert Registers(block_words=2, drop_words=0).block_words == 16


def test_a_block_outside_its_field_fails():
    with pytest.raises(ValueError):
        Registers(block_words=1024)
    with pytest.raises(ValueError):
        Registers(drop_words=256)


# ------------------------------------------------------------------------------
# One update a word by the rounded sum of its kept samples
# ------------------------------------------------------------------------------

# S and Q(S) by the rule: m = floor(log2 |S|), one power up when bit m-1 is set
QUANTISED_SUMS = [
    (0, 0), (1, 1), (2, 2), (3, 4), (4, 4), (5, 4), (6, 8), (7, 8), (8, 8), (11, 8),
    (12, 16), (15, 16), (16, 16),
    (-1, -1), (-2, -2), (-3, -4), (-5, -4), (-6, -8), (-7, -8), (-12, -16), (-16, -16),
]


@pytest.mark.parametrize("total, step", QUANTISED_SUMS)
def test_quantised_sum(total, step):
    assert lms.quantised_sum(total) == step


def test_every_word_sum_rounds_to_one_set_bit_within_its_octave():
    for total in range(1, 17):
        step = lms.quantised_sum(total)
        assert step & (step - 1) == 0
        assert 2 * total / 3 <= step <= 4 * total / 3
        assert lms.quantised_sum(-total) == -step


# Error triplets (low, centre, high) and the step each gives, sign * 2^exp
UP_TWO, UP_ONE, DOWN_ONE, DOWN_TWO = (1, 1, 1), (1, 1, 0), (1, 0, 0), (0, 0, 0)


def word_of(case, steps):
    """Data, errors and previous odd bit of a word keeping {position: triplet}.

    Every other even bit is the case's other level, with an error triplet
    of +2 that would show if it were summed.
    """
    level_one, previous_wanted = CASE_BITS[case]
    data = []
    errors = []
    for position in range(8):
        data += [int(level_one if position in steps else not level_one), int(previous_wanted)]
        errors.append(steps.get(position, UP_TWO))
    return data, errors, int(previous_wanted)


def test_kept_samples_of_a_word():
    registers = Registers()
    # case 0 keeps a one after a one: positions 0, 2, 3, 6 and 7 here
    data = [1, 0, 0, 1, 1, 1, 1, 0, 0, 0, 1, 1, 1, 1, 1, 0]
    errors = [UP_TWO] * 8
    errors[2], errors[3], errors[7] = DOWN_ONE, UP_ONE, DOWN_TWO
    assert kept_samples(0, 96, data, errors, 1, registers) == [
        (0, 1, 1), (2, -1, 0), (3, 1, 0), (6, 1, 1), (7, -1, 1)]
    assert kept_sample(0, 96, data, errors, 1, registers) == (7, -1, 1)
    # position 0 takes its previous bit from the word before
    assert kept_sample(0, 96, data, errors, 0, registers) == (7, -1, 1)
    assert [sample[0] for sample in kept_samples(0, 96, data, errors, 0, registers)] == [
        2, 3, 6, 7]
    assert kept_samples(0, 95, data, errors, 1, registers) == []
    assert kept_sample(0, 95, data, errors, 1, registers) is None
    assert kept_samples(1, 96, data, errors, 1, registers) == [(5, 1, 1)]

    # S = 2 - 1 + 1 + 2 - 2 = 2 with u = 1: h1 and one up by 2, then Vref
    # and the levels rebalance by 1
    state = State.preset(20, 40, 40, 83)
    assert adapt_word(state, 0, 96, data, errors, 1) == 5
    assert (state.h1, state.one, state.zero, state.vref) == (642, 1281, 1281, 2655)

    # u = 4 units (k = -3) scales every move
    state = State.preset(20, 40, 40, 83, Registers(step_exponent=-3))
    assert adapt_word(state, 0, 96, data, errors, 1) == 5
    assert (state.h1, state.one, state.zero, state.vref) == (648, 1284, 1284, 2652)


def test_a_word_whose_steps_cancel_changes_nothing():
    data, errors, previous = word_of(2, {0: UP_TWO, 1: DOWN_ONE, 4: DOWN_ONE, 6: UP_ONE,
                                         7: DOWN_ONE})
    state = State(640, 1281, 1280, 2656)
    before = state.copy()
    assert adapt_word(state, 2, 96, data, errors, previous) == 5
    assert state == before


# (case, one - zero before in u, kept steps, h1, one, zero, vref after) from
# h1 640, one 1280 + D, zero 1280 and vref 2656, u = 1. D' = D + Q(S) and
# R = D' / 2 truncated toward zero.
REBALANCES = [
    # zero level after a zero, S = -4: D' = -3, R = -1, D ends -1
    (3, 1, {1: DOWN_TWO, 5: DOWN_TWO}, 644, 1282, 1283, 2657),
    # S = -2: D' = -1, no rebalance
    (3, 1, {2: DOWN_ONE, 3: DOWN_ONE}, 642, 1281, 1282, 2656),
    # S = +5, Q = 4: D' = 5, R = 2, D ends +1
    (3, 1, {0: UP_TWO, 4: UP_TWO, 7: UP_ONE}, 636, 1279, 1278, 2654),
    # one level after a zero, S = +6 from D = 0, Q = 8: D' = 8, R = 4, h1
    # down as s = -1
    (1, 0, {0: UP_TWO, 2: UP_TWO, 6: UP_TWO}, 632, 1284, 1284, 2652),
    # S = +7 from D = -1, Q = 8: D' = 7, R = 3, D ends +1
    (1, -1, {0: UP_TWO, 2: UP_TWO, 4: UP_TWO, 6: UP_ONE}, 632, 1284, 1283, 2653),
    # one level after a one, S = -7 from D = -1, Q = -8: D' = -9, R = -4
    (0, -1, {1: DOWN_TWO, 3: DOWN_TWO, 5: DOWN_TWO, 7: DOWN_ONE}, 632, 1275, 1276, 2660),
    # S = +3 from D = 0, Q = 4: D' = 4, R = 2
    (0, 0, {2: UP_TWO, 5: UP_ONE}, 644, 1282, 1282, 2654),
    # zero level after a one, S = -3 from D = +1, Q = -4: D' = -3, R = -1
    (2, 1, {3: DOWN_TWO, 4: DOWN_ONE}, 636, 1282, 1283, 2657),
    # S = -5 from D = 0, Q = -4: D' = -4, R = -2
    (2, 0, {0: DOWN_TWO, 1: DOWN_TWO, 6: DOWN_ONE}, 636, 1282, 1282, 2658),
    # S = -6 from D = -1, Q = -8: D' = -9, R = -4
    (2, -1, {0: DOWN_TWO, 1: DOWN_TWO, 2: DOWN_TWO}, 632, 1283, 1284, 2660),
    # S = +12 from D = 0, Q = 16: D' = 16, R = 8
    (0, 0, {0: UP_TWO, 1: UP_TWO, 2: UP_TWO, 3: UP_TWO, 4: UP_TWO, 5: UP_TWO},
     656, 1288, 1288, 2648),
    # S = +11 from D = +1, Q = 8: D' = 9, R = 4
    (0, 1, {0: UP_TWO, 1: UP_TWO, 2: UP_TWO, 3: UP_TWO, 4: UP_TWO, 5: UP_ONE},
     648, 1285, 1284, 2652),
    # zero level after a one, S = +16 from D = +1: D' = 17, R = 8, D ends +1
    (2, 1, dict.fromkeys(range(8), UP_TWO), 656, 1273, 1272, 2648),
    # S = -16 from D = -1: D' = -17, R = -8, D ends -1
    (2, -1, dict.fromkeys(range(8), DOWN_TWO), 624, 1287, 1288, 2664),
]


@pytest.mark.parametrize("case, difference, steps, h1, one, zero, vref", REBALANCES)
def test_one_rebalance_a_word(case, difference, steps, h1, one, zero, vref):
    data, errors, previous = word_of(case, steps)
    state = State(640, 1280 + difference, 1280, 2656)
    assert adapt_word(state, case, 96, data, errors, previous) == len(steps)
    assert (state.h1, state.one, state.zero, state.vref) == (h1, one, zero, vref)
    assert state.one - state.zero in (-1, 0, 1)


def test_h1_saturates_within_one_word():
    registers = Registers(step_exponent=-3)
    # S = 16 at u = 4 moves h1 by 64 units, two codes
    data, errors, previous = word_of(0, dict.fromkeys(range(8), UP_TWO))
    state = State.preset(63, 40, 40, 83, registers)
    assert state.h1 == 2016
    assert adapt_word(state, 0, 96, data, errors, previous) == 8
    assert state.h1 == 2047
    assert (state.one, state.zero, state.vref) == (1312, 1312, 2624)

    data, errors, previous = word_of(1, dict.fromkeys(range(8), UP_TWO))
    state = State.preset(1, 40, 40, 83, registers)
    assert adapt_word(state, 1, 96, data, errors, previous) == 8
    assert state.h1 == 0
    assert (state.one, state.zero, state.vref) == (1312, 1312, 2624)


def test_a_held_word_counts_its_samples_and_changes_nothing():
    data, errors, previous = word_of(3, {0: DOWN_TWO, 3: UP_ONE, 6: DOWN_TWO})
    state = State.preset(20, 40, 40, 83)
    before = state.copy()
    assert adapt_word(state, 3, 96, data, errors, previous, hold=True) == 3
    assert state == before
    assert adapt_word(state, 3, 95, data, errors, previous) == 0
    assert state == before
    assert adapt_word(state, 3, 96, data, errors, previous) == 3
    assert state != before


def test_a_sample_after_the_wrong_previous_bit_fails():
    with pytest.raises(ValueError):
        lms.update(State.preset(20, 40, 40, 83), 0, False, 1, 0)


# ------------------------------------------------------------------------------
# The word's kept samples on the channel's pulse (DR-51, DR-56)
# ------------------------------------------------------------------------------

# Taps of the tt pulse at its trained instant from one bit before the cursor, mV
CHANNEL_TAPS_MV = [0.3, 138.1, 55.7, 21.6, 7.7, 5.2, 3.9, 3.0, 2.4, 2.0]


def first_kept_sample(case, word_in_block, data, errors, previous_odd, registers):
    """The word's first kept sample."""
    samples = kept_samples(case, word_in_block, data, errors, previous_odd, registers)
    return samples[0] if samples else None


def one_sample_a_word(choose):
    """adapt_word with the word's update taken from one chosen sample alone."""
    def adapt_one(state, case, word_in_block, data, errors, previous_odd, hold=False):
        sample = choose(case, word_in_block, data, errors, previous_odd, state.registers)
        if sample is None:
            return 0
        _, sign, exponent = sample
        if not hold:
            lms.update_word(state, case, sign << exponent)
        return 1
    return adapt_one


RULES = {
    "first": one_sample_a_word(first_kept_sample),
    "last": one_sample_a_word(kept_sample),
    "sum": adapt_word,
}


@functools.lru_cache(maxsize=None)
def channel_run(rule):
    """Pulse, final state and trace of 6144 words with one update rule."""
    taps = 1e-3 * np.array(CHANNEL_TAPS_MV)
    with mock.patch.object(training, "adapt_word", RULES[rule]):
        pulse, _, state, trace = adapt_on(taps)
    return pulse, state, trace


def h1_bias(rule):
    """Mean of the h1 accumulator less the post-cursor over four cases, LSB."""
    pulse, _, trace = channel_run(rule)
    return np.mean(trace.h1[-4 * 256:]) / 32 - pulse.tap(PHASE, 1) / LSB


def level_errors(rule):
    """Means of the level accumulators less the cursor over four cases, LSB."""
    pulse, _, trace = channel_run(rule)
    cursor = pulse.tap(PHASE, 0) / LSB
    return (np.mean(trace.one[-4 * 256:]) / 32 - cursor,
            np.mean(trace.zero[-4 * 256:]) / 32 - cursor)


def test_h1_learning_curve_on_the_channel_taps():
    pulse, state, trace = channel_run("sum")
    assert pulse.tap(PHASE, 1) / LSB == pytest.approx(55.7 / 3.0, abs=1e-9)
    assert settle_words(h1_error(pulse, trace), 2.0) == 767
    assert set((np.array(trace.h1[-4 * 256:]) // 32).tolist()) == {18, 19}
    assert (state.h1, state.one, state.zero) == (601, 1476, 1477)


def test_h1_settles_within_2_lsb_on_the_channel_taps():
    pulse, _, trace = channel_run("sum")
    error = h1_error(pulse, trace)
    assert np.all(np.abs(error[-4 * 256:]) <= 2.0)


def test_levels_settle_within_1_lsb_on_the_channel_taps():
    one, zero = level_errors("sum")
    assert abs(one) <= 1.0 and abs(zero) <= 1.0


def test_last_kept_sample_alone_on_the_channel_taps():
    # one sample a word, the last kept one, as DR-56 measured it
    _, state, trace = channel_run("last")
    assert (state.h1, state.one, state.zero) == (557, 1477, 1478)
    assert set((np.array(trace.h1[-4 * 256:]) // 32).tolist()) == {16, 17}


def test_a_chosen_sample_biases_the_levels_and_h1_but_the_word_sum_does_not():
    # DR-56: the first sample pulls the levels about 2 LSB inside and h1
    # 0.5 LSB low, the last holds h1 1.1 LSB low
    one, zero = level_errors("first")
    assert -2.5 <= one <= -1.5 and -2.5 <= zero <= -1.5
    assert -1.0 <= h1_bias("first") <= -0.25
    one, zero = level_errors("last")
    assert 0.05 <= one <= 0.5 and 0.05 <= zero <= 0.5
    assert -1.4 <= h1_bias("last") <= -0.9

    # The rounded word sum leaves h1 0.44 LSB high, from the slicers'
    # quantised error rather than from any skewed bit, and the levels within
    # 0.05 LSB. The last sample's bias is two and a half times as large.
    one, zero = level_errors("sum")
    assert abs(one) <= 0.05 and abs(zero) <= 0.05
    assert 0.25 <= h1_bias("sum") <= 0.45
    assert abs(h1_bias("last")) >= 2.5 * abs(h1_bias("sum"))


def decision_skew(choose, case, lags):
    """Mean of d(n - lag), +1 or -1, over the samples each PRBS7 word uses."""
    stream = np.concatenate(([PATTERN[-1]], PATTERN[np.arange(16 * PERIOD) % PERIOD]))
    registers = Registers()
    totals = np.zeros(len(lags))
    count = 0
    for word in range(PERIOD):
        data = stream[1 + 16 * word:17 + 16 * word]
        for position, _, _ in choose(case, registers.drop_words, data, [(0, 0, 0)] * 8,
                                     stream[16 * word], registers):
            bit = 16 * word + 2 * position
            totals += [2 * int(PATTERN[(bit - lag) % PERIOD]) - 1 for lag in lags]
            count += 1
    return totals / count


def alone(choose):
    """A one-sample choice as a list of the samples used."""
    def used(*word):
        sample = choose(*word)
        return [] if sample is None else [sample]
    return used


SKEW_LAGS = (-3, -2, -1, 2, 3, 4, 5)


def test_a_chosen_sample_skews_the_bits_around_it_on_prbs7():
    # DR-56: the first sample of case (1, 1) sees the bits two and three
    # before it lean to zero
    first = alone(first_kept_sample)
    assert np.mean(decision_skew(first, 0, (2, 3))) == pytest.approx(-0.22, abs=0.01)

    # The last sees the bit after it lean too, and on PRBS7 (x^7 + x^6 + 1)
    # the bit two before it in the cases after a zero
    last = alone(kept_sample)
    assert decision_skew(last, 0, (-1,))[0] == pytest.approx(-0.14, abs=0.01)
    assert decision_skew(last, 1, (2,))[0] == pytest.approx(0.27, abs=0.01)
    assert decision_skew(last, 3, (2,))[0] == pytest.approx(0.36, abs=0.01)
    assert abs(decision_skew(last, 0, (2,))[0]) <= 0.03


def test_the_word_sum_skews_no_bit_on_prbs7():
    # Every kept sample is used, so each bit around them is as balanced as
    # PRBS7 itself. It holds every 3-bit pattern 16 times except 000, which
    # it holds 15 times, so the skew is 0 in three cases and 1/31 in case
    # (0, 0).
    skews = {case: decision_skew(kept_samples, case, SKEW_LAGS) for case in range(4)}
    for case in range(3):
        assert np.all(np.abs(skews[case]) <= 1e-12)
    assert skews[3] == pytest.approx(np.full(len(SKEW_LAGS), 1 / 31), abs=1e-12)

    # Each chosen sample skews some bit at least ten times as far
    for choose in (first_kept_sample, kept_sample):
        largest = max(np.max(np.abs(decision_skew(alone(choose), case, SKEW_LAGS)))
                      for case in range(4))
        assert largest >= 10 * max(np.max(np.abs(skew)) for skew in skews.values())


# ------------------------------------------------------------------------------
# Design-review case DR-6: Vref on the midpoint
# ------------------------------------------------------------------------------

def test_vref_settles_on_the_midpoint_of_a_545_mv_swing():
    taps = 1e-3 * 1.09 * np.array([6.0, 140.0, 40.0, 28.0, 18.0, 10.0, 6.0, 2.0])
    pulse, dac, state, trace = adapt_on(taps, words=8192)
    assert pulse.v_ones - pulse.v_zeros == pytest.approx(0.545, abs=1e-6)
    default = dac.volts(83)
    assert abs(default - pulse.mid) > 0.020
    final = np.array(trace.vref[-256:]) // 32
    vref_v = np.array([dac.volts(code) for code in final])
    assert np.all(np.abs(vref_v - pulse.mid) <= 1.5 * LSB)


# Words to settle within 2 LSB (12289 when h1 never stays there) and the h1
# codes of the last cycle
TERMINATION_ANSWERS = {
    "term48": (953, {14, 15}),
    "term32": (902, {11, 12}),
    "mid40": (937, {12, 13, 14}),
}


@functools.lru_cache(maxsize=None)
def termination_training(case):
    folder = CASES / case
    pulse = Pulse.from_record(load_pulse(folder / "pulse.json"))
    dac = Dac.from_record(load_dac(folder / "dac.json"))
    strobe = load_strobe(folder / "strobe.json")
    settings = dataclasses.replace(SETTINGS, first_words=4096, second_words=8192)
    return pulse, dac, settings, train(pulse, strobe, dac, settings=settings)


@pytest.mark.parametrize("case", ["term48", "term32", "mid40"])
def test_training_with_the_termination_off_nominal(case):
    pulse, dac, settings, result = termination_training(case)
    default_error = abs(dac.volts(settings.vref_preset) - pulse.mid)
    assert default_error > 0.020

    fraction = 32
    h1 = np.array(result.trace.h1) // fraction
    target = pulse.tap(result.tau, 1) / dac.lsb
    error = h1 - target
    settle, codes = TERMINATION_ANSWERS[case]
    assert settle_words(error, 2.0) == settle
    assert set(h1[-4 * 256:].tolist()) == codes
    assert final_error(error, Registers()) == pytest.approx(
        max(abs(code - target) for code in codes), abs=1e-12)


@pytest.mark.parametrize("case", ["term48", "term32", "mid40"])
def test_vref_with_the_termination_off_nominal(case):
    pulse, dac, _, result = termination_training(case)
    codes = result.codes
    vref_v = 0.5 * (dac.volts(codes["ep"]) + dac.volts(codes["en"]))
    assert abs(vref_v - pulse.mid) <= 1.5 * dac.lsb


# ------------------------------------------------------------------------------
# Bit-for-bit vectors for the logic
# ------------------------------------------------------------------------------

def vectors():
    return json.loads((CASES / "lms_vectors.json").read_text())


def test_vectors_replay_through_the_update():
    record = vectors()
    preset = record["preset_codes"]
    state = State.preset(preset["h1"], preset["one"], preset["zero"], preset["vref"],
                         Registers(**record["registers"]))
    for word in record["words"]:
        data = [int(char) for char in word["data"]]
        errors = [tuple(int(char) for char in triplet) for triplet in word["errors"]]
        adapt_word(state, word["case"], word["word_in_block"], data, errors,
                   word["previous_odd"])
        assert [state.h1, state.one, state.zero, state.vref] == word["after"]


def test_vectors_hold_word_sums_of_several_set_bits():
    record = vectors()
    registers = Registers(**record["registers"])
    totals = []
    for word in record["words"]:
        data = [int(char) for char in word["data"]]
        errors = [tuple(int(char) for char in triplet) for triplet in word["errors"]]
        samples = kept_samples(word["case"], word["word_in_block"], data, errors,
                               word["previous_odd"], registers)
        totals.append(sum(sign << exponent for _, sign, exponent in samples))
    rounded = [total for total in totals if lms.quantised_sum(total) != total]
    assert len(rounded) == 140
    assert {-11, -9, -7, -6, -5, -3, 3, 5, 6, 7} == set(rounded)


def test_vectors_match_the_model_today():
    record = vectors()
    folder = CASES / "synthetic"
    pulse = Pulse.from_record(load_pulse(folder / "pulse.json"))
    dac = Dac.from_record(load_dac(folder / "dac.json"))
    preset = record["preset_codes"]
    state = State.preset(preset["h1"], preset["one"], preset["zero"], preset["vref"])
    log = []
    adapt(LaneModel(pulse, dac), PHASE, state, ZERO_TRIMS, len(record["words"]), SETTINGS,
          Trace(), log=log)
    assert log == record["words"]


def test_training_is_deterministic():
    taps = 1e-3 * np.array([6.0, 140.0, 40.0, 28.0, 18.0, 10.0, 6.0, 2.0])
    first = adapt_on(taps, words=1024)[3]
    second = adapt_on(taps, words=1024)[3]
    assert first.h1 == second.h1 and first.vref == second.vref
