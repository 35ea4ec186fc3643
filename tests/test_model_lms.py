# ------------------------------------------------------------------------------
# test_model_lms.py : log-log LMS convergence, Vref and replay
# ------------------------------------------------------------------------------

import dataclasses
import json
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from coeffshift.inputs import SLICERS, load_dac, load_pulse, load_strobe  # noqa: E402
from coeffshift.lane import PATTERN, LaneModel  # noqa: E402
from coeffshift.lms import CASES as CASE_BITS, Registers, State, adapt_word  # noqa: E402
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
# word after which h1 stays within 2 LSB of the post-cursor, the h1
# accumulator at the end and the h1 codes of the last cycle of the four cases.
@pytest.mark.parametrize("taps_mv, settle, accumulator, codes", [
    ([6.0, 140.0, 40.0, 28.0, 18.0, 10.0, 6.0, 2.0], 905, 449, {13, 14}),
    ([4.0, 150.0, 25.0, 35.0, 20.0, 10.0, 6.0], 929, 277, {8, 9}),
    ([8.0, 120.0, 60.0, 30.0, 20.0, 8.0, 4.0], 399, 638, {19, 20}),
])
def test_h1_converges_to_the_first_post_cursor(taps_mv, settle, accumulator, codes):
    pulse, _, state, trace = adapt_on(1e-3 * np.array(taps_mv))
    error = h1_error(pulse, trace)
    assert pulse.tap(PHASE, 1) / LSB == pytest.approx(taps_mv[2] / 3.0, abs=1e-9)
    assert settle_words(error, 2.0) == settle
    assert state.h1 == accumulator
    last = set((np.array(trace.h1[-4 * 256:]) // 32).tolist())
    assert last == codes
    assert all(abs(code - taps_mv[2] / 3.0) <= 1.0 for code in last)


def test_h1_preset_far_off_still_converges():
    taps = 1e-3 * np.array([6.0, 140.0, 40.0, 28.0, 18.0, 10.0, 6.0, 2.0])
    pulse, _, state, trace = adapt_on(taps, preset=(0, 20, 60, 70))
    error = h1_error(pulse, trace)
    assert error[0] == pytest.approx(-40.0 / 3.0, abs=1e-9)
    assert settle_words(error, 2.0) == 429
    assert state.h1 == 441


def kept_samples(words, level_one, previous_one):
    """Even bits of the PRBS7 words that are level_one after previous_one."""
    stream = np.concatenate(([PATTERN[-1]], PATTERN[np.arange(16 * words) % PERIOD]))
    even, previous = stream[1::2], stream[:-1:2]
    kept = (even == level_one) & (previous == previous_one)
    return kept.reshape(words, 8).sum(axis=1)


def test_first_kept_words_step_h1_by_two_to_the_k_plus_one_a_sample():
    # cursor 141 mV and h1 39 mV alone, 47 and 13 LSB, levels on the cursor
    # and Vref on the midpoint. Until the first update reaches the codes, 16
    # words later, every sample sees e = 13 LSB above off = 8, so sign +1,
    # exp 1 and a step of 2^(k+1) LSB, two accumulator units.
    pulse = Pulse.from_record(pulse_from_taps(1e-3 * np.array([141.0, 39.0]), 0, UI, PHASE))
    dac = linear_dac()
    assert dac.code_of(pulse.mid) == 60
    state = State.preset(0, 47, 47, 60)
    trace = Trace()
    adapt(LaneModel(pulse, dac), PHASE, state, ZERO_TRIMS, 112, SETTINGS, trace)
    expected = kept_samples(112, 1, 1)
    expected[:96] = 0
    assert trace.kept == expected.tolist()
    kept = int(expected.sum())
    assert kept >= 16
    assert state.h1 == 2 * kept
    # each sample's level step is shared with Vref, one unit each
    assert state.vref == 60 * 32 - kept
    assert state.one == state.zero == 47 * 32 + kept


def test_levels_converge_to_the_cursor():
    taps = 1e-3 * np.array([6.0, 140.0, 40.0, 28.0, 18.0, 10.0, 6.0, 2.0])
    _, _, state, _ = adapt_on(taps)
    assert (state.one, state.zero) == (1506, 1507)
    dlev = (state.one + state.zero) / 64 * LSB
    assert dlev == pytest.approx(0.140, abs=0.5 * LSB)


def test_first_words_of_each_case_are_dropped():
    taps = 1e-3 * np.array([6.0, 140.0, 40.0, 28.0, 18.0, 10.0, 6.0, 2.0])
    _, _, _, trace = adapt_on(taps, words=2048)
    kept = np.array(trace.kept).reshape(-1, 256)
    assert np.all(kept[:, :96] == 0)
    # every kept word keeps the even bits of its case, counted on PRBS7
    for block in range(8):
        level_one, previous_one = CASE_BITS[block % 4]
        expected = kept_samples(2048, level_one, previous_one).reshape(-1, 256)[block]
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


# Words to settle within 2 LSB and the h1 codes of the last cycle
TERMINATION_ANSWERS = {
    "term48": (961, {14, 15}),
    "term32": (894, {11, 12}),
    "mid40": (938, {13, 14}),
}


@pytest.mark.parametrize("case", ["term48", "term32", "mid40"])
def test_training_with_the_termination_off_nominal(case):
    folder = CASES / case
    pulse = Pulse.from_record(load_pulse(folder / "pulse.json"))
    dac = Dac.from_record(load_dac(folder / "dac.json"))
    strobe = load_strobe(folder / "strobe.json")
    settings = dataclasses.replace(SETTINGS, first_words=4096, second_words=8192)
    result = train(pulse, strobe, dac, settings=settings)

    default_error = abs(dac.volts(settings.vref_preset) - pulse.mid)
    codes = result.codes
    vref_v = 0.5 * (dac.volts(codes["ep"]) + dac.volts(codes["en"]))
    assert default_error > 0.020
    assert abs(vref_v - pulse.mid) <= 1.5 * dac.lsb

    fraction = 32
    h1 = np.array(result.trace.h1) // fraction
    target = pulse.tap(result.tau, 1) / dac.lsb
    error = h1 - target
    settle, codes = TERMINATION_ANSWERS[case]
    assert settle_words(error, 2.0) == settle
    assert set(h1[-4 * 256:].tolist()) == codes
    assert final_error(error, Registers()) == pytest.approx(
        max(abs(code - target) for code in codes), abs=1e-12)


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
