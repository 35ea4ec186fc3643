# ------------------------------------------------------------------------------
# test_capture.py : first capture setup and hold, back-end bit check
# ------------------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from coeffshift.capture import (ERROR_SLICERS, FILL_WORDS, capture_margins,  # noqa: E402
                                check_words, crossings, received_words, resolution_delays,
                                trip_point, worst)
from coeffshift.measure import MeasurementError  # noqa: E402
from coeffshift.prbs import prbs7  # noqa: E402

STEP = 1e-12
PERIOD = 1e-9


def square(t, first_rise, period, high=1.0, edge=20e-12):
    """Clock with rising edges centred on first_rise + k * period, 50 % duty."""
    phase = np.mod(t - first_rise + edge / 2, period)
    ramp_up = np.clip(phase / edge, 0, 1)
    ramp_down = np.clip((phase - period / 2) / edge, 0, 1)
    return high * (ramp_up - ramp_down)


def toggles(t, times, high=1.0, edge=20e-12):
    """Data that changes level at each of `times`, ramps centred on them."""
    v = np.zeros_like(t)
    level = 0.0
    for time in times:
        target = high - level
        v += (target - level) * np.clip((t - time + edge / 2) / edge, 0, 1)
        level = target
    return v


# ------------------------------------------------------------------------------
# Setup and hold on known edges
# ------------------------------------------------------------------------------

def test_setup_and_hold_of_known_edges():
    t = np.arange(0, 6e-9, STEP)
    clock = square(t, 0.5e-9, PERIOD)
    # data settles 120 ps before each rising edge and leaves 300 ps after it
    changes = []
    for edge in 0.5e-9 + PERIOD * np.arange(1, 5):
        changes += [edge - 120e-12, edge + 300e-12]
    _, setup, hold = capture_margins(t, toggles(t, changes), clock, 0.5, 1e-9, 5e-9)
    assert np.min(setup) == pytest.approx(120e-12, abs=1e-12)
    assert np.min(hold) == pytest.approx(300e-12, abs=1e-12)


def test_falling_edges_are_not_captures():
    t = np.arange(0, 6e-9, STEP)
    clock = square(t, 0.5e-9, PERIOD)
    # 60 ps before each falling edge, 440 ps after the rising one
    changes = [0.5e-9 + PERIOD * k + 440e-12 for k in range(1, 5)]
    _, setup, hold = capture_margins(t, toggles(t, changes), clock, 0.5, 1e-9, 5e-9)
    assert np.min(hold) == pytest.approx(440e-12, abs=1e-12)
    assert np.min(setup) == pytest.approx(PERIOD - 440e-12, abs=1e-12)


def test_late_data_reads_as_short_setup_not_long_hold():
    t = np.arange(0, 4e-9, STEP)
    clock = square(t, 0.5e-9, PERIOD)
    changes = [1.5e-9 - 30e-12, 2.5e-9 - 30e-12, 2.5e-9 + 45e-12]
    _, setup, hold = capture_margins(t, toggles(t, changes), clock, 0.5, 1e-9, 3e-9)
    assert np.min(setup) == pytest.approx(30e-12, abs=1e-12)
    assert np.min(hold) == pytest.approx(45e-12, abs=1e-12)


def test_crossings_in_both_directions():
    t = np.arange(0, 1e-9, STEP)
    times = crossings(t, toggles(t, [200e-12, 700e-12]), 0.5)
    assert times == pytest.approx([200e-12, 700e-12], abs=0.5e-12)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_picks_the_least_in_either_order(order):
    margins = {"a": [80e-12, 120e-12], "b": [60e-12, np.inf]}
    ordered = {name: margins[name] for name in order}
    assert worst(ordered) == ("b", pytest.approx(60e-12))


def test_data_that_never_changes_fails():
    t = np.arange(0, 4e-9, STEP)
    with pytest.raises(MeasurementError, match="never changes"):
        capture_margins(t, np.zeros_like(t), square(t, 0.5e-9, PERIOD), 0.5, 1e-9, 3e-9)


def test_clock_without_edges_fails():
    t = np.arange(0, 4e-9, STEP)
    with pytest.raises(MeasurementError, match="no rising clock edge"):
        capture_margins(t, toggles(t, [2e-9]), np.zeros_like(t), 0.5, 1e-9, 3e-9)


def test_no_finite_margin_fails():
    with pytest.raises(MeasurementError):
        worst({"a": [np.inf]})


# ------------------------------------------------------------------------------
# Trip points and resolution delay
# ------------------------------------------------------------------------------

def test_trip_point_is_half_way_across_the_flip():
    levels = np.arange(-1e-3, 6.01e-3, 0.5e-3)
    decisions = (levels > 2.2e-3).astype(int)
    assert trip_point(levels, decisions) == pytest.approx(2.25e-3)


def test_trip_point_does_not_depend_on_sweep_order():
    levels = np.arange(-1e-3, 6.01e-3, 0.5e-3)
    decisions = (levels > 2.2e-3).astype(int)
    assert trip_point(levels[::-1], decisions[::-1]) == pytest.approx(2.25e-3)


@pytest.mark.parametrize("decisions, message", [
    ([0, 0, 0, 0], "outside"),
    ([1, 1, 1, 1], "outside"),
    ([0, 1, 0, 1], "monotonic"),
])
def test_trip_point_not_bracketed_fails(decisions, message):
    with pytest.raises(MeasurementError, match=message):
        trip_point([0, 1e-3, 2e-3, 3e-3], decisions)


def slicer_run(ctoq_small, ctoq_large, trips=(2e-3, 3e-3), wrong_at=None):
    """Pair outputs for the resolution deck: +h1 slicer selected for 14
    cycles, then -h1, each at 1 mV then 10 mV alternating about its trip."""
    t = np.arange(0, 29e-9, STEP)
    clock = square(t, 0.5e-9, PERIOD)
    step = np.zeros_like(t)
    select = np.zeros_like(t)
    outputs = [np.zeros_like(t), np.zeros_like(t)]
    cycle = 0
    for index, trip in enumerate(trips):
        for size, ctoq in ((1e-3, ctoq_small), (10e-3, ctoq_large)):
            for i in range(7):
                edge = 0.5e-9 + cycle * PERIOD
                sign = 1 if i % 2 else -1
                window = (t >= edge - 400e-12) & (t < edge + 600e-12)
                step[window] = trip + sign * size
                select[window] = 1.0 if index == 0 else 0.0
                bit = 1.0 if sign > 0 else 0.0
                if wrong_at == cycle:
                    bit = 1.0 - bit
                outputs[index][t >= edge + ctoq] = bit
                cycle += 1
    return t, clock, outputs[0], outputs[1], step, select


def test_resolution_delay_of_known_clock_to_output():
    t, clock, positive, negative, step, select = slicer_run(210e-12, 150e-12)
    small, large, delay = resolution_delays(t, clock, positive, negative, step, select, 0.5,
                                            (2e-3, 3e-3), 1e-3, 10e-3)
    assert small == pytest.approx(210e-12, abs=2e-12)
    assert large == pytest.approx(150e-12, abs=2e-12)
    assert delay == pytest.approx(60e-12, abs=2e-12)


def test_resolution_delay_scales_with_the_difference():
    t, clock, positive, negative, step, select = slicer_run(270e-12, 150e-12)
    *_, delay = resolution_delays(t, clock, positive, negative, step, select, 0.5,
                                  (2e-3, 3e-3), 1e-3, 10e-3)
    assert delay == pytest.approx(120e-12, abs=2e-12)


def test_wrong_decision_at_small_overdrive_fails():
    t, clock, positive, negative, step, select = slicer_run(210e-12, 150e-12, wrong_at=3)
    with pytest.raises(MeasurementError, match="decided"):
        resolution_delays(t, clock, positive, negative, step, select, 0.5,
                          (2e-3, 3e-3), 1e-3, 10e-3)


def test_trips_swapped_between_slicers_fail():
    t, clock, positive, negative, step, select = slicer_run(210e-12, 150e-12)
    with pytest.raises(MeasurementError):
        resolution_delays(t, clock, positive, negative, step, select, 0.5,
                          (3e-3, 2e-3), 1e-3, 10e-3)


# ------------------------------------------------------------------------------
# Words against the bits fed
# ------------------------------------------------------------------------------

SENT = prbs7(120)
EXPECTED = {slicer: (SENT[0::2] + offset) % 2 for offset, slicer in enumerate(ERROR_SLICERS)}


def deliver(lag, words=12, shift_errors=0):
    """Words as a perfect back end would deliver them from sent bit `lag` on,
    the error triplets `shift_errors` even bits late."""
    data = np.array([SENT[lag + 8 * w:lag + 8 * w + 8] for w in range(words)])
    triplets = np.zeros((words, 12), dtype=np.uint8)
    for w in range(words):
        for position in range(4):
            index = (lag + 8 * w + 2 * position) // 2 - shift_errors
            for offset, slicer in enumerate(ERROR_SLICERS):
                triplets[w, 3 * position + offset] = EXPECTED[slicer][index]
    return data, triplets


def test_clean_words_give_no_errors():
    data, triplets = deliver(lag=10)
    errors, compared, lag, swapped = check_words(data, triplets, SENT, EXPECTED)
    assert (errors, lag, swapped) == (0, 10, False)
    assert compared == 96 + 48 * 3


def test_one_flipped_data_bit_and_one_error_bit_count_two():
    data, triplets = deliver(lag=10)
    data[3, 5] ^= 1
    triplets[7, 4] ^= 1
    assert check_words(data, triplets, SENT, EXPECTED)[0] == 2


def test_error_bits_one_even_bit_late_are_errors():
    data, triplets = deliver(lag=10, shift_errors=1)
    errors = check_words(data, triplets, SENT, EXPECTED)[0]
    assert errors > 20


def test_swapped_error_slicers_are_errors():
    data, triplets = deliver(lag=10)
    triplets[:, [0, 1]] = triplets[:, [1, 0]]
    assert check_words(data, triplets, SENT, EXPECTED)[0] > 10


def test_missing_expected_slicer_fails():
    data, triplets = deliver(lag=10)
    with pytest.raises(MeasurementError, match="centre"):
        check_words(data, triplets, SENT, {"low": EXPECTED["low"], "high": EXPECTED["high"]})


def word_outputs(t, edges, words):
    """Output levels that hold each word from just after its rx_clk edge on."""
    outputs = np.zeros((words.shape[1], t.size))
    for edge, word in zip(edges, words):
        outputs[:, t >= edge + 100e-12] = np.asarray(word)[:, None]
    return outputs


def test_received_words_skip_the_fill_after_reset():
    t = np.arange(0, 30e-9, 10e-12)
    period = 4e-9
    rx_clk = square(t, 2e-9, period)
    edges = 2e-9 + period * np.arange(7)
    data = np.array([[(w + b) % 2 for b in range(8)] for w in range(7)])
    errors = np.array([[(w * b) % 2 for b in range(12)] for w in range(7)])
    words, triplets = received_words(t, rx_clk, word_outputs(t, edges, data),
                                     word_outputs(t, edges, errors), 0.5, reset=5e-9)
    # the edge at 2 ns precedes the reset and the one at 6 ns is the fill
    assert FILL_WORDS == 1
    np.testing.assert_array_equal(words, data[1:6])
    np.testing.assert_array_equal(triplets, errors[1:6])


def test_received_words_need_two_words_after_the_fill():
    t = np.arange(0, 30e-9, 10e-12)
    rx_clk = square(t, 2e-9, 4e-9)
    outputs = np.zeros((8, t.size))
    with pytest.raises(MeasurementError, match="fewer than two"):
        received_words(t, rx_clk, outputs, np.zeros((12, t.size)), 0.5, reset=21e-9)


def test_narrow_error_words_fail():
    data, triplets = deliver(lag=10)
    with pytest.raises(MeasurementError, match="12 bits"):
        check_words(data, triplets[:, :11], SENT, EXPECTED)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run(*args):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "model"))
    return subprocess.run([sys.executable, "-m", "coeffshift.capture", *map(str, args)],
                          capture_output=True, text=True, env=env, timeout=60)


def test_missing_data_file_fails(tmp_path):
    (tmp_path / "expected.txt").write_text("01\n0\n1\n0\n")
    result = run("backend", "--data", tmp_path / "none.dat", "--expected",
                 tmp_path / "expected.txt", "--vdd", 1.8, "--reset", 3e-9, "--streams", "even", "--resolution", 0)
    assert result.returncode != 0 and "none.dat" in result.stderr


def test_garbled_data_file_fails(tmp_path):
    (tmp_path / "backend.dat").write_text("0 1 0 1\n1e-9 x 1e-9 2\n")
    (tmp_path / "expected.txt").write_text("01\n0\n1\n0\n")
    result = run("backend", "--data", tmp_path / "backend.dat", "--expected",
                 tmp_path / "expected.txt", "--vdd", 1.8, "--reset", 3e-9, "--streams", "even", "--resolution", 0)
    assert result.returncode != 0 and "not a row of numbers" in result.stderr
