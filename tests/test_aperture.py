# ------------------------------------------------------------------------------
# test_aperture.py : slicer aperture extraction on known signals
# ------------------------------------------------------------------------------

import json
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from coeffshift import aperture  # noqa: E402
from coeffshift.aperture import ApertureError  # noqa: E402

PS = 1e-12


def ideal_decisions(offsets, sense, instant, offset_v=0.0, slope=0.4e9):
    """A sampler at `instant` with an input offset, fed a ramp crossing at each offset."""
    offsets = np.asarray(offsets)
    level = sense * slope * (instant - offsets) + offset_v
    return (level > 0).astype(int)


OFFSETS = np.arange(-60, 37, 4) * PS


# ------------------------------------------------------------------------------
# Flip of one sweep
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("instant_ps", [-13.0, 6.0])
@pytest.mark.parametrize("sense", [1, -1])
def test_flip_lies_within_half_a_step_of_the_instant(instant_ps, sense):
    decisions = ideal_decisions(OFFSETS, sense, instant_ps * PS)
    flip = aperture.flip_offset(OFFSETS, decisions, sense)
    assert abs(flip - instant_ps * PS) <= 2 * PS


def test_flip_does_not_depend_on_the_order_of_the_offsets():
    decisions = ideal_decisions(OFFSETS, 1, -10 * PS)
    order = np.random.default_rng(3).permutation(OFFSETS.size)
    assert aperture.flip_offset(OFFSETS[order], decisions[order], 1) == pytest.approx(
        aperture.flip_offset(OFFSETS, decisions, 1))


def test_a_falling_ramp_read_as_rising_fails():
    decisions = ideal_decisions(OFFSETS, -1, 0.0)
    with pytest.raises(ApertureError):
        aperture.flip_offset(OFFSETS, decisions, 1)


@pytest.mark.parametrize("decisions", [
    [1] * 25,                                   # the sweep missed the aperture
    [0] * 25,
    [1] * 10 + [0, 1] + [0] * 13,               # more than one turn
])
def test_a_sweep_that_does_not_turn_once_fails(decisions):
    with pytest.raises(ApertureError):
        aperture.flip_offset(OFFSETS, decisions, 1)


def test_mismatched_lengths_fail():
    with pytest.raises(ApertureError):
        aperture.flip_offset(OFFSETS, [1, 0], 1)


# ------------------------------------------------------------------------------
# Aperture and offset from both ramps
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset_mv", [3.0, -3.0])
def test_an_input_offset_parts_the_flips_but_not_the_aperture(offset_mv):
    slope = 0.4e9
    fine = np.arange(-60, 37, 0.5) * PS
    flips = {sense: aperture.flip_offset(
        fine, ideal_decisions(fine, sense, -8 * PS, offset_mv * 1e-3, slope), sense)
        for sense in (1, -1)}
    instant, offset = aperture.aperture_and_offset(flips[1], flips[-1], slope)
    assert instant == pytest.approx(-8 * PS, abs=0.5 * PS)
    assert offset == pytest.approx(offset_mv * 1e-3, abs=0.2e-3)


# ------------------------------------------------------------------------------
# Path and clock delays
# ------------------------------------------------------------------------------

def ramp_wave(t, crossings, slope, half, delay=0.0):
    """Source-like ramps around 0 V, delayed by `delay`."""
    points_t, points_v = [0.0], [0.0]
    for time, sense in crossings:
        points_t += [time + delay - half, time + delay + half]
        points_v += [-sense * slope * half, sense * slope * half]
    return np.interp(t, points_t, points_v)


@pytest.mark.parametrize("delay_ps", [12.0, 30.0])
def test_path_delay_and_slope_of_a_delayed_ramp(delay_ps):
    t = np.arange(0.0, 3e-9, 1 * PS)
    ramps = [(0.8e-9, 1), (1.5e-9, -1)]
    source = ramp_wave(t, ramps, 0.8e9, 150 * PS)
    inputs = 1.5 + ramp_wave(t, ramps, 0.4e9, 150 * PS, delay_ps * PS)
    delay, slope = aperture.path_delays(t, source, inputs, np.full_like(t, 1.5), ramps)
    assert delay == pytest.approx(delay_ps * PS, abs=0.1 * PS)
    assert slope == pytest.approx(0.4e9, rel=0.01)


def test_threshold_off_the_pad_cancels_over_both_ramps():
    t = np.arange(0.0, 3e-9, 1 * PS)
    ramps = [(0.8e-9, 1), (1.5e-9, -1)]
    source = ramp_wave(t, ramps, 0.8e9, 150 * PS)
    inputs = 1.5 + ramp_wave(t, ramps, 0.4e9, 150 * PS, 20 * PS)
    delay, _ = aperture.path_delays(t, source, inputs, np.full_like(t, 1.502), ramps)
    assert delay == pytest.approx(20 * PS, abs=0.1 * PS)


def test_an_input_that_never_crosses_fails():
    t = np.arange(0.0, 3e-9, 1 * PS)
    ramps = [(0.8e-9, 1), (1.5e-9, -1)]
    source = ramp_wave(t, ramps, 0.8e9, 150 * PS)
    with pytest.raises(ApertureError):
        aperture.path_delays(t, source, np.full_like(t, 1.6), np.full_like(t, 1.5), ramps)


def clock(t, edges, vdd=1.8, edge=40 * PS):
    """Square wave through the given (time, level) edges, linear ramps."""
    points_t, points_v, level = [0.0], [0.0], 0.0
    for time, next_level in edges:
        points_t += [time - edge / 2, time + edge / 2]
        points_v += [level, next_level * vdd]
        level = next_level * vdd
    return np.interp(t, points_t, points_v)


def test_clock_delays_of_both_edges():
    t = np.arange(0.0, 7e-9, 1 * PS)
    source = clock(t, [(5.5e-9, 1), (6.0e-9, 0)])
    even = clock(t, [(5.5e-9 + 140 * PS, 1), (6.0e-9 + 140 * PS, 0)])
    odd = clock(t, [(5.0e-9 + 155 * PS, 0), (6.0e-9 + 155 * PS, 1)])
    assert aperture.clock_delay(t, source, even, 5.5e-9, 1.8, "rise") == pytest.approx(
        140 * PS, abs=0.5 * PS)
    assert aperture.clock_delay(t, source, odd, 6.0e-9, 1.8, "fall") == pytest.approx(
        155 * PS, abs=0.5 * PS)


# ------------------------------------------------------------------------------
# Sweep command end to end
# ------------------------------------------------------------------------------

def write_wrdata(path, t, vectors):
    columns = []
    for vector in vectors:
        columns += [t, vector]
    np.savetxt(path, np.column_stack(columns))


def sweep_case(tmp_path, instant_ps, period=1e-9, clock_delay=150 * PS, path=15 * PS,
               gain=0.8, shift=-3e-3, slope=0.4e9, offset_v=0.0):
    """Even slicers ep, en and ec sampling at instant_ps after clk_even with
    an input offset, one ramp a cycle, the comparators' inputs kicked to gain
    and shift."""
    vdd = 1.8
    offsets = np.arange(-60, 37, 4) * PS
    cycles = 2 * offsets.size + 2
    t = np.arange(0.0, (cycles + 1) * period, 2 * PS)
    edges = []
    for k in range(cycles):
        edges += [(0.5e-9 + k * period, 1), (0.5e-9 + (k + 0.5) * period, 0)]
    clk_even = clock(t, [(time + clock_delay, level) for time, level in edges])
    clk_odd = vdd - clk_even
    plan, q = [], np.zeros_like(t)
    signal, threshold = np.full_like(t, 1.5), np.full_like(t, 1.5)
    for index, offset in enumerate(np.concatenate((offsets, offsets))):
        sense = 1 if index < offsets.size else -1
        edge = 0.5e-9 + (index + 1) * period + clock_delay
        plan.append(f"even {sense} {edge + offset - path:.6e}")
        decision = ideal_decisions([offset], sense, instant_ps * PS, offset_v, slope)[0]
        q[(t > edge + 100 * PS) & (t < edge + period)] = decision * vdd
        near = (t > edge - 200 * PS) & (t < edge + 200 * PS)
        signal[near] = 1.5 + gain * sense * slope * (t[near] - edge - offset) + shift
    (tmp_path / "plan.txt").write_text("\n".join(plan) + "\n")
    (tmp_path / "paths.txt").write_text(f"ep even {path:.6e} {slope}\nen even {path:.6e} {slope}\n"
                                        f"ec even {path:.6e} {slope}\n")
    write_wrdata(tmp_path / "sweep.dat", t, [clk_even, clk_odd, q, q, q,
                                             signal, threshold, signal, threshold,
                                             signal, threshold])
    return ["sweep", "--data", str(tmp_path / "sweep.dat"), "--plan", str(tmp_path / "plan.txt"),
            "--paths", str(tmp_path / "paths.txt"), "--slicers", "ep:even", "en:even", "ec:even",
            "--vdd", "1.8", "--out", str(tmp_path / "aperture.json")]


@pytest.mark.parametrize("instant_ps", [-17.0, 9.0])
def test_sweep_command_finds_the_instant(tmp_path, capsys, instant_ps):
    assert aperture.main(sweep_case(tmp_path, instant_ps)) == 0
    even, slicers = aperture.load_aperture(tmp_path / "aperture.json")
    assert even == pytest.approx(instant_ps * PS, abs=2 * PS)
    assert set(slicers) == {"ep", "en", "ec"}
    assert "even_spread_ps = 0.00" in capsys.readouterr().out


@pytest.mark.parametrize("gain, shift", [(0.8, -3e-3), (1.0, 2e-3)])
def test_sweep_command_finds_each_comparator_s_gain_and_shift(tmp_path, gain, shift):
    assert aperture.main(sweep_case(tmp_path, -5.0, gain=gain, shift=shift)) == 0
    comparators = aperture.load_comparators(tmp_path / "aperture.json", ("ep", "en", "ec"))
    for comparator in comparators.values():
        assert comparator.gain == pytest.approx(gain, rel=0.03)
        assert comparator.shift_v == pytest.approx(shift, abs=0.3e-3)
        assert comparator.offset_v == pytest.approx(0.0, abs=0.1e-3)


# ------------------------------------------------------------------------------
# Decision point
# ------------------------------------------------------------------------------

def test_decision_point_is_the_shift_less_gain_times_the_offset():
    # the centre comparator at tt: gain 0.8795, shift -2.511 mV, offset 1.587 mV
    comparator = aperture.Comparator(0.8795, -2.511e-3, 1.587e-3)
    assert comparator.point_v == pytest.approx(-3.9067e-3, abs=1e-7)
    assert comparator.distance(0.0) == pytest.approx(3.9067e-3, abs=1e-7)
    assert comparator.kicked(-1.587e-3) == pytest.approx(comparator.point_v, abs=1e-12)


@pytest.mark.parametrize("offset_v, kicked_v, decides", [
    (2e-3, -3.8e-3, True),      # 1 mV above the point at -4.8 mV, below the shift
    (-2e-3, -2.2e-3, False),    # 1 mV below the point at -1.2 mV, above the shift
])
def test_the_comparator_s_own_offset_decides_a_sample_1_mv_from_the_point(offset_v, kicked_v,
                                                                          decides):
    comparator = aperture.Comparator(0.9, -3e-3, offset_v)
    distance = float(comparator.distance(kicked_v))
    assert abs(distance) == pytest.approx(1e-3, abs=1e-9)
    assert (distance > 0) == decides
    # taken against the shift alone the sample lands on the other side
    assert (kicked_v > comparator.shift_v) != decides


@pytest.mark.parametrize("offset_mv", [2.4, -2.4])
def test_measured_point_decides_as_the_swept_comparator(tmp_path, offset_mv):
    assert aperture.main(sweep_case(tmp_path, -5.0, gain=0.85, shift=-4e-3,
                                    offset_v=offset_mv * 1e-3)) == 0
    comparator = aperture.load_comparators(tmp_path / "aperture.json", ("ec",))["ec"]
    assert comparator.offset_v == pytest.approx(offset_mv * 1e-3, abs=0.5e-3)
    # the swept comparator decides one where the undisturbed input is above -offset
    for undisturbed_mv, decides in ((-offset_mv + 1.5, True), (-offset_mv - 1.5, False)):
        kicked = comparator.kicked(undisturbed_mv * 1e-3)
        assert (comparator.distance(kicked) > 0) == decides


def test_decision_margin_measures_each_slicer_from_its_own_point():
    comparators = {"ep": aperture.Comparator(1.0, 0.0, 3e-3),
                   "en": aperture.Comparator(1.0, 0.0, -2e-3)}
    # a one after a one 10 mV above ep's point at -3 mV, a zero after a zero
    # 20 mV below en's point at +2 mV
    margin = aperture.decision_margin([7e-3, 0.5], [0.5, -18e-3], [1, 0], [1, 0], comparators)
    assert margin == pytest.approx(10e-3, abs=1e-9)
    # ep 1 mV under its point decides a zero, a wrong decision
    margin = aperture.decision_margin([-4e-3, 0.5], [0.5, -18e-3], [1, 0], [1, 0], comparators)
    assert margin == pytest.approx(-1e-3, abs=1e-9)


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_decision_margin_picks_the_worse_slicer_in_either_order(order):
    comparators = {"ep": aperture.Comparator(0.9, -3e-3, -1e-3),
                   "en": aperture.Comparator(0.8, -4e-3, 2e-3)}
    # points: ep -2.1 mV, en -5.6 mV; the one clears ep by 30 mV, the zero en by 12 mV
    after_one = np.array([27.9e-3, 0.0])[order]
    after_zero = np.array([0.0, -17.6e-3])[order]
    bits, previous = np.array([1, 0])[order], np.array([1, 0])[order]
    margin = aperture.decision_margin(after_one, after_zero, bits, previous, comparators)
    assert margin == pytest.approx(12e-3, abs=1e-9)


def comparator_record(**changes):
    record = {"gain": {"ep": 0.87, "en": 0.87, "ec": 0.88},
              "kicked_offset_v": {"ep": -3.6e-3, "en": -3.6e-3, "ec": -2.5e-3},
              "offset_v": {"ep": -0.8e-3, "en": -0.8e-3, "ec": 1.6e-3}}
    for key, value in changes.items():
        record[key] = value
    return record


def test_comparators_load_with_their_points(tmp_path):
    path = tmp_path / "aperture.json"
    path.write_text(json.dumps(comparator_record()))
    comparators = aperture.load_comparators(path, ("ep", "en", "ec"))
    assert comparators["ep"].point_v == pytest.approx(-3.6e-3 + 0.87 * 0.8e-3)
    assert comparators["ec"].point_v == pytest.approx(-2.5e-3 - 0.88 * 1.6e-3)


@pytest.mark.parametrize("changes", [
    {"offset_v": {"ep": -0.8e-3, "en": -0.8e-3}},                   # no offset for ec
    {"offset_v": {"ep": -0.8e-3, "en": -0.8e-3, "ec": "small"}},    # not a number
    {"offset_v": {"ep": -0.8e-3, "en": -0.8e-3, "ec": float("nan")}},
    {"gain": {"ep": 0.87, "en": 0.87, "ec": 0.0}},                  # not a comparator
    {"kicked_offset_v": None},
])
def test_a_missing_or_garbled_comparator_figure_fails(tmp_path, changes):
    path = tmp_path / "aperture.json"
    path.write_text(json.dumps(comparator_record(**changes)))
    with pytest.raises(ApertureError):
        aperture.load_comparators(path, ("ep", "en", "ec"))


def test_a_missing_or_unreadable_comparator_file_fails(tmp_path):
    with pytest.raises(ApertureError):
        aperture.load_comparators(tmp_path / "absent.json")
    path = tmp_path / "aperture.json"
    path.write_text('{"gain": {"ep": 0.87')
    with pytest.raises(ApertureError):
        aperture.load_comparators(path)


def test_input_gain_of_a_line():
    undisturbed = np.linspace(-0.04, 0.04, 9)
    gain, offset = aperture.input_gain(undisturbed, 0.75 * undisturbed - 0.004)
    assert gain == pytest.approx(0.75)
    assert offset == pytest.approx(-0.004)


def test_an_inverted_comparator_input_fails():
    undisturbed = np.linspace(-0.04, 0.04, 9)
    with pytest.raises(ApertureError):
        aperture.input_gain(undisturbed, -undisturbed)


def test_sweep_command_without_its_plan_fails(tmp_path):
    args = sweep_case(tmp_path, 0.0)
    (tmp_path / "plan.txt").unlink()
    assert aperture.main(args) == 2


def test_garbled_aperture_file_fails(tmp_path):
    path = tmp_path / "aperture.json"
    path.write_text(json.dumps({"even_data_s": "soon"}))
    with pytest.raises(ApertureError):
        aperture.load_aperture(path)
    path.write_text("{")
    with pytest.raises(ApertureError):
        aperture.load_aperture(path)


# ------------------------------------------------------------------------------
# Kick against the held value
# ------------------------------------------------------------------------------

def test_held_kick_is_the_move_from_the_held_median():
    t = np.arange(0.0, 2e-9, 1 * PS)
    edge = 1.2e-9
    wave = 1.55 - 0.020 * np.exp(-((t - edge - 25 * PS) / (15 * PS)) ** 2)
    moved = aperture.held_kick(t, wave, (0.8e-9, 0.95e-9), edge, [-50 * PS, 25 * PS])
    assert moved[0] == pytest.approx(0.0, abs=1e-6)
    assert moved[1] == pytest.approx(-0.020, abs=1e-5)


def test_held_kick_outside_the_record_fails():
    t = np.arange(0.0, 2e-9, 1 * PS)
    with pytest.raises(ApertureError):
        aperture.held_kick(t, np.ones_like(t), (0.8e-9, 0.95e-9), 1.95e-9, [100 * PS])
