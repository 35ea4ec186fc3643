# ------------------------------------------------------------------------------
# test_model_tail_lms.py : tail amplitude LMS and pole search
# ------------------------------------------------------------------------------

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
CASES = ROOT / "tests" / "cases"

from coeffshift.budget import evaluate  # noqa: E402
from coeffshift.inputs import load_dac, load_pulse, load_strobe  # noqa: E402
from coeffshift.lane import LaneModel  # noqa: E402
from coeffshift.lms import State  # noqa: E402
from coeffshift.pulse import Pulse  # noqa: E402
from coeffshift.tail import load_table  # noqa: E402
from coeffshift.tail_lms import (LAST, NONE, SEARCH, TAPS, TailRegisters,  # noqa: E402
                                 TailState, adapt_word_tail, quantise, update, x_value)
from coeffshift.thresholds import Dac  # noqa: E402
from coeffshift.training import (Settings, Trace, TrainingError, adapt, instant,  # noqa: E402
                                 slicer_codes, train)

TABLE = (
    (16, 2, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0),
    (16, 8, 4, 2, 1, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0),
    (16, 9, 5, 3, 2, 1, 1, 0, 0, 0, 0, 0, 0, 0, 0),
    (16, 10, 7, 4, 3, 2, 1, 1, 1, 0, 0, 0, 0, 0, 0),
    (16, 12, 9, 7, 5, 4, 3, 2, 1, 1, 1, 1, 0, 0, 0),
    (16, 13, 10, 8, 6, 5, 4, 3, 3, 2, 2, 1, 1, 1, 1),
    (16, 13, 11, 9, 8, 7, 6, 5, 4, 3, 3, 2, 2, 2, 1),
    (16, 14, 13, 12, 10, 9, 8, 8, 7, 6, 6, 5, 4, 4, 4),
)


def word(*ones):
    return [1 if bit in ones else 0 for bit in range(16)]


# ------------------------------------------------------------------------------
# Taps and regressor
# ------------------------------------------------------------------------------

def test_taps_follow_the_formula_and_the_table():
    assert TAPS == TABLE
    assert [sum(row) for row in TAPS] == [18, 32, 37, 45, 62, 76, 92, 126]


# d(n-2) and d(n-3) at +1 and every older decision at -1: x = 2 (c0 + c1) - C
@pytest.mark.parametrize("pole, expected", [
    (0, 18), (1, 16), (2, 13), (3, 7), (4, -6), (5, -18), (6, -34), (7, -66),
])
def test_x_of_a_known_window(pole, expected):
    # sample 3 is bit 6: d(n-2) is bit 4 and d(n-3) bit 3 of the word
    assert x_value(pole, 3, word(3, 4), word()) == expected
    # d(n) and d(n-1) are no part of x
    assert x_value(pole, 3, word(3, 4, 5, 6), word()) == expected
    # sample 0 reaches back into the word before, bits 14 and 13
    assert x_value(pole, 0, word(), word(13, 14)) == expected
    assert x_value(pole, 0, word(0), word(13, 14, 15)) == expected


def test_x_window_ends():
    # sample 0 at pole 7 reaches the previous word's bit 0 with c14 = 4
    assert x_value(7, 0, word(), word(0)) == -126 + 8
    # sample 7 runs from this word's bit 12 back to bit 14 of the word before
    assert x_value(7, 7, word(12), word()) == -126 + 32
    assert x_value(7, 7, word(0), word()) == -126 + 8
    assert x_value(7, 7, word(), word(15)) == -126 + 8
    assert x_value(7, 7, word(), word(13)) == -126
    assert x_value(7, 7, [1] * 16, [1] * 16) == 126
    # d(n-2) to d(n-4) at -1 in this word, the rest +1 in the word before
    assert x_value(5, 2, "0" * 16, 0xFFFF) == 76 - 2 * (16 + 13 + 10)


# ------------------------------------------------------------------------------
# Quantisation
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("x, q", [
    (1, 0), (2, 1), (3, 2), (4, 2), (5, 2), (6, 3), (7, 3), (8, 3), (11, 3), (12, 4),
    (23, 4), (24, 5), (47, 5), (48, 6), (95, 6), (96, 7), (126, 7), (-3, 2), (-1, 0),
    (-96, 7), (-95, 6),
])
def test_quantise_to_the_nearest_power_of_two(x, q):
    assert quantise(x) == q


def test_quantise_zero_gives_no_update():
    assert quantise(0) is None
    tail = TailState(amp=PRESET)
    update(tail, LAST, 0, 1, 1)
    assert tail.amp == PRESET


# ------------------------------------------------------------------------------
# Amplitude update
# ------------------------------------------------------------------------------

# preset 24 over 9 fraction bits; x = 6 rounds to 2^3, so with exp 1 a last
# step is 2^4 and a search step four times that
PRESET = 24 << 9


@pytest.mark.parametrize("x, sign, change", [(6, 1, 16), (-6, 1, -16), (6, -1, -16), (-6, -1, 16)])
@pytest.mark.parametrize("role, scale", [(LAST, 1), (SEARCH, 4)])
def test_amplitude_follows_sign_e_times_sign_x(x, sign, change, role, scale):
    tail = TailState(amp=PRESET)
    update(tail, role, x, sign, 1)
    assert tail.amp == PRESET + scale * change


def test_search_steps_are_four_last_steps():
    for exponent in (0, 1):
        for x in (1, 3, 18, -66, 126):
            search, last = TailState(amp=PRESET), TailState(amp=PRESET)
            update(search, SEARCH, x, 1, exponent)
            update(last, LAST, x, 1, exponent)
            assert search.amp - PRESET == 4 * (last.amp - PRESET) != 0


def test_step_register_scales_the_update():
    tail = TailState(amp=PRESET, registers=TailRegisters(step=2))
    update(tail, LAST, 6, 1, 1)
    assert tail.amp == PRESET + 64
    update(tail, SEARCH, 6, 1, 1)
    assert tail.amp == PRESET + 64 + 256


def test_no_update_outside_the_search_and_last_roles():
    with pytest.raises(ValueError):
        update(TailState(amp=PRESET), NONE, 6, 1, 1)


def test_amplitude_saturates_at_both_ends_of_16_bits():
    tail = TailState(amp=5)
    update(tail, LAST, 6, -1, 1)
    assert tail.amp == 0
    tail = TailState(amp=(1 << 16) - 3)
    update(tail, LAST, 126, 1, 1)
    assert tail.amp == (1 << 16) - 1
    assert tail.code == 127
    # the former 14-bit top is no limit
    tail = TailState(amp=(1 << 14) - 3)
    update(tail, SEARCH, 126, 1, 1)
    assert tail.amp == (1 << 14) - 3 + 1024
    assert tail.code == 33


def test_tail_code_is_zero_until_active_in_failed_and_under_cal_en():
    tail = TailState(amp=PRESET)
    assert (tail.code, tail.tail_code) == (24, 0)
    tail.active = True
    assert tail.tail_code == 24
    assert (tail.applied_code(cal_en=False), tail.applied_code(cal_en=True)) == (24, 0)
    tail.failed = True
    assert (tail.code, tail.tail_code, tail.applied_code(cal_en=False)) == (24, 0, 0)


# ------------------------------------------------------------------------------
# Registers
# ------------------------------------------------------------------------------

def test_register_resets():
    registers = TailRegisters()
    assert registers.register_words == (0x9018, 0x2040, 4096, 64)
    assert TailRegisters.from_words(0x9018, 0x2040, 4096, 64) == registers
    assert (registers.preset, registers.search_offset, registers.enabled) == (24, 4, True)
    assert (registers.adapt, registers.count, registers.fraction_bits) == (256, 128, 9)
    assert registers.amp_max == 0xFFFF


def test_register_fields():
    # preset 48, TAIL_STEP 1, SEARCH_OFFSET 11, training off; bit 7 is no field
    registers = TailRegisters.from_words(0x2DB0, 0x0305, 0x1_0800, 0x1FF)
    assert (registers.preset, registers.step, registers.search_offset) == (48, 1, 11)
    assert not registers.enabled
    assert (registers.adapt, registers.count) == (20, 12)
    # TAIL_WORDS holds 16 bits and TAIL_TIMEOUT 8
    assert (registers.words, registers.timeout_units) == (0x0800, 255)
    assert registers.timeout_words == 255 * 256


def test_adapt_and_count_fields_of_zero_are_four_samples():
    assert TailRegisters.from_words(0x9018, 0, 4096, 64).adapt == 4
    assert TailRegisters.from_words(0x9018, 0, 4096, 64).count == 4
    assert (TailRegisters(adapt=0, count=8).adapt, TailRegisters(adapt=8, count=0).count) == (4, 4)


def test_zero_fields_search_four_and_four_samples():
    tail = TailState(registers=TailRegisters(adapt=0, count=0))
    state = State.preset(12, 40, 40, 83)
    for number in range(8):
        assert tail.pole == 0
        adapt_word_tail(state, tail, 1, CASE, IN_BLOCK, STREAM_WORD, errors_for(1), 0,
                        STREAM_WORD)
        # the first four only settle, the next four are counted
        assert tail.large == (0 if number < 4 or number == 7 else number - 3)
    assert (tail.pole, tail.best_large, tail.kept_count) == (1, 4, 0)


# ------------------------------------------------------------------------------
# Pole search on a synthetic word stream
# ------------------------------------------------------------------------------

# Every word holds bits 1 and 2 only, so it keeps sample 1 in case 0 (a one
# after a one), whose regressor is -C + 2 c14 against the same word before.
STREAM_WORD = word(1, 2)
CASE, IN_BLOCK = 0, 200


def errors_for(exponent):
    """Error triplets with y below L at sample 1, exp as given."""
    triplets = [(0, 0, 0)] * 8
    triplets[1] = (0 if exponent else 1, 0, 0)
    return triplets


# Sum of the counted exponents at each pole: pole 1 beats pole 0, pole 2
# ties pole 1, pole 4 beats pole 1 and pole 5 ties it, so pole 4 wins.
LARGE = (3, 2, 2, 4, 1, 1, 3, 4)
Q = (4, 5, 5, 5, 6, 6, 6, 7)


def counted_exponents(large):
    return [1] * large + [0] * (4 - large)


def search_to_the_end(tail, state):
    """The synthetic search through every pole code; the amplitude at each count's end."""
    def step(tag, exponent, data=STREAM_WORD, previous=STREAM_WORD):
        return adapt_word_tail(state, tail, tag, CASE, IN_BLOCK, data, errors_for(exponent),
                               0, previous)

    held = (state.h1, state.one, state.zero, state.vref)
    amps = []
    for pole in range(8):
        exponents = [0] * 4 + counted_exponents(LARGE[pole])
        for index, exponent in enumerate(exponents):
            assert step(1, exponent) == 1
            assert (state.h1, state.one, state.zero, state.vref) == held
            if index < 7:
                assert tail.pole == pole
            if pole == 0 and index == 0:
                # reset to the preset before this word's update, a search step
                assert tail.searching and tail.active
                assert tail.amp == PRESET + (1 << (2 + Q[0]))
            if pole == 2 and index == 3:
                # a word with no kept sample changes nothing
                before = tail.copy()
                assert step(1, 1, data=word(), previous=word()) == 0
                assert tail == before
        expected = PRESET + 4 * (1 << Q[pole]) * (4 + sum(1 << e for e in
                                                        counted_exponents(LARGE[pole])))
        amps.append(expected)
        if pole < 7:
            assert (tail.pole, tail.kept_count, tail.large, tail.amp) == (pole + 1, 0, 0, PRESET)
    return step, amps


def test_search_bookkeeping_and_last_adaptation():
    registers = TailRegisters(adapt=4, count=4)
    tail = TailState(registers=registers)
    state = State.preset(12, 40, 40, 83)

    # first adaptation: the LMS moves, the tail neither moves nor shows
    assert adapt_word_tail(state, tail, 0, CASE, IN_BLOCK, STREAM_WORD, errors_for(1), 0,
                           STREAM_WORD) == 1
    assert state.h1 == (12 << 5) - 2
    assert (tail.amp, tail.active, tail.tail_code) == (0, False, 0)

    step, amps = search_to_the_end(tail, state)
    assert amps[4] == 14592
    assert (tail.done, tail.searching, tail.pole) == (True, False, 4)
    assert (tail.best_pole, tail.best_large, tail.best_amp, tail.amp) == (4, 1, 14592, 14592)
    assert tail.tail_code == 28

    # search words after the search, then the last adaptation: no hold, pole 4,
    # steps a quarter of the search's
    for tag in (1, 2):
        before = state.h1
        amp = tail.amp
        assert step(tag, 1) == 1
        assert state.h1 == before - 2
        assert tail.amp == amp + (1 << (1 + Q[4]))
        assert tail.pole == 4


def test_training_start_clears_the_search():
    registers = TailRegisters(adapt=4, count=4)
    tail = TailState(registers=registers)
    state = State.preset(12, 40, 40, 83)
    search_to_the_end(tail, state)
    assert tail.done and tail.tail_code == 28
    tail.failed = True
    tail.restart()
    assert tail == TailState(registers=registers)
    assert (tail.amp, tail.pole, tail.done, tail.active, tail.best_amp, tail.best_pole) == \
        (0, 0, False, False, 0, 0)
    assert (tail.searching, tail.kept_count, tail.large, tail.best_large, tail.failed) == \
        (False, 0, 0, 0, False)
    # and the next search runs from the start again
    search_to_the_end(tail, state)
    assert (tail.pole, tail.amp) == (4, 14592)


def test_first_pole_always_saves():
    registers = TailRegisters(adapt=4, count=4)
    tail = TailState(best_large=0, best_pole=6, registers=registers)
    state = State.preset(12, 40, 40, 83)
    for _ in range(8):
        adapt_word_tail(state, tail, 1, CASE, IN_BLOCK, STREAM_WORD, errors_for(1), 0, STREAM_WORD)
    assert (tail.best_pole, tail.best_large, tail.pole) == (0, 4, 1)
    assert tail.best_amp == PRESET + 8 * (1 << (3 + Q[0]))


def test_search_over_chosen_poles():
    # the model's search of one pole code: it counts and keeps that code
    registers = TailRegisters(adapt=4, count=4, poles=(5,))
    tail = TailState(registers=registers)
    state = State.preset(12, 40, 40, 83)
    for _ in range(8):
        assert tail.pole in (0, 5)
        adapt_word_tail(state, tail, 1, CASE, IN_BLOCK, STREAM_WORD, errors_for(1), 0, STREAM_WORD)
    assert (tail.done, tail.pole, tail.best_pole) == (True, 5, 5)
    assert tail.amp == PRESET + 8 * (1 << (3 + Q[5]))


def test_dropped_words_keep_nothing():
    tail = TailState(amp=PRESET)
    state = State.preset(12, 40, 40, 83)
    assert adapt_word_tail(state, tail, 2, CASE, 10, STREAM_WORD, errors_for(1), 0,
                           STREAM_WORD) == 0
    assert tail.amp == PRESET


# ------------------------------------------------------------------------------
# Error slicers through the search
# ------------------------------------------------------------------------------

TRIMS = {"ep": 1, "en": -2, "op": 0, "on": 3, "el": -1, "ec": 2, "eh": -3}


def test_error_slicers_sit_at_the_search_offset():
    # one level after a one: c = vref - one - h1 = 83 - 45 - 19 = 19
    state = State.preset(19, 45, 44, 83)
    searching = slicer_codes(state, 0, TRIMS, 4)
    adapting = slicer_codes(state, 0, TRIMS, 8)
    assert (searching["el"], searching["ec"], searching["eh"]) == (19 + 4 - 1, 19 + 2, 19 - 4 - 3)
    assert (adapting["el"], adapting["ec"], adapting["eh"]) == (19 + 8 - 1, 19 + 2, 19 - 8 - 3)
    assert adapting == state.codes(0, TRIMS)
    assert {name: searching[name] for name in ("ep", "en", "op", "on")} == \
        {name: adapting[name] for name in ("ep", "en", "op", "on")}
    # zero level after a zero: c = vref + zero + h1 = 83 + 44 + 19 = 146
    searching = slicer_codes(state, 3, TRIMS, 4)
    assert (searching["el"], searching["ec"], searching["eh"]) == \
        (146 + 4 - 1, 146 + 2, 146 - 4 - 3)


def corner_inputs(folder):
    return (Pulse.from_record(load_pulse(folder / "pulse.json")),
            load_strobe(folder / "strobe.json"), Dac.from_record(load_dac(folder / "dac.json")),
            load_table(folder / "tail.json"))


def test_search_offset_reaches_the_codes_with_the_phase():
    pulse, strobe, dac, table = corner_inputs(CASES / "corner_tt")
    lane = LaneModel(pulse, dac, tail=table)
    _, tau = pulse.cursor(instant(strobe, 39))
    state = State.preset(19, 45, 45, 83)
    tail = TailState(registers=TailRegisters(adapt=4, count=4, words=64))
    log = []
    adapt(lane, tau, state, {name: 0 for name in TRIMS}, 300, Settings(), Trace(), log=log,
          tail=tail, search=True)
    tags = [entry["tag"] for entry in log]
    search, last = tags.index(1), tags.index(2)
    assert (search, len(tags) - last) == (300, 64)
    assert last - search > 8 * 8
    # seven words after each phase change, as after a case switch
    offsets = [entry["error_offset"] for entry in log]
    assert offsets == [8] * (search + 7) + [4] * (last - search) + [8] * (len(tags) - last - 7)


# ------------------------------------------------------------------------------
# Tail on and off, time-out
# ------------------------------------------------------------------------------

def test_training_with_the_tail_on_and_no_table_is_refused():
    pulse, strobe, dac, _ = corner_inputs(CASES / "corner_tt")
    with pytest.raises(ValueError, match="no tail table"):
        train(pulse, strobe, dac, settings=Settings(tail=TailRegisters()))


def test_no_table_or_tail_off_trains_without_the_tail():
    pulse, strobe, dac, table = corner_inputs(CASES / "corner_tt")
    short = dict(first_words=1024, second_words=1024)
    plain = train(pulse, strobe, dac, settings=Settings(**short))
    off = train(pulse, strobe, dac, settings=Settings(tail=TailRegisters(enabled=False), **short),
                tail=table)
    for result in (plain, off):
        assert (result.tail_code, result.pole_code, result.trace.search) == (None, None, None)
        assert result.trace.amp == [] and len(result.trace.h1) == 2048
    assert off.trace.h1 == plain.trace.h1


def test_search_time_out_fails_training():
    pulse, strobe, dac, table = corner_inputs(CASES / "corner_tt")
    settings = Settings(first_words=1024, second_words=1024, tail=TailRegisters(timeout_units=1))
    with pytest.raises(TrainingError, match="timed out after 256 words"):
        train(pulse, strobe, dac, settings=settings, tail=table)


# ------------------------------------------------------------------------------
# Pole the search keeps at each corner
# ------------------------------------------------------------------------------

def margin_with_tail(pulse, strobe, dac, table, registers):
    result = train(pulse, strobe, dac, settings=Settings(tail=registers), tail=table)
    return result, evaluate(result, pulse, strobe, dac).values["model_vmargin_tail_mv"]


# With the error slicers at L -+ 8 through the search, its counts tied at 0
# for pole codes 0 to 4, and it kept pole code 0 at tt and ff_cold.
@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_searched_pole_is_within_3_mv_of_the_best_fixed_pole(corner):
    pulse, strobe, dac, table = corner_inputs(CASES / f"corner_{corner}")
    searched, margin = margin_with_tail(pulse, strobe, dac, table, TailRegisters())
    fixed = [margin_with_tail(pulse, strobe, dac, table, TailRegisters(poles=(pole,)))[1]
             for pole in range(8)]
    assert searched.pole_code != 0
    assert margin >= max(fixed) - 3.0, (searched.pole_code, margin, fixed)


# ------------------------------------------------------------------------------
# Tail cases of the logic bench
# ------------------------------------------------------------------------------


@pytest.mark.parametrize("folder, corner", [
    ("corner_tt", "tt"), ("corner_ss_hot", "ss_hot"), ("corner_ff_cold", "ff_cold"),
    ("tail_none", "tt"), ("tail_full", "tt"),
])
def test_case_tables_are_of_their_corner(folder, corner):
    table = load_table(CASES / folder / "tail.json")
    assert table["corner"] == corner
    assert all(0 < a < b < 1 for a, b in zip(table["r"], table["r"][1:]))


def test_tt_table_holds_the_poles_of_the_taps():
    table = load_table(CASES / "corner_tt" / "tail.json")
    assert [round(r, 4) for r in table["r"]] == [0.1096, 0.5040, 0.5771, 0.6512, 0.7417, 0.7954,
                                                 0.8381, 0.8988]


def test_tail_cases_at_their_design_phase():
    none = Pulse.from_record(load_pulse(CASES / "tail_none" / "pulse.json"))
    full = Pulse.from_record(load_pulse(CASES / "tail_full" / "pulse.json"))
    assert none.tap(1.6e-9, 1) == pytest.approx(40e-3, abs=1e-6)
    assert all(abs(none.tap(1.6e-9, k)) < 1e-6 for k in range(2, 12))
    assert full.tap(1.6e-9, 2) == pytest.approx(90e-3, abs=1e-6)
    assert full.tap(1.6e-9, 3) == pytest.approx(90e-3 * 0.1096, abs=1e-6)
    table = load_table(CASES / "tail_full" / "tail.json")
    assert min(90e-3 / lsb for lsb in table["lsb_v"]) > 127
    assert none.mid == pytest.approx(full.mid, abs=1e-6)


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("pole, position, data, previous", [
    (8, 0, word(), word()),
    (-1, 0, word(), word()),
    (0, 8, word(), word()),
    (0, 0, word()[:15], word()),
    (0, 0, word(), "01" * 7 + "0x"),
    (0, 0, [2] + word()[1:], word()),
    (0, 0, 1 << 16, word()),
])
def test_garbled_regressor_input_fails(pole, position, data, previous):
    with pytest.raises(ValueError):
        x_value(pole, position, data, previous)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "tail.json"
    path.write_text('{"corner": "tt", "lsb_v": [1e-3], "r": [0.5], "pole_codes": [0]}\n')
    with pytest.raises(Exception, match="8 entries"):
        load_table(path)


def test_garbled_quantiser_and_registers_fail():
    with pytest.raises(ValueError):
        quantise(1.5)
    with pytest.raises(ValueError):
        TailRegisters(step=4)
    with pytest.raises(ValueError):
        TailRegisters(preset=128)
    with pytest.raises(ValueError):
        TailRegisters(adapt=6)
    with pytest.raises(ValueError):
        TailRegisters(search_offset=32)
    with pytest.raises(ValueError):
        TailRegisters(timeout_units=256)
    with pytest.raises(ValueError):
        TailRegisters(poles=(8,))
    with pytest.raises(ValueError):
        TailRegisters(poles=(2, 2))
    with pytest.raises(ValueError):
        adapt_word_tail(State.preset(12, 40, 40, 83), TailState(amp=PRESET), 3, CASE, IN_BLOCK,
                        STREAM_WORD, errors_for(1), 0, STREAM_WORD)
