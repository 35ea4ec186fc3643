# ------------------------------------------------------------------------------
# test_tail.py : tail equaliser extractors
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from coeffshift import tail
from coeffshift.measure import MeasurementError

PS = 1e-12
NS = 1e-9
VDD = 1.8


def prbs(count, seed=0x35):
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array([0, 0, 0, 0] + bits)


def ideal(bits, a, r, leak=0.0, offset=0.0):
    """Tail levels at each bit: a x(n) with x(n) = d(n-2) + r x(n-1), the
    bits before the record equal to the first, plus a leak of d(n-1)."""
    signs = 2.0 * bits - 1.0
    x_prev = signs[0] / (1.0 - r)
    levels = []
    for n in range(signs.size):
        d2 = signs[n - 2] if n >= 2 else signs[0]
        x = d2 + r * x_prev
        d1 = signs[n - 1] if n >= 1 else signs[0]
        levels.append(offset + a * x + leak * d1)
        x_prev = x
    return np.array(levels)


# ------------------------------------------------------------------------------
# Kernel
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("a, r", [(0.012, 0.3), (0.008, 0.88), (-0.010, 0.6)])
def test_kernel_recovers_amplitude_pole_and_sign(a, r):
    bits = prbs(48)
    levels = ideal(bits, a, r, offset=0.003)
    indices = list(range(6, bits.size))
    fitted_a, fitted_r, error, kernel = tail.kernel_response(levels[6:], indices, 2.0 * bits - 1.0)
    assert fitted_a == pytest.approx(a, rel=1e-3)
    assert fitted_r == pytest.approx(r, abs=2e-3)
    assert error < 5e-5
    assert kernel[0] == pytest.approx(0.0, abs=1e-5)


def test_kernel_error_counts_a_leak_of_the_previous_decision():
    bits = prbs(48)
    levels = ideal(bits, 0.012, 0.5, leak=0.0015)
    indices = list(range(6, bits.size))
    _, _, error, kernel = tail.kernel_response(levels[6:], indices, 2.0 * bits - 1.0)
    assert kernel[0] == pytest.approx(0.0015, rel=1e-3)
    assert error == pytest.approx(0.0015, rel=0.02)


def test_kernel_refuses_decisions_without_variety():
    bits = np.zeros(40, dtype=int)
    with pytest.raises(MeasurementError):
        tail.kernel_response(np.zeros(34), list(range(6, 40)), 2.0 * bits - 1.0)


# ------------------------------------------------------------------------------
# Whole run from waveforms
# ------------------------------------------------------------------------------

def waveforms(bits, a, r, entry, settle, odd_gain=1.0):
    """Clocks from 1 ns with 20 ps edges crossing mid-rail exactly at each
    instant, bit 2k at clk_even's k-th rise and 2k+1 at clk_odd's. The tail
    of bit n holds from `settle` after its instant to the next, equal on both
    halves, and sel changes `entry` after each instant."""
    levels = ideal(bits, a, r)
    signs = 2.0 * bits - 1.0
    instants = 1 * NS + 0.5 * NS * np.arange(bits.size)
    t = np.arange(0, instants[-1] + 1 * NS, 2 * PS)
    clocks = []
    for first in (0, 1):
        points_t, points_v = [0.0], [0.0]
        for instant in instants[first::2]:
            points_t += [instant - 10 * PS, instant + 10 * PS,
                         instant + 0.5 * NS - 10 * PS, instant + 0.5 * NS + 10 * PS]
            points_v += [0.0, VDD, VDD, 0.0]
        clocks.append(np.interp(t, points_t, points_v))
    index = np.searchsorted(instants + settle, t, side="right") - 1
    level = np.where(index >= 0, levels[np.clip(index, 0, None)], levels[0])
    # each gate rises `entry` after the instant and the other falls 30 ps later
    rise = np.searchsorted(instants + entry, t, side="right") - 1
    fall = np.searchsorted(instants + entry + 30 * PS, t, side="right") - 1
    previous = np.where(fall >= 1, signs[np.clip(fall - 1, 0, None)], -1.0)
    current = np.where(rise >= 1, signs[np.clip(rise - 1, 0, None)], -1.0)
    gate_n = ((current > 0) | (previous > 0)) * VDD
    gate_p = ((current < 0) | (previous < 0)) * VDD
    half = level / 2
    odd = odd_gain * half
    return t, clocks + [1.0 + half, 1.0 - half, 1.0 + odd, 1.0 - odd, gate_n, gate_p]


def test_response_reads_both_halves_and_the_entry():
    bits = prbs(48)
    t, waves = waveforms(bits, 0.010, 0.6, entry=55 * PS, settle=10 * PS)
    figures = tail.response(t, waves, bits, aperture=25 * PS, vdd=VDD)
    for half in ("even", "odd"):
        assert figures[f"a_{half}_mv"] == pytest.approx(10.0, rel=2e-3)
        assert figures[f"r_{half}"] == pytest.approx(0.6, abs=2e-3)
        assert figures[f"error_{half}_mv"] < 0.01
    # sampled 25 ps after each crossing, one gate rises 55 ps after it and
    # the other falls 30 ps later
    assert figures["entry_min_ps"] == pytest.approx(30.0, abs=1.0)
    assert figures["entry_max_ps"] == pytest.approx(60.0, abs=1.0)


def test_response_shares_the_pole_and_keeps_each_halfs_amplitude():
    bits = prbs(48)
    t, waves = waveforms(bits, 0.010, 0.85, entry=55 * PS, settle=10 * PS, odd_gain=1.2)
    figures = tail.response(t, waves, bits, aperture=25 * PS, vdd=VDD)
    assert figures["r_even"] == pytest.approx(0.85, abs=2e-3)
    assert figures["r_odd"] == figures["r_even"]
    assert figures["a_even_mv"] == pytest.approx(10.0, rel=5e-3)
    assert figures["a_odd_mv"] == pytest.approx(12.0, rel=5e-3)


def test_response_refuses_a_short_record():
    bits = prbs(48)
    t, waves = waveforms(bits, 0.010, 0.6, entry=55 * PS, settle=10 * PS)
    keep = t < 8 * NS
    with pytest.raises(MeasurementError):
        tail.response(t[keep], [wave[keep] for wave in waves], bits, aperture=25 * PS, vdd=VDD)


# ------------------------------------------------------------------------------
# Levels over tail codes
# ------------------------------------------------------------------------------

def write_levels(path, table):
    lines = []
    for pole, levels in table.items():
        for code, level in enumerate(levels):
            lines.append(f"{pole} {code} {1.0 + level} {1.0 - level}")
    path.write_text("\n".join(lines) + "\n")


def test_levels_known_steps_and_top(tmp_path):
    codes = np.arange(64)
    table = {0: 0.0006 * codes / 0.7, 7: 0.0009 * codes / 0.1}
    path = tmp_path / "levels.txt"
    write_levels(path, table)
    figures = tail.level_figures(tail.read_levels(path, {0: 0.3, 7: 0.9}), {0: 0.3, 7: 0.9})
    assert figures["top_mv"] == pytest.approx(0.6 * 63, rel=1e-6)
    assert figures["step_max_mv"] == pytest.approx(0.9, rel=1e-6)
    assert figures["step_min_mv"] == pytest.approx(0.6, rel=1e-6)
    assert figures["full_scale_mv"] == pytest.approx(0.9 * 63 / 0.1, rel=1e-6)


@pytest.mark.parametrize("order", [(0, 7), (7, 0)])
def test_levels_worst_step_in_either_order(tmp_path, order):
    codes = np.arange(64)
    bumpy = 0.0005 * codes
    bumpy[40:] += 0.0012
    table = {order[0]: 0.0005 * codes, order[1]: bumpy}
    path = tmp_path / "levels.txt"
    write_levels(path, table)
    poles = {0: 0.0, 7: 0.0}
    figures = tail.level_figures(tail.read_levels(path, poles), poles)
    assert figures["step_max_mv"] == pytest.approx(1.7, rel=1e-6)
    assert figures["step_min_mv"] == pytest.approx(0.5, rel=1e-6)
    assert figures["top_mv"] == pytest.approx(0.5 * 63, rel=1e-6)


def test_levels_fall_is_a_negative_step(tmp_path):
    codes = np.arange(64)
    falling = 0.0005 * codes
    falling[20] -= 0.002
    path = tmp_path / "levels.txt"
    write_levels(path, {0: falling})
    figures = tail.level_figures(tail.read_levels(path, {0: 0.0}), {0: 0.0})
    assert figures["step_min_mv"] < 0


def test_levels_garbled_or_missing(tmp_path):
    path = tmp_path / "levels.txt"
    path.write_text("0 0 1.0 0.9\n0 1 abc 0.9\n")
    with pytest.raises(MeasurementError):
        tail.read_levels(path, {0: 0.3})
    path.write_text("0 0 1.0 0.9\n")
    with pytest.raises(MeasurementError):
        tail.read_levels(path, {0: 0.3})
    with pytest.raises(MeasurementError):
        tail.read_levels(tmp_path / "none.txt", {0: 0.3})


# ------------------------------------------------------------------------------
# Decisions and model table
# ------------------------------------------------------------------------------

def test_bits_garbled(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("0101x1\n")
    with pytest.raises(MeasurementError):
        tail.read_bits(path)
    path.write_text("")
    with pytest.raises(MeasurementError):
        tail.read_bits(path)


def test_table_round_trip_and_range(tmp_path):
    path = tmp_path / "tail.json"
    lsb = [0.0005 + 0.00004 * code for code in range(8)]
    poles = [0.25, 0.4, 0.5, 0.6, 0.68, 0.76, 0.82, 0.9]
    tail.write_table(path, "tt", lsb, poles, 1.8)
    record = tail.load_table(path)
    assert record["lsb_v"] == pytest.approx(lsb)
    assert record["r"] == pytest.approx(poles)
    with pytest.raises(MeasurementError):
        tail.write_table(path, "tt", lsb, poles[:7] + [1.2], 1.8)
    path.write_text("{")
    with pytest.raises(MeasurementError):
        tail.load_table(path)
