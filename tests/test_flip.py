# ------------------------------------------------------------------------------
# test_flip.py : slicer flip code against the model's strobe table
# ------------------------------------------------------------------------------

import json
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from coeffshift.flip import (flip_code, judge, model_crossing,  # noqa: E402
                             observed_decisions, placement, strobe_table)
from coeffshift.measure import MeasurementError  # noqa: E402

UI = 500e-12

# A lone one that ramps from 0 to 0.4 V over 100 ps after a 200 ps delay, holds
# for 400 ps and falls back the same way, so a run of ones is a 0.4 V step.
T_S = np.arange(0, 2e-9, 1e-12)
LONE = np.interp(T_S, [0, 200e-12, 300e-12, 700e-12, 800e-12, 2e-9], [0, 0, 0.4, 0.4, 0, 0])
PULSE = {"t_s": T_S.tolist(), "v_lone_one": (1.0 + LONE).tolist(), "v_zeros": 1.0}

# code k puts clk_even 1 ns + 10 ps * k after the DQS_T driver edge
TABLE = strobe_table({"codes": list(range(64)),
                      "clk_even_rise_s": [1e-9 + 10e-12 * k for k in range(64)]})

BITS = [0, 0, 0, 1, 1, 1]


def test_crossing_of_a_known_step():
    # symbol 3 starts at 1.5 ns, the ramp crosses 1.2 V half way up
    assert model_crossing(PULSE, BITS, 0.0, UI, 3, 1.2) == pytest.approx(1.75e-9, abs=0.2e-12)


def test_crossing_moves_with_the_threshold():
    assert model_crossing(PULSE, BITS, 0.0, UI, 3, 1.1) == pytest.approx(1.725e-9, abs=0.2e-12)


def test_crossing_never_reached_fails():
    with pytest.raises(MeasurementError, match="never rises"):
        model_crossing(PULSE, BITS, 0.0, UI, 3, 1.5)


def test_placement_puts_the_crossing_at_the_middle_code():
    start = placement(PULSE, TABLE, BITS, UI, 3, 10e-9, 32, 0.0, 1.2)
    crossing = model_crossing(PULSE, BITS, start, UI, 3, 1.2)
    assert crossing == pytest.approx(10e-9 + 1e-9 + 320e-12, abs=0.2e-12)


def test_flip_code_is_the_first_one():
    assert flip_code([30, 31, 32, 33, 34], [0, 0, 1, 1, 1]) == 32


@pytest.mark.parametrize("decisions, message", [
    ([0, 0, 0, 0, 0], "outside"),
    ([1, 1, 1, 1, 1], "outside"),
    ([0, 1, 0, 1, 1], "monotonic"),
])
def test_flip_code_not_bracketed_fails(decisions, message):
    with pytest.raises(MeasurementError, match=message):
        flip_code([30, 31, 32, 33, 34], decisions)


def test_flip_code_needs_upward_codes():
    with pytest.raises(MeasurementError, match="upward"):
        flip_code([34, 33, 32, 31, 30], [0, 0, 1, 1, 1])


def measurements(start, codes):
    """One measurement a 3 ns block of BITS, its strobe edge 3 ns apart."""
    bits, symbols, edges = [], [], []
    for index, _ in enumerate(codes):
        symbols.append(len(bits) + 3)
        bits += BITS
        edges.append(10e-9 + 3e-9 * index)
    return bits, symbols, edges


@pytest.mark.parametrize("shift, error", [(0, 0), (1, 1), (-2, -2)])
def test_judge_gives_the_code_difference_with_its_sign(shift, error):
    codes = list(range(27, 38))
    bits, symbols, edges = measurements(0.0, codes)
    start = placement(PULSE, TABLE, bits, UI, symbols[0], edges[0], 32, 0.0, 1.2)
    # the model flips where the instant passes the crossing, at code 33 here
    # since code 32 lands on it
    observed = [int(code >= 33 + shift) for code in codes]
    values = judge(PULSE, TABLE, bits, start, UI, symbols, edges, codes, 0.0, 1.2, observed)
    assert values["code_predicted"] == 33
    assert values["code_error"] == error
    assert values["instant_error_ps"] == pytest.approx(10.0 * error)


def test_judge_with_an_aperture_moves_the_prediction():
    codes = list(range(27, 38))
    bits, symbols, edges = measurements(0.0, codes)
    start = placement(PULSE, TABLE, bits, UI, symbols[0], edges[0], 32, 0.0, 1.2)
    observed = [int(code >= 31) for code in codes]
    values = judge(PULSE, TABLE, bits, start, UI, symbols, edges, codes, 15e-12, 1.2, observed)
    assert values["code_predicted"] == 31 and values["code_error"] == 0


def test_observed_decisions_and_clock_offset():
    t = np.arange(0, 8e-9, 1e-12)
    # clk_even 7 ps after each expected instant of 1.2 ns past edges 0, 3 ns
    clock = ((np.mod(t - 1.207e-9, 3e-9) < 0.5e-9) & (t >= 1.207e-9)).astype(float)
    decided = np.where(t > 4.5e-9, 1.0, 0.0)
    decisions, offsets = observed_decisions(t, clock, decided, decided, [0.0, 3e-9],
                                            [1.2e-9, 1.2e-9], 0.5)
    assert decisions == [0, 1]
    assert offsets == pytest.approx([7e-12, 7e-12], abs=1.5e-12)


def test_disagreeing_pair_fails():
    t = np.arange(0, 4e-9, 1e-12)
    clock = ((t > 1.2e-9) & (t < 1.7e-9)).astype(float)
    with pytest.raises(MeasurementError, match="disagrees"):
        observed_decisions(t, clock, np.ones_like(t), np.zeros_like(t), [0.0], [1.2e-9], 0.5)


def test_table_with_a_gap_fails():
    with pytest.raises(MeasurementError, match="rise by one"):
        strobe_table({"codes": [0, 1, 3], "clk_even_rise_s": [1e-9, 1.01e-9, 1.03e-9]})


def run(*args):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "model"))
    return subprocess.run([sys.executable, "-m", "coeffshift.flip", *map(str, args)],
                          capture_output=True, text=True, env=env, timeout=60)


def test_missing_pulse_file_fails(tmp_path):
    (tmp_path / "strobe.json").write_text(json.dumps(
        {"codes": list(range(64)), "clk_even_rise_s": [1e-9] * 64}))
    result = run("place", "--pulse", tmp_path / "none.json", "--strobe", tmp_path / "strobe.json",
                 "--bits", "000111", "--ui", UI, "--threshold", 1.2, "--symbols", 3,
                 "--edges", 10e-9, "--codes", 32)
    assert result.returncode != 0 and "none.json" in result.stderr


def test_garbled_strobe_file_fails(tmp_path):
    (tmp_path / "pulse.json").write_text(json.dumps(PULSE))
    (tmp_path / "strobe.json").write_text("{codes: ")
    result = run("place", "--pulse", tmp_path / "pulse.json", "--strobe", tmp_path / "strobe.json",
                 "--bits", "000111", "--ui", UI, "--threshold", 1.2, "--symbols", 3,
                 "--edges", 10e-9, "--codes", 32)
    assert result.returncode != 0 and "not valid JSON" in result.stderr
