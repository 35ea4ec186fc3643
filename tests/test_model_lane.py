# ------------------------------------------------------------------------------
# test_model_lane.py : threshold settling of the model lane
# ------------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from coeffshift.lane import LaneModel  # noqa: E402
from coeffshift.pulse import Pulse  # noqa: E402
from coeffshift.synthetic import pulse_from_taps  # noqa: E402
from coeffshift.thresholds import Dac  # noqa: E402

UI = 500e-12
LSB = 3e-3
TAPS = 1e-3 * np.array([6.0, 140.0, 40.0, 28.0, 18.0, 10.0, 6.0, 2.0])


def lane(tau=80e-9, up=(200e-9, 0.25), down=(80e-9, 0.0)):
    pulse = Pulse.from_record(pulse_from_taps(TAPS, -1, UI, 1.6e-9))
    return LaneModel(pulse, Dac(1.8, LSB * np.arange(256), tau, *up, *down))


def step(model, first, second, words):
    model.thresholds({"ec": first}, 16)
    levels = np.concatenate([model.thresholds({"ec": second}, 16)["ec"] for _ in range(words)])
    t = UI * np.arange(1, levels.size + 1)
    return t, (levels - model.dac.volts(second)) / (model.dac.volts(first) - model.dac.volts(second))


def test_a_step_down_in_code_settles_with_one_time_constant():
    t, error = step(lane(), 150, 20, 100)
    assert np.allclose(error, np.exp(-t / 80e-9), atol=1e-9)


def test_a_step_up_in_code_overshoots_with_its_tail():
    t, error = step(lane(), 20, 150, 100)
    expected = 1.25 * np.exp(-t / 80e-9) - 0.25 * np.exp(-t / 200e-9)
    assert np.allclose(error, expected, atol=1e-9)
    assert error.min() < -0.02


def test_twice_the_time_constant_is_seen():
    t, fast = step(lane(), 150, 20, 20)
    _, slow = step(lane(tau=160e-9), 150, 20, 20)
    index = np.searchsorted(t, 80e-9)
    assert fast[index] == pytest.approx(np.exp(-1), rel=0.01)
    assert slow[index] == pytest.approx(np.exp(-0.5), rel=0.01)


def test_a_settled_node_sits_exactly_on_its_level():
    model = lane()
    step(model, 20, 150, 1000)
    assert model.thresholds({"ec": 150}, 16)["ec"][0] == model.dac.volts(150)


def test_an_ideal_dac_follows_its_code_at_once():
    model = lane(tau=0.0, up=(0.0, 0.0), down=(0.0, 0.0))
    model.thresholds({"ec": 20}, 16)
    assert np.all(model.thresholds({"ec": 150}, 16)["ec"] == model.dac.volts(150))


def test_word_decisions_use_the_settling_thresholds():
    model = lane()
    level = model.dac.volts(83)
    y = np.full(16, level - 0.5 * LSB)
    model.word_decisions(y, {name: 83 for name in ("ep", "en", "op", "on", "el", "ec", "eh")}, 0)
    codes = {name: 83 for name in ("ep", "en", "op", "on", "el", "eh")}
    codes["ec"] = 84
    _, errors = model.word_decisions(y, codes, 0)
    # Code 84 lies half an LSB below y once settled, but the node starts a
    # whole LSB above it and has not reached y within one word.
    assert [centre for _, centre, _ in errors] == [0] * 8
    for _ in range(200):
        _, errors = model.word_decisions(y, codes, 0)
    assert [centre for _, centre, _ in errors] == [1] * 8


# ------------------------------------------------------------------------------
# Tail at the comparators
# ------------------------------------------------------------------------------

TABLE = {"lsb_v": [1e-3] * 8, "r": [0.5] * 7 + [0.25], "pole_codes": list(range(8))}
DATA_LOW = {name: 200 for name in ("ep", "en", "op", "on")}


def tail_lane(table=TABLE):
    pulse = Pulse.from_record(pulse_from_taps(TAPS, -1, UI, 1.6e-9))
    return LaneModel(pulse, Dac(1.8, LSB * np.arange(256)), tail=table)


def centres(model, tail_codes, sign=1.0, words=1):
    # every data decision is `sign` and the centre slicer sits 10 mV below y
    # (above it for zeros), so it reads A x_t < 10 mV
    codes = dict(DATA_LOW if sign > 0 else {name: 0 for name in DATA_LOW})
    codes.update({"el": 0, "ec": 83, "eh": 255})
    y = np.full(16, model.dac.volts(83) + sign * 10e-3)
    result = []
    for _ in range(words):
        data, errors = model.word_decisions(y, codes, int(sign > 0), tail_codes)
        assert data == [int(sign > 0)] * 16
        result += [centre for _, centre, _ in errors]
    return result


def test_tail_cancels_a_x_t_of_the_lanes_own_decisions():
    # x_t from two zeros before: -1, -1.5, 0.25, 1.125, 1.5625, ... towards 2,
    # so with A = 10 mV the centre slicer reads one at bits 0 and 2 only
    assert centres(tail_lane(), (10, 0)) == [1, 1, 0, 0, 0, 0, 0, 0]
    # with zeros x_t runs -1, -1.75, ... towards -2 and A x_t lifts y
    assert centres(tail_lane(), (10, 0), sign=-1.0) == [0, 1, 1, 1, 1, 1, 1, 1]


def test_tail_amplitude_and_pole_come_from_the_table():
    # A = 4 mV leaves every centre at one, 6 mV flips it once x_t passes 5/3
    assert centres(tail_lane(), (4, 0), words=2) == [1] * 16
    assert centres(tail_lane(), (6, 0), words=2) == [1] * 3 + [0] * 13
    # A = 7 mV flips it once x_t passes 10/7: at r = 0.5 from bit 4 on, at
    # pole code 7 (r = 0.25) never, because x_t stays below 4/3
    table = dict(TABLE, lsb_v=[1.4e-3] * 8)
    assert centres(tail_lane(table), (5, 0), words=2) == [1] * 2 + [0] * 14
    assert centres(tail_lane(table), (5, 7), words=2) == [1] * 16


def test_no_table_or_code_zero_leaves_the_decisions_alone():
    plain = LaneModel(tail_lane().pulse, Dac(1.8, LSB * np.arange(256)))
    assert centres(plain, (10, 0)) == [1] * 8
    assert centres(tail_lane(), (0, 3)) == [1] * 8


def test_tail_pole_code_outside_the_table_fails():
    with pytest.raises(ValueError):
        centres(tail_lane(), (10, 8))
