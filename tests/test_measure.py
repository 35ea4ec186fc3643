# ------------------------------------------------------------------------------
# test_measure.py : extractors on signals with known answers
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

from coeffshift.measure import (MeasurementError, comparator_margin,  # noqa: E402
                                compare_bits, cross_move, energy_per_bit,
                                inner_vertical_margin, kick, power_up,
                                read_bits, read_wrdata, rising_edges, sample_at, settling,
                                swap_pairs)
from coeffshift.prbs import prbs7  # noqa: E402

SENT = prbs7(232)


def run(*args):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "model"))
    return subprocess.run([sys.executable, "-m", "coeffshift.measure", *map(str, args)],
                          capture_output=True, text=True, env=env, timeout=60)


# ------------------------------------------------------------------------------
# wrdata reader
# ------------------------------------------------------------------------------

def write_wrdata(path, t, *vectors, header=None):
    lines = [header] if header else []
    for index, time in enumerate(t):
        lines.append(" ".join(f"{time:.6e} {vector[index]:.6e}" for vector in vectors))
    path.write_text("\n".join(lines) + "\n")


def test_wrdata_pairs_are_read_in_order(tmp_path):
    t = np.linspace(0, 1e-9, 11)
    write_wrdata(tmp_path / "a.dat", t, 2 * t, -t)
    time, (first, second) = read_wrdata(tmp_path / "a.dat", vectors=2)
    assert np.allclose(time, t) and np.allclose(first, 2 * t) and np.allclose(second, -t)


def test_wrdata_header_line_is_skipped(tmp_path):
    t = np.linspace(0, 1e-9, 5)
    write_wrdata(tmp_path / "a.dat", t, t + 1, header="time v(a)")
    _, (value,) = read_wrdata(tmp_path / "a.dat")
    assert value[0] == pytest.approx(1.0)


@pytest.mark.parametrize("text, message", [
    ("", "fewer than two rows"),
    ("0 1\n1e-9 x\n", "not a row of numbers"),
    ("0 1\n1e-9 2\n2e-9\n", "columns"),
    ("0 1 0\n1e-9 2 1e-9\n", "odd column count"),
    ("0 1 0 2\n1e-9 2 2e-9 3\n", "time columns differ"),
    ("1e-9 1\n0 2\n", "not increasing"),
    ("0 1\n1e-9 nan\n", "not finite"),
])
def test_garbled_wrdata_fails(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(path)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(MeasurementError, match="No such file"):
        read_wrdata(tmp_path / "absent.dat")


def test_wrong_vector_count_fails(tmp_path):
    t = np.linspace(0, 1e-9, 5)
    write_wrdata(tmp_path / "a.dat", t, t)
    with pytest.raises(MeasurementError, match="1 vectors, 2 expected"):
        read_wrdata(tmp_path / "a.dat", vectors=2)


# ------------------------------------------------------------------------------
# Edges and sampling
# ------------------------------------------------------------------------------

def test_rising_edges_of_a_clock():
    t = np.linspace(0, 4e-9, 4001)
    clock = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * (t - 0.25e-9))
    edges = rising_edges(t, clock, 0.9)
    assert edges == pytest.approx([0.25e-9, 1.25e-9, 2.25e-9, 3.25e-9], abs=1e-13)
    falling = rising_edges(t, -clock, -0.9)
    assert falling == pytest.approx([0.75e-9, 1.75e-9, 2.75e-9, 3.75e-9], abs=1e-13)


def test_sample_at_interpolates_and_refuses_outside():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 10.0, 30.0])
    assert sample_at(t, v, [0.5, 1.5]) == pytest.approx([5.0, 20.0])
    with pytest.raises(MeasurementError):
        sample_at(t, v, [2.5])


# ------------------------------------------------------------------------------
# Bit comparison
# ------------------------------------------------------------------------------

def test_clean_stream_mid_sequence():
    result = compare_bits(SENT[37:197], SENT)
    assert (result.errors, result.compared, result.lag, result.swapped) == (0, 160, 37, False)


def test_errors_are_counted_at_the_right_lag():
    received = SENT[50:210].copy()
    received[[3, 80, 151]] ^= 1
    result = compare_bits(received, SENT)
    assert (result.errors, result.compared, result.lag) == (3, 160, 50)


def test_even_odd_order_swapped_is_found():
    received = swap_pairs(SENT[20:180])
    result = compare_bits(received, SENT)
    assert result.swapped and result.lag == 20 and result.errors == 0


def test_received_bits_beyond_the_sent_ones_are_not_compared():
    result = compare_bits(SENT[60:232], SENT[:200])
    assert result.compared == 140 and result.lag == 60


def test_too_few_bits_fail():
    with pytest.raises(MeasurementError, match="at least 127"):
        compare_bits(SENT[10:100], SENT)


def test_no_alignment_fails():
    noise = np.random.default_rng(7).integers(0, 2, 160)
    with pytest.raises(MeasurementError, match="no alignment"):
        compare_bits(noise, SENT)


def test_half_wrong_stream_fails_rather_than_counts():
    received = SENT[30:190].copy()
    received[::3] ^= 1
    with pytest.raises(MeasurementError, match="no alignment"):
        compare_bits(received, SENT)


def test_ambiguous_alignment_fails():
    with pytest.raises(MeasurementError, match="ambiguous"):
        compare_bits(np.ones(160, dtype=np.uint8), np.ones(232, dtype=np.uint8))


def test_a_period_apart_is_the_same_alignment():
    long = prbs7(600)
    result = compare_bits(long[5:300], long)
    assert result.errors == 0 and result.lag % 127 == 5


def test_bits_other_than_zero_and_one_fail():
    with pytest.raises(MeasurementError):
        compare_bits([0, 1, 2] * 60, SENT)


def test_bit_files(tmp_path):
    (tmp_path / "sent.txt").write_text("".join(map(str, SENT)) + "\n")
    (tmp_path / "rx.txt").write_text(" ".join(map(str, SENT[40:200])))
    assert np.array_equal(read_bits(tmp_path / "sent.txt"), SENT)
    process = run("bits", "--sent", tmp_path / "sent.txt", "--received", tmp_path / "rx.txt")
    assert process.returncode == 0
    assert process.stdout.splitlines()[:3] == ["bit_errors = 0", "bits_compared = 160",
                                               "bit_lag = 40"]
    (tmp_path / "bad.txt").write_text("0101x")
    assert run("bits", "--sent", tmp_path / "sent.txt",
               "--received", tmp_path / "bad.txt").returncode == 1


# ------------------------------------------------------------------------------
# Inner vertical margin
# ------------------------------------------------------------------------------

AFTER_ONE = 1.590
AFTER_ZERO = 1.510


def test_margin_uses_the_threshold_the_previous_bit_selects():
    # One after a one: 1.600 - 1.590; zero after a zero: 1.510 - 1.470
    margin = inner_vertical_margin([1.600, 1.470], [1, 0], [1, 0], AFTER_ONE, AFTER_ZERO)
    assert margin == pytest.approx(0.010)
    # Thresholds swapped by mistake give another answer
    swapped = inner_vertical_margin([1.600, 1.470], [1, 0], [1, 0], AFTER_ZERO, AFTER_ONE)
    assert swapped == pytest.approx(0.090)


def test_margin_picks_the_worst_in_either_order():
    samples = [1.620, 1.530]
    bits = [1, 1]
    previous = [1, 0]
    assert inner_vertical_margin(samples, bits, previous, AFTER_ONE, AFTER_ZERO) == \
        pytest.approx(0.020)
    assert inner_vertical_margin(samples[::-1], bits, previous[::-1], AFTER_ONE, AFTER_ZERO) == \
        pytest.approx(0.020)


def test_margin_is_negative_where_a_decision_is_wrong():
    margin = inner_vertical_margin([1.60, 1.50, 1.55], [1, 0, 0], [1, 1, 0],
                                   AFTER_ONE, AFTER_ZERO)
    assert margin == pytest.approx(-0.040)


def test_margin_takes_a_threshold_per_sample():
    margin = inner_vertical_margin([1.60, 1.60], [1, 1], [1, 1], [1.59, 1.57], AFTER_ZERO)
    assert margin == pytest.approx(0.010)


def test_margin_inputs_must_agree():
    with pytest.raises(MeasurementError):
        inner_vertical_margin([1.6, 1.5], [1], [1], AFTER_ONE, AFTER_ZERO)
    with pytest.raises(MeasurementError):
        inner_vertical_margin([], [], [], AFTER_ONE, AFTER_ZERO)
    with pytest.raises(MeasurementError):
        inner_vertical_margin([np.nan], [1], [1], AFTER_ONE, AFTER_ZERO)


def test_comparator_margin_judges_each_bit_on_the_slicer_its_previous_bit_selects():
    bits = [1, 0, 1, 0]
    previous = [1, 1, 0, 0]
    after_one = [0.060, -0.045, 0.500, 0.500]
    after_zero = [0.500, 0.500, 0.080, -0.070]
    margin = comparator_margin(after_one, after_zero, bits, previous)
    assert margin == pytest.approx(0.045)


@pytest.mark.parametrize("order", [1, -1])
def test_comparator_margin_picks_the_worst_in_either_order(order):
    bits = [1, 1][::order]
    previous = [1, 0][::order]
    after_one = [0.030, 0.900][::order]
    after_zero = [-0.900, 0.020][::order]
    assert comparator_margin(after_one, after_zero, bits, previous) == pytest.approx(0.020)


def test_comparator_margin_is_negative_on_the_wrong_side():
    assert comparator_margin([-0.010], [0.3], [1], [1]) == pytest.approx(-0.010)


def test_comparator_margin_inputs_must_agree():
    with pytest.raises(MeasurementError):
        comparator_margin([0.1, 0.1], [0.1], [1, 1], [1, 1])


def test_kick_is_the_threshold_side_less_the_dac_node():
    dac = np.full(5, 1.55)
    moved = dac + np.array([-0.010, -0.012, -0.011, 0.004, -0.030])
    typical, worst = kick(moved, dac)
    assert typical == pytest.approx(-0.011)
    assert worst == pytest.approx(-0.030)


@pytest.mark.parametrize("order", [1, -1])
def test_kick_worst_keeps_its_sign_in_either_order(order):
    moved = np.array([0.020, -0.015, 0.001])[::order]
    assert kick(moved + 1.5, np.full(3, 1.5))[1] == pytest.approx(0.020)


@pytest.mark.parametrize("moved", [[], [np.nan]])
def test_kick_without_samples_fails(moved):
    with pytest.raises(MeasurementError):
        kick(moved, np.zeros(len(moved)))


def test_margin_command(tmp_path):
    record = {"samples_v": [1.6, 1.47], "bits": [1, 0], "previous_bits": [1, 0],
              "thr_after_one_v": AFTER_ONE, "thr_after_zero_v": AFTER_ZERO}
    (tmp_path / "s.json").write_text(json.dumps(record))
    process = run("vmargin", "--samples", tmp_path / "s.json")
    assert process.stdout.strip() == "vmargin_mv = 10.000"
    (tmp_path / "bad.json").write_text('{"samples_v": [1.6]')
    assert run("vmargin", "--samples", tmp_path / "bad.json").returncode == 1


# ------------------------------------------------------------------------------
# Energy per bit
# ------------------------------------------------------------------------------

def supply(volts, amps, t=None):
    t = np.linspace(0, 100e-9, 1001) if t is None else t
    return t, np.full(t.size, volts), np.broadcast_to(amps, t.shape).astype(float)


def test_energy_counts_vdd_and_vddq_only():
    supplies = {"vdd": supply(1.8, 3e-3), "vddq": supply(1.8, 2e-3), "vtt": supply(1.8, 20e-3)}
    joules = energy_per_bit(supplies, 10e-9, 90e-9, 2e9)
    assert joules == pytest.approx(1.8 * 5e-3 / 2e9)


def test_energy_averages_over_the_window_only():
    t = np.linspace(0, 100e-9, 1001)
    current = np.where(t < 50e-9, 1e-3, 5e-3)
    supplies = {"vdd": supply(1.8, current, t), "vddq": supply(1.8, 0.0, t)}
    assert energy_per_bit(supplies, 25e-9, 75e-9, 2e9) == pytest.approx(1.8 * 3e-3 / 2e9, rel=1e-3)
    assert energy_per_bit(supplies, 60e-9, 100e-9, 2e9) == pytest.approx(1.8 * 5e-3 / 2e9)


def test_energy_refuses_a_swapped_current_sign():
    supplies = {"vdd": supply(1.8, -3e-3), "vddq": supply(1.8, 2e-3)}
    with pytest.raises(MeasurementError, match="sign"):
        energy_per_bit(supplies, 10e-9, 90e-9, 2e9)


def test_energy_needs_both_supplies_and_a_window_inside():
    with pytest.raises(MeasurementError, match="vddq"):
        energy_per_bit({"vdd": supply(1.8, 1e-3)}, 10e-9, 90e-9, 2e9)
    supplies = {"vdd": supply(1.8, 1e-3), "vddq": supply(1.8, 1e-3)}
    with pytest.raises(MeasurementError, match="outside"):
        energy_per_bit(supplies, 10e-9, 120e-9, 2e9)


def test_energy_command(tmp_path):
    t = np.linspace(0, 100e-9, 101)
    write_wrdata(tmp_path / "vdd.dat", t, np.full(t.size, 1.8), np.full(t.size, 4e-3))
    write_wrdata(tmp_path / "vddq.dat", t, np.full(t.size, 1.8), np.full(t.size, 1e-3))
    process = run("energy", "--vdd", tmp_path / "vdd.dat", "--vddq", tmp_path / "vddq.dat",
                  "--start", 20e-9, "--stop", 80e-9)
    assert process.stdout.strip() == "energy_pj_per_bit = 4.5000"
    assert run("energy", "--vdd", tmp_path / "absent.dat", "--vddq", tmp_path / "vddq.dat",
               "--start", 20e-9, "--stop", 80e-9).returncode == 1


# ------------------------------------------------------------------------------
# DAC settling
# ------------------------------------------------------------------------------

STEP_LSB = 3e-3
STEP_AT = 20e-9


def step_wave(initial, final, tau, tail_fraction=0.0, tail_tau=1.0, stop=1.5e-6):
    t = np.arange(0.0, stop, 1e-9)
    after = np.clip(t - STEP_AT, 0.0, None)
    shape = (1 + tail_fraction) * np.exp(-after / tau) - tail_fraction * np.exp(-after / tail_tau)
    return t, final + (initial - final) * shape


@pytest.mark.parametrize("initial, final", [(0.06, 0.45), (0.45, 0.06)])
def test_settling_of_a_known_exponential_both_ways(initial, final):
    t, v = step_wave(initial, final, 80e-9)
    result = settling(t, v, STEP_AT, t[-1], initial, final, STEP_LSB)
    assert result.tau == pytest.approx(80e-9, rel=0.01)
    assert result.tail_fraction == 0.0
    assert result.half_lsb == pytest.approx(80e-9 * np.log(0.39 / 1.5e-3), rel=0.01)


def test_settling_tells_a_time_constant_twice_as_long():
    t, v = step_wave(0.06, 0.45, 160e-9, stop=3e-6)
    result = settling(t, v, STEP_AT, t[-1], 0.06, 0.45, STEP_LSB)
    assert result.tau == pytest.approx(160e-9, rel=0.01)
    assert result.half_lsb == pytest.approx(160e-9 * np.log(0.39 / 1.5e-3), rel=0.01)


def test_settling_fits_an_overshoot_tail():
    t, v = step_wave(0.06, 0.45, 80e-9, tail_fraction=0.15, tail_tau=220e-9, stop=3e-6)
    result = settling(t, v, STEP_AT, t[-1], 0.06, 0.45, STEP_LSB)
    assert result.tau == pytest.approx(80e-9, rel=0.03)
    assert result.tail_tau == pytest.approx(220e-9, rel=0.03)
    assert result.tail_fraction == pytest.approx(0.15, rel=0.05)
    plain = settling(*step_wave(0.06, 0.45, 80e-9), STEP_AT, 1.5e-6 - 1e-9, 0.06, 0.45, STEP_LSB)
    assert result.half_lsb > 1.5 * plain.half_lsb


def test_settling_refuses_a_swapped_step():
    t, v = step_wave(0.06, 0.45, 80e-9)
    with pytest.raises(MeasurementError):
        settling(t, v, STEP_AT, t[-1], 0.45, 0.06, STEP_LSB)


@pytest.mark.parametrize("change, message", [
    (lambda t, v: (t, v[:-1]), "one length"),
    (lambda t, v: (t, np.where(t > 1e-6, np.nan, v)), "finite"),
    (lambda t, v: (t[t < 400e-9], v[t < 400e-9]), "cover"),
    (lambda t, v: (t, np.full(t.size, 0.45)), "too few"),
])
def test_settling_refuses_a_garbled_or_short_wave(change, message):
    t, v = step_wave(0.06, 0.45, 80e-9)
    t, v = change(t, v)
    with pytest.raises(MeasurementError, match=message):
        settling(t, v, STEP_AT, 1.4e-6, 0.06, 0.45, STEP_LSB)


def test_settling_refuses_a_wave_that_has_not_settled():
    t, v = step_wave(0.06, 0.45, 400e-9)
    with pytest.raises(MeasurementError, match="end of the step"):
        settling(t, v, STEP_AT, t[-1], 0.06, 0.45, STEP_LSB)


def test_settle_command(tmp_path):
    t, up = step_wave(0.06, 0.45, 80e-9, stop=1.2e-6)
    _, down = step_wave(0.45, 0.06, 120e-9, stop=1.2e-6)
    v = np.concatenate((up, down))
    t = np.concatenate((t, t + 1.2e-6))
    write_wrdata(tmp_path / "step.dat", t, v)
    process = run("settle", "--data", tmp_path / "step.dat", "--up", STEP_AT,
                  "--down", 1.2e-6 + STEP_AT, "--low", 0.06, "--high", 0.45, "--lsb", STEP_LSB)
    assert process.returncode == 0, process.stderr
    values = dict(line.split(" = ") for line in process.stdout.splitlines())
    assert float(values["settle_up_tau_s"]) == pytest.approx(80e-9, rel=0.01)
    assert float(values["settle_down_tau_s"]) == pytest.approx(120e-9, rel=0.01)
    assert float(values["settle_tau_s"]) == pytest.approx(120e-9, rel=0.01)
    assert run("settle", "--data", tmp_path / "absent.dat", "--up", STEP_AT, "--down", 1.22e-6,
               "--low", 0.06, "--high", 0.45, "--lsb", STEP_LSB).returncode == 1


# ------------------------------------------------------------------------------
# Coupling into idle DACs
# ------------------------------------------------------------------------------

CROSS_LSB = 3e-3
CROSS_LEVEL = 0.25
CROSS_STEPS = (20e-9, 1.52e-6)
CROSS_STOP = 3.02e-6


def idle_wave(moves, tau=200e-9, shifts=(0.0, 0.0)):
    """Idle level kicked by moves[k] LSB at step k, recovering with tau."""
    t = np.arange(0.0, CROSS_STOP + 0.5e-9, 1e-9)
    v = np.full(t.size, CROSS_LEVEL)
    for step, move, shift in zip(CROSS_STEPS, moves, shifts):
        after = t >= step
        v[after] += CROSS_LSB * (shift + move * np.exp(-(t[after] - step) / tau))
    return t, v


@pytest.mark.parametrize("move", [5.0, -5.0])
def test_cross_move_of_a_known_kick(move):
    t, v = idle_wave((move, 0.0))
    worst, peak = cross_move(t, v, CROSS_STEPS, CROSS_STOP, 100e-9, CROSS_LSB)
    assert worst == pytest.approx(move * np.exp(-0.5), rel=0.01)
    assert peak == pytest.approx(move, rel=0.01)


def test_cross_move_tells_a_kick_twice_as_large():
    t, v = idle_wave((10.0, 0.0))
    worst, _ = cross_move(t, v, CROSS_STEPS, CROSS_STOP, 100e-9, CROSS_LSB)
    assert worst == pytest.approx(10.0 * np.exp(-0.5), rel=0.01)


@pytest.mark.parametrize("moves", [(3.0, -5.0), (-5.0, 3.0)])
def test_cross_move_picks_the_worst_step_in_either_order(moves):
    t, v = idle_wave(moves)
    worst, _ = cross_move(t, v, CROSS_STEPS, CROSS_STOP, 100e-9, CROSS_LSB)
    assert worst == pytest.approx(-5.0 * np.exp(-0.5), rel=0.01)


def test_cross_move_is_taken_against_the_settled_level():
    t, v = idle_wave((0.0, 0.0), shifts=(2.0, 0.0))
    worst, _ = cross_move(t, v, CROSS_STEPS, CROSS_STOP, 100e-9, CROSS_LSB)
    assert abs(worst) < 0.01


@pytest.mark.parametrize("change, message", [
    (lambda t, v: (t, v[:-1]), "one length"),
    (lambda t, v: (t, np.where(t > 1e-6, np.inf, v)), "finite"),
    (lambda t, v: (t[t < 2e-6], v[t < 2e-6]), "cover"),
    (lambda t, v: (t, v + CROSS_LSB * (t > 2.95e-6)), "end of the window"),
])
def test_cross_move_refuses_a_garbled_or_unsettled_wave(change, message):
    t, v = change(*idle_wave((5.0, -5.0)))
    with pytest.raises(MeasurementError, match=message):
        cross_move(t, v, CROSS_STEPS, CROSS_STOP, 100e-9, CROSS_LSB)


def test_cross_move_refuses_a_delay_beyond_the_window():
    t, v = idle_wave((5.0, -5.0))
    with pytest.raises(MeasurementError, match="shorter than the delay"):
        cross_move(t, v, CROSS_STEPS, CROSS_STOP, 2e-6, CROSS_LSB)


def test_cross_command(tmp_path):
    t, idle = idle_wave((5.0, -5.0))
    _, vcal = idle_wave((-3.0, 3.0))
    write_wrdata(tmp_path / "cross.dat", t, idle, vcal)
    arguments = ["--names", "idle,vcal", "--steps", "20e-9,1.52e-6", "--stop", CROSS_STOP,
                 "--delay", 100e-9, "--lsb", CROSS_LSB]
    process = run("cross", "--data", tmp_path / "cross.dat", *arguments)
    assert process.returncode == 0, process.stderr
    values = dict(line.split(" = ") for line in process.stdout.splitlines())
    assert float(values["cross_idle_lsb"]) == pytest.approx(5.0 * np.exp(-0.5), rel=0.01)
    assert float(values["cross_vcal_lsb"]) == pytest.approx(3.0 * np.exp(-0.5), rel=0.01)
    assert float(values["cross_idle_peak_lsb"]) == pytest.approx(5.0, rel=0.01)
    assert float(values["cross_lsb"]) == pytest.approx(5.0 * np.exp(-0.5), rel=0.01)

    assert run("cross", "--data", tmp_path / "absent.dat", *arguments).returncode == 1
    write_wrdata(tmp_path / "short.dat", t[t < 2e-6], idle[t < 2e-6], vcal[t < 2e-6])
    assert run("cross", "--data", tmp_path / "short.dat", *arguments).returncode == 1
    (tmp_path / "garbled.dat").write_text("0 0.25 0 0.25\n1e-9 0.25 oops 0.25\n")
    assert run("cross", "--data", tmp_path / "garbled.dat", *arguments).returncode == 1
    one = ["--names", "idle", *arguments[2:]]
    assert run("cross", "--data", tmp_path / "cross.dat", *one).returncode == 1
    steps = [*arguments[:2], "--steps", "20e-9,later", *arguments[4:]]
    assert run("cross", "--data", tmp_path / "cross.dat", *steps).returncode == 1


# ------------------------------------------------------------------------------
# Settling after power-up
# ------------------------------------------------------------------------------

UP_LSB = 3e-3
UP_READY = 10e-9
UP_LEVEL = 0.25


def power_up_wave(start, tau, delay=0.0, stop=40e-6):
    """Level that holds at start until delay after the supplies arrive, then decays to UP_LEVEL."""
    t = np.arange(0.0, stop, 10e-9)
    after = np.clip(t - UP_READY - delay, 0.0, None)
    return t, UP_LEVEL + (start - UP_LEVEL) * np.exp(-after / tau)


@pytest.mark.parametrize("start", [0.0, 0.5])
def test_power_up_of_a_known_exponential_from_either_side(start):
    t, v = power_up_wave(start, 1e-6, delay=4e-6)
    result = power_up(t, v, UP_READY, 2e-6, UP_LSB)
    assert result.settle == pytest.approx(4e-6 + 1e-6 * np.log(0.25 / UP_LSB), rel=0.01)
    assert result.error_at == pytest.approx((start - UP_LEVEL) / UP_LSB, rel=0.01)


def test_power_up_tells_a_time_constant_twice_as_long():
    t, v = power_up_wave(0.0, 2e-6)
    result = power_up(t, v, UP_READY, 2e-6, UP_LSB)
    assert result.settle == pytest.approx(2e-6 * np.log(0.25 / UP_LSB), rel=0.01)
    assert result.error_at == pytest.approx(-0.25 / UP_LSB * np.exp(-1.0), rel=0.01)


def test_power_up_is_negative_for_a_level_in_the_band_before_the_supplies_arrive():
    t, v = power_up_wave(0.0, 1e-6, stop=120e-6)
    late = 100e-6
    result = power_up(t, v, late, 2e-6, UP_LSB)
    assert result.settle == pytest.approx(1e-6 * np.log(0.25 / UP_LSB) + UP_READY - late, rel=0.01)
    assert abs(result.error_at) < 1e-6


@pytest.mark.parametrize("order", [(1e-6, 3e-6), (3e-6, 1e-6)])
def test_power_up_command_takes_the_slowest_level_in_either_order(tmp_path, order):
    t, first = power_up_wave(0.0, order[0])
    _, second = power_up_wave(0.5, order[1])
    write_wrdata(tmp_path / "up.dat", t, first, second)
    process = run("powerup", "--data", tmp_path / "up.dat", "--names", "first,second",
                  "--ready", UP_READY, "--at", 2e-6, "--lsb", UP_LSB)
    assert process.returncode == 0, process.stderr
    values = dict(line.split(" = ") for line in process.stdout.splitlines())
    slowest = 3e-6 * np.log(0.25 / UP_LSB)
    assert float(values["powerup_settle_s"]) == pytest.approx(slowest, rel=0.01)
    assert float(values["powerup_error_lsb"]) == pytest.approx(
        0.25 / UP_LSB * np.exp(-2.0 / 3.0), rel=0.01)
    assert float(values["powerup_first_settle_s"]) == pytest.approx(
        order[0] * np.log(0.25 / UP_LSB), rel=0.01)


@pytest.mark.parametrize("change, message", [
    (lambda t, v: (t, v[:-1]), "one length"),
    (lambda t, v: (t, np.where(t > 1e-6, np.nan, v)), "finite"),
    (lambda t, v: (t[t < 1e-6], v[t < 1e-6]), "cover"),
    (lambda t, v: (t, v + UP_LSB * (t > 39e-6)), "end of the record"),
])
def test_power_up_refuses_a_garbled_or_unsettled_wave(change, message):
    t, v = change(*power_up_wave(0.0, 1e-6))
    with pytest.raises(MeasurementError, match=message):
        power_up(t, v, UP_READY, 2e-6, UP_LSB)


def test_power_up_command_fails_on_a_missing_or_garbled_file(tmp_path):
    arguments = ["--names", "first", "--ready", UP_READY, "--at", 2e-6, "--lsb", UP_LSB]
    assert run("powerup", "--data", tmp_path / "absent.dat", *arguments).returncode == 1
    (tmp_path / "garbled.dat").write_text("0 0.25\n1e-8 oops\n")
    assert run("powerup", "--data", tmp_path / "garbled.dat", *arguments).returncode == 1
    t, v = power_up_wave(0.0, 1e-6)
    write_wrdata(tmp_path / "two.dat", t, v, v)
    assert run("powerup", "--data", tmp_path / "two.dat", *arguments).returncode == 1
