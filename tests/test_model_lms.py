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
from coeffshift.lane import LaneModel  # noqa: E402
from coeffshift.lms import Registers, State, adapt_word  # noqa: E402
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

@pytest.mark.parametrize("taps_mv", [
    [6.0, 140.0, 40.0, 28.0, 18.0, 10.0, 6.0, 2.0],
    [4.0, 150.0, 25.0, 35.0, 20.0, 10.0, 6.0],
    [8.0, 120.0, 60.0, 30.0, 20.0, 8.0, 4.0],
])
def test_h1_converges_to_the_first_post_cursor(taps_mv):
    pulse, _, state, trace = adapt_on(1e-3 * np.array(taps_mv))
    error = h1_error(pulse, trace)
    assert settle_words(error, 2.0) <= 20000
    assert final_error(error, Registers()) <= 2.0
    assert abs(state.h1 / 32 - taps_mv[2] / 3.0) <= 1.5


def test_h1_preset_far_off_still_converges():
    taps = 1e-3 * np.array([6.0, 140.0, 40.0, 28.0, 18.0, 10.0, 6.0, 2.0])
    pulse, _, _, trace = adapt_on(taps, preset=(0, 20, 60, 70))
    error = h1_error(pulse, trace)
    assert np.abs(error[0]) > 10
    assert settle_words(error, 2.0) < 6000


def test_levels_converge_to_the_cursor():
    taps = 1e-3 * np.array([6.0, 140.0, 40.0, 28.0, 18.0, 10.0, 6.0, 2.0])
    _, _, state, _ = adapt_on(taps)
    dlev = (state.one + state.zero) / 64 * LSB
    assert dlev == pytest.approx(0.140, abs=2 * LSB)


def test_first_words_of_each_case_are_dropped():
    taps = 1e-3 * np.array([6.0, 140.0, 40.0, 28.0, 18.0, 10.0, 6.0, 2.0])
    _, _, _, trace = adapt_on(taps, words=2048)
    kept = np.array(trace.kept).reshape(-1, 256)
    assert np.all(kept[:, :96] == 0)
    assert np.all(kept[:, 96:].sum(axis=1) > 120)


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
    error = h1 - pulse.tap(result.tau, 1) / dac.lsb
    assert settle_words(error, 2.0) <= 20000
    assert final_error(error, Registers()) <= 2.0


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
