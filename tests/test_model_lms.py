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
from coeffshift.lms import kept_sample, quantised_error  # noqa: E402
from coeffshift import lms  # noqa: E402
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
    ([6.0, 140.0, 40.0, 28.0, 18.0, 10.0, 6.0, 2.0], 6143, 384, {11, 12}),
    ([4.0, 150.0, 25.0, 35.0, 20.0, 10.0, 6.0], 6145, 181, {4, 5, 6}),
    ([8.0, 120.0, 60.0, 30.0, 20.0, 8.0, 4.0], 6145, 564, {16, 17, 18}),
]


@pytest.mark.parametrize("taps_mv, settle, accumulator, codes", LEARNING_CURVES)
def test_h1_learning_curve(taps_mv, settle, accumulator, codes):
    pulse, _, state, trace = adapt_on(1e-3 * np.array(taps_mv))
    error = h1_error(pulse, trace)
    assert pulse.tap(PHASE, 1) / LSB == pytest.approx(taps_mv[2] / 3.0, abs=1e-9)
    assert settle_words(error, 2.0) == settle
    assert state.h1 == accumulator
    assert set((np.array(trace.h1[-4 * 256:]) // 32).tolist()) == codes


# Listed miss: on PRBS7 the bit two before the word's last kept sample leans
# towards a one in the cases after a zero (about +0.3), so h2 of 8 to 12 LSB
# here pulls h1 2 to 3 LSB low.
@pytest.mark.xfail(strict=True, reason="the last kept sample skews d(n-2) on PRBS7")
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
    assert settle_words(error, 2.0) == 6145
    assert state.h1 == 383


# Listed miss: h1 ends at code 11, 2.33 LSB below the post-cursor.
@pytest.mark.xfail(strict=True, reason="the last kept sample skews d(n-2) on PRBS7")
def test_h1_preset_far_off_still_converges():
    taps = 1e-3 * np.array([6.0, 140.0, 40.0, 28.0, 18.0, 10.0, 6.0, 2.0])
    pulse, _, _, trace = adapt_on(taps, preset=(0, 20, 60, 70))
    assert settle_words(h1_error(pulse, trace), 2.0) < len(trace.h1)


def kept_samples(words, level_one, previous_one):
    """Even bits of the PRBS7 words that are level_one after previous_one."""
    stream = np.concatenate(([PATTERN[-1]], PATTERN[np.arange(16 * words) % PERIOD]))
    even, previous = stream[1::2], stream[:-1:2]
    kept = (even == level_one) & (previous == previous_one)
    return kept.reshape(words, 8).sum(axis=1)


def test_first_kept_words_step_h1_by_two_to_the_k_plus_one_a_word():
    # cursor 141 mV and h1 39 mV alone, 47 and 13 LSB, levels on the cursor
    # and Vref on the midpoint. Every word after the drop keeps a sample of
    # case 0, and each sees e = 13 LSB above off = 8, so sign +1, exp 1 and a
    # step of 2^(k+1) LSB, two accumulator units. The first updates reach
    # the codes 11 words later and move the Vref code by one, which leaves
    # e above off.
    pulse = Pulse.from_record(pulse_from_taps(1e-3 * np.array([141.0, 39.0]), 0, UI, PHASE))
    dac = linear_dac()
    assert dac.code_of(pulse.mid) == 60
    state = State.preset(0, 47, 47, 60)
    trace = Trace()
    adapt(LaneModel(pulse, dac), PHASE, state, ZERO_TRIMS, 112, SETTINGS, trace)
    expected = np.minimum(kept_samples(112, 1, 1), 1)
    expected[:96] = 0
    assert trace.kept == expected.tolist()
    kept = int(expected.sum())
    assert kept == 16
    assert state.h1 == 2 * kept
    # each word's level step is shared with Vref, one unit each
    assert state.vref == 60 * 32 - kept
    assert state.one == state.zero == 47 * 32 + kept


def test_levels_after_6144_words():
    taps = 1e-3 * np.array([6.0, 140.0, 40.0, 28.0, 18.0, 10.0, 6.0, 2.0])
    _, _, state, _ = adapt_on(taps)
    assert (state.one, state.zero) == (1512, 1512)


# Listed miss: dLev ends 0.58 LSB above the cursor, through the same skew
# of d(n-2) and the 6 mV pre-cursor.
@pytest.mark.xfail(strict=True, reason="the last kept sample skews d(n-2) on PRBS7")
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
    # a word after the drop uses one sample when it holds an even bit of its
    # case, counted on PRBS7
    for block in range(8):
        level_one, previous_one = CASE_BITS[block % 4]
        expected = kept_samples(2048, level_one, previous_one).reshape(-1, 256)[block]
        assert kept[block, 96:].tolist() == np.minimum(expected[96:], 1).tolist()


def test_every_sixteen_kept_words_see_every_prbs7_phase():
    registers = Registers()
    for block in range(8):
        for first in range(registers.drop_words, registers.block_words - 15):
            words = block * registers.block_words + first + np.arange(16)
            phases = (16 * words[:, None] + 2 * np.arange(8)[None, :]) % 127
            assert np.unique(phases).size == 127


def test_the_last_kept_sample_of_a_word_updates_once():
    registers = Registers()
    # case 0 keeps a one after a one: positions 1 and 5 here
    data = [0, 1, 1, 0, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 0]
    errors = [(0, 0, 0)] * 8
    errors[1] = (1, 1, 1)
    errors[5] = (0, 0, 0)
    assert kept_sample(0, 96, data, errors, 0, registers) == (5, -1, 1)
    assert kept_sample(0, 95, data, errors, 0, registers) is None
    assert kept_sample(1, 96, data, errors, 0, registers) is None
    # position 0 takes its previous bit from the word before
    assert kept_sample(2, 96, [0] + [1] * 15, errors, 1, registers) == (0, -1, 1)

    state = State.preset(20, 40, 40, 83)
    assert adapt_word(state, 0, 96, data, errors, 0) == 1
    # h1 and one down by 2^(k+1), then Vref up and the levels back by 2^k
    assert (state.h1, state.one, state.zero, state.vref) == (638, 1279, 1279, 2657)

    held = state.copy()
    assert adapt_word(held, 0, 96, data, errors, 0, hold=True) == 1
    assert held == state
    assert adapt_word(held, 1, 96, data, errors, 0) == 0
    assert held == state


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
# One sample a word on the channel's pulse (DR-51, DR-56)
# ------------------------------------------------------------------------------

# Taps of the tt pulse at its trained instant from one bit before the cursor, mV
CHANNEL_TAPS_MV = [0.3, 138.1, 55.7, 21.6, 7.7, 5.2, 3.9, 3.0, 2.4, 2.0]


def first_kept_sample(case, word_in_block, data, errors, previous_odd, registers):
    """The word's first kept sample, in place of lms.kept_sample's last."""
    if word_in_block < registers.drop_words:
        return None
    level_one, previous_wanted = CASE_BITS[case]
    for index in range(8):
        previous = data[2 * index - 1] if index else previous_odd
        if bool(data[2 * index]) == level_one and bool(previous) == previous_wanted:
            return (index,) + quantised_error(*errors[index])
    return None


@functools.lru_cache(maxsize=None)
def channel_run(rule):
    """Pulse, final state and trace of 6144 words with one kept-sample rule."""
    taps = 1e-3 * np.array(CHANNEL_TAPS_MV)
    with mock.patch.object(lms, "kept_sample", rule):
        pulse, _, state, trace = adapt_on(taps)
    return pulse, state, trace


def h1_bias(rule):
    """Mean of the h1 accumulator less the post-cursor over four cases, LSB."""
    pulse, _, trace = channel_run(rule)
    return np.mean(trace.h1[-4 * 256:]) / 32 - pulse.tap(PHASE, 1) / LSB


def level_errors(rule):
    pulse, state, _ = channel_run(rule)
    cursor = pulse.tap(PHASE, 0) / LSB
    return state.one / 32 - cursor, state.zero / 32 - cursor


def test_h1_learning_curve_on_the_channel_taps():
    pulse, state, trace = channel_run(kept_sample)
    assert pulse.tap(PHASE, 1) / LSB == pytest.approx(55.7 / 3.0, abs=1e-9)
    assert settle_words(h1_error(pulse, trace), 2.0) == 5814
    assert set((np.array(trace.h1[-4 * 256:]) // 32).tolist()) == {16, 17}
    assert (state.h1, state.one, state.zero) == (557, 1478, 1479)


# Listed miss: h1 code 16 is 2.57 LSB below the post-cursor.
@pytest.mark.xfail(strict=True, reason="the last kept sample skews d(n-2) on PRBS7")
def test_h1_settles_within_2_lsb_on_the_channel_taps():
    pulse, _, trace = channel_run(kept_sample)
    error = h1_error(pulse, trace)
    assert np.all(np.abs(error[-4 * 256:]) <= 2.0)


def test_levels_settle_within_1_lsb_on_the_channel_taps():
    one, zero = level_errors(kept_sample)
    assert abs(one) <= 1.0 and abs(zero) <= 1.0


def test_first_kept_sample_pulls_the_levels_inside():
    # DR-56: about 2 LSB inside with the first sample, as found in review
    one, zero = level_errors(first_kept_sample)
    assert -2.5 <= one <= -1.5 and -2.5 <= zero <= -1.5
    one, zero = level_errors(kept_sample)
    assert abs(one) <= 0.5 and abs(zero) <= 0.5


def test_first_kept_sample_biases_h1_low():
    assert -1.0 <= h1_bias(first_kept_sample) <= -0.25


# Listed miss: with the last sample h1 sits 1.1 LSB low, lower than with
# the first (0.5 LSB).
@pytest.mark.xfail(strict=True, reason="the last kept sample skews d(n-2) on PRBS7")
def test_last_kept_sample_leaves_h1_unbiased():
    assert abs(h1_bias(kept_sample)) <= 0.5


def decision_skew(rule, case, lags):
    """Mean of d(n - lag), +1 or -1, at the sample each PRBS7 word keeps."""
    stream = np.concatenate(([PATTERN[-1]], PATTERN[np.arange(16 * PERIOD) % PERIOD]))
    registers = Registers()
    totals = np.zeros(len(lags))
    count = 0
    for word in range(PERIOD):
        data = stream[1 + 16 * word:17 + 16 * word]
        sample = rule(case, registers.drop_words, data, [(0, 0, 0)] * 8,
                      stream[16 * word], registers)
        if sample is None:
            continue
        bit = 16 * word + 2 * sample[0]
        totals += [2 * int(PATTERN[(bit - lag) % PERIOD]) - 1 for lag in lags]
        count += 1
    return totals / count


def test_kept_sample_skews_the_bits_around_it_on_prbs7():
    # DR-56: the first sample of case (1, 1) sees the bits two and three
    # before it lean to zero
    assert np.mean(decision_skew(first_kept_sample, 0, (2, 3))) == pytest.approx(-0.22, abs=0.01)

    # The last sees the bit after it lean too, and on PRBS7 (x^7 + x^6 + 1)
    # the bit two before it in the cases after a zero
    assert decision_skew(kept_sample, 0, (-1,))[0] == pytest.approx(-0.14, abs=0.01)
    assert decision_skew(kept_sample, 1, (2,))[0] == pytest.approx(0.27, abs=0.01)
    assert decision_skew(kept_sample, 3, (2,))[0] == pytest.approx(0.36, abs=0.01)
    assert abs(decision_skew(kept_sample, 0, (2,))[0]) <= 0.03


# ------------------------------------------------------------------------------
# Design-review case DR-6: Vref on the midpoint
# ------------------------------------------------------------------------------

# Listed miss: Vref ends 1.8 LSB above the midpoint. The skew of d(n-2)
# after a zero lifts the one and zero levels alike, and Vref with them.
@pytest.mark.xfail(strict=True, reason="the last kept sample skews d(n-2) on PRBS7")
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
    "term48": (12289, {11, 12, 13}),
    "term32": (12239, {9, 10}),
    "mid40": (12287, {10, 11, 12}),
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


# Listed misses: Vref ends 1.62 and 2.21 LSB above the midpoint on term32 and
# mid40, through the skew of d(n-2) after a zero.
VREF_MISS = pytest.mark.xfail(strict=True, reason="the last kept sample skews d(n-2) on PRBS7")


@pytest.mark.parametrize("case", ["term48", pytest.param("term32", marks=VREF_MISS),
                                  pytest.param("mid40", marks=VREF_MISS)])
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
