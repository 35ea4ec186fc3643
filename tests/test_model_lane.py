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
