# ------------------------------------------------------------------------------
# test_model_tail_lms.py : tail amplitude LMS and pole search
# ------------------------------------------------------------------------------

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from coeffshift.inputs import load_pulse  # noqa: E402
from coeffshift.lms import State  # noqa: E402
from coeffshift.pulse import Pulse  # noqa: E402
from coeffshift.tail import load_table  # noqa: E402
from coeffshift.tail_lms import (TAPS, TailRegisters, TailState,  # noqa: E402
                                 adapt_word_tail, quantise, update, x_value)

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
    tail = TailState.preset()
    update(tail, 0, 1, 1)
    assert tail.amp == 24 << 7


# ------------------------------------------------------------------------------
# Amplitude update
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("x, sign, change", [(6, 1, 16), (-6, 1, -16), (6, -1, -16), (-6, -1, 16)])
def test_amplitude_follows_sign_e_times_sign_x(x, sign, change):
    tail = TailState.preset()
    update(tail, x, sign, 1)
    assert tail.amp == 3072 + change


def test_step_register_scales_the_update():
    tail = TailState.preset(TailRegisters(step=2))
    update(tail, 6, 1, 1)
    assert tail.amp == 3072 + 64


def test_amplitude_saturates_at_both_ends():
    tail = TailState(amp=5)
    update(tail, 6, -1, 1)
    assert tail.amp == 0
    tail = TailState(amp=(1 << 14) - 3)
    update(tail, 126, 1, 1)
    assert tail.amp == (1 << 14) - 1
    assert tail.code == 127


def test_tail_code_is_zero_until_active():
    tail = TailState.preset()
    assert (tail.code, tail.tail_code) == (24, 0)
    tail.active = True
    assert tail.tail_code == 24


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


def test_search_bookkeeping_and_last_adaptation():
    registers = TailRegisters(adapt=4, count=4)
    tail = TailState(amp=0, registers=registers)
    state = State.preset(12, 40, 40, 83)

    def step(tag, exponent, data=STREAM_WORD, previous=STREAM_WORD):
        return adapt_word_tail(state, tail, tag, CASE, IN_BLOCK, data, errors_for(exponent),
                               0, previous)

    # first adaptation: the LMS moves, the tail neither moves nor shows
    assert step(0, 1) == 1
    assert state.h1 == (12 << 5) - 2
    assert (tail.amp, tail.active, tail.tail_code) == (0, False, 0)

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
                # reset to the preset before this word's update
                assert tail.searching and tail.active
                assert tail.amp == 3072 + (1 << Q[0])
            if pole == 2 and index == 3:
                # a word with no kept sample changes nothing
                before = tail.copy()
                assert step(1, 1, data=word(), previous=word()) == 0
                assert tail == before
        expected = 3072 + (1 << Q[pole]) * (4 + sum(1 << e for e in counted_exponents(LARGE[pole])))
        amps.append(expected)
        if pole < 7:
            assert (tail.pole, tail.kept_count, tail.large, tail.amp) == (pole + 1, 0, 0, 3072)

    assert amps[4] == 3648
    assert (tail.done, tail.searching, tail.pole) == (True, False, 4)
    assert (tail.best_pole, tail.best_large, tail.best_amp, tail.amp) == (4, 1, 3648, 3648)
    assert tail.tail_code == 28

    # search words after the search, then the last adaptation: no hold, pole 4
    for tag in (1, 2):
        before = state.h1
        amp = tail.amp
        assert step(tag, 1) == 1
        assert state.h1 == before - 2
        assert tail.amp == amp + (1 << (1 + Q[4]))
        assert tail.pole == 4


def test_first_pole_always_saves():
    registers = TailRegisters(adapt=0, count=4)
    tail = TailState(best_large=0, best_pole=6, registers=registers)
    state = State.preset(12, 40, 40, 83)
    for _ in range(4):
        adapt_word_tail(state, tail, 1, CASE, IN_BLOCK, STREAM_WORD, errors_for(1), 0, STREAM_WORD)
    assert (tail.best_pole, tail.best_large, tail.pole) == (0, 4, 1)
    assert tail.best_amp == 3072 + 4 * (1 << (1 + Q[0]))


def test_dropped_words_keep_nothing():
    tail = TailState.preset()
    state = State.preset(12, 40, 40, 83)
    assert adapt_word_tail(state, tail, 2, CASE, 10, STREAM_WORD, errors_for(1), 0,
                           STREAM_WORD) == 0
    assert tail.amp == 3072


# ------------------------------------------------------------------------------
# Tail cases of the logic bench
# ------------------------------------------------------------------------------

CASES = ROOT / "tests" / "cases"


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
        adapt_word_tail(State.preset(12, 40, 40, 83), TailState.preset(), 3, CASE, IN_BLOCK,
                        STREAM_WORD, errors_for(1), 0, STREAM_WORD)
