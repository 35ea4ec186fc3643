# ------------------------------------------------------------------------------
# test_delay.py : strobe delay and clock extractors
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from coeffshift import delay
from coeffshift.delay import DelayError

PS = 1e-12
NS = 1e-9


def clock_wave(rises, falls, vdd=1.8, ramp=40 * PS, stop=None):
    """Piecewise-linear clock, low before the first edge, so crossings are exact."""
    edges = sorted([(t, 1) for t in rises] + [(t, 0) for t in falls])
    t, v = [0.0], [0.0]
    for instant, level in edges:
        t += [instant - ramp / 2, instant + ramp / 2]
        v += [vdd * (1 - level), vdd * level]
    t.append(stop if stop is not None else t[-1] + NS)
    v.append(v[-1])
    return np.array(t), np.array(v)


def write_wrdata(path, t, *waves):
    columns = []
    for wave in waves:
        columns += [t, wave]
    np.savetxt(path, np.column_stack(columns))


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_crossings_interpolate_rising_and_falling():
    t, v = clock_wave([1.0 * NS, 2.0 * NS], [1.5 * NS])
    assert delay.crossings(t, v, 0.9, "rise") == pytest.approx([1.0 * NS, 2.0 * NS], abs=1e-15)
    assert delay.crossings(t, v, 0.9, "fall") == pytest.approx([1.5 * NS], abs=1e-15)
    # a quarter of the way up a 40 ps ramp lies 10 ps before its middle
    assert delay.crossings(t, v, 0.45, "rise")[0] == pytest.approx(0.99 * NS, abs=1e-15)
    assert delay.crossings(t, v, 0.45, "fall")[0] == pytest.approx(1.51 * NS, abs=1e-15)


@pytest.mark.parametrize("t, v, direction", [
    ([0.0, 1.0], [0.0], "rise"),
    ([1.0, 1.0], [0.0, 2.0], "rise"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], "rise"),
    ([0.0, 1.0], [0.0, np.nan], "rise"),
    ([0.0, 1.0], [0.0, 2.0], "up"),
])
def test_crossings_refuse_bad_input(t, v, direction):
    with pytest.raises(DelayError):
        delay.crossings(t, v, 1.0, direction)


def test_transition_times_of_a_known_ramp():
    t, v = clock_wave([1.0 * NS], [1.5 * NS], ramp=100 * PS)
    assert delay.transition_times(t, v, 0.36, 1.44, "rise") == pytest.approx([60 * PS])
    assert delay.transition_times(t, v, 0.36, 1.44, "fall") == pytest.approx([60 * PS])
    with pytest.raises(DelayError):
        delay.transition_times(t, v, 1.44, 0.36)


# ------------------------------------------------------------------------------
# Delay against code
# ------------------------------------------------------------------------------

def test_code_steps_known_answer():
    steps = delay.code_steps(np.array([100, 110, 130, 125, 145]) * PS)
    assert steps.range == pytest.approx(45 * PS)
    assert steps.step_max == pytest.approx(20 * PS)
    assert steps.step_min == pytest.approx(-5 * PS)
    assert (steps.step_max_code, steps.step_min_code) == (2, 3)


def test_code_steps_pick_the_worst_in_either_order():
    early = delay.code_steps(np.array([0, 30, 40, 48, 50]) * PS)
    late = delay.code_steps(np.array([0, 2, 10, 20, 50]) * PS)
    assert (early.step_max, early.step_max_code) == (pytest.approx(30 * PS), 1)
    assert (early.step_min, early.step_min_code) == (pytest.approx(2 * PS), 4)
    assert (late.step_max, late.step_max_code) == (pytest.approx(30 * PS), 4)
    assert (late.step_min, late.step_min_code) == (pytest.approx(2 * PS), 1)


def test_code_steps_from_edges_and_their_order():
    reference = np.array([1.0, 2.0, 3.0]) * NS
    output = reference + np.array([500, 520, 530]) * PS
    steps = delay.code_steps_from_edges(reference, output)
    assert steps.range == pytest.approx(30 * PS)
    assert steps.step_max == pytest.approx(20 * PS)
    with pytest.raises(DelayError):
        delay.code_steps_from_edges(output, reference)
    with pytest.raises(DelayError):
        delay.code_steps_from_edges(reference, output[:2])


@pytest.mark.parametrize("delays", [[1.0], [[1.0, 2.0]], [1.0, np.inf]])
def test_code_steps_refuse_bad_input(delays):
    with pytest.raises(DelayError):
        delay.code_steps(delays)


def sweep_edges(delays, first=2, every=4, extra=()):
    count = first + every * (len(delays) - 1) + 1
    reference = np.arange(count) * NS
    measured = first + every * np.arange(len(delays))
    owner = np.minimum(np.searchsorted(measured, np.arange(count)), len(delays) - 1)
    clock = np.sort(np.concatenate([reference + np.asarray(delays)[owner], extra]))
    return reference, clock


def test_sweep_delays_follow_the_code():
    delays = np.array([1300, 1312, 1325, 1330]) * PS
    reference, clock = sweep_edges(delays)
    found, extra = delay.sweep_delays(reference, clock, 4, 2, 4, NS)
    assert found == pytest.approx(delays, abs=1e-15)
    assert extra == 0


def test_sweep_delays_count_a_glitch_and_refuse_one_at_a_measured_edge():
    delays = np.array([1300, 1312, 1325, 1330]) * PS
    reference, clock = sweep_edges(delays, extra=[3.8 * NS])
    assert delay.sweep_delays(reference, clock, 4, 2, 4, NS)[1] == 1
    reference, clock = sweep_edges(delays, extra=[6.0 * NS + 1250 * PS])
    with pytest.raises(DelayError):
        delay.sweep_delays(reference, clock, 4, 2, 4, NS)
    with pytest.raises(DelayError):
        delay.sweep_delays(reference[:10], clock, 4, 2, 4, NS)


# ------------------------------------------------------------------------------
# Start from a parked strobe
# ------------------------------------------------------------------------------

def start_edges(first_delays, settled=1300 * PS, edges=16):
    reference = (np.arange(edges) + 0.5) * NS
    delays = np.full(edges, settled)
    delays[:len(first_delays)] = first_delays
    return reference, reference + delays


def test_start_drift_known_answer():
    reference, clock = start_edges(np.array([1280, 1290, 1296, 1299]) * PS)
    result = delay.start_drift(reference, clock, 1300 * PS, NS, end=clock[-1] + NS)
    assert result.drift == pytest.approx(-20 * PS, abs=1e-15)
    assert result.settled == pytest.approx(1300 * PS, abs=1e-15)
    assert result.lost == 0


def test_start_drift_picks_the_worst_in_either_order():
    reference, clock = start_edges(np.array([1304, 1297, 1300]) * PS)
    assert delay.start_drift(reference, clock, 1300 * PS, NS).drift == pytest.approx(4 * PS)
    reference, clock = start_edges(np.array([1303, 1296, 1300]) * PS)
    assert delay.start_drift(reference, clock, 1300 * PS, NS).drift == pytest.approx(-4 * PS)


def test_start_drift_counts_a_lost_edge():
    reference, clock = start_edges(np.array([1300, 1306, 1302]) * PS)
    result = delay.start_drift(reference, clock[1:], 1300 * PS, NS, end=clock[-1] + NS)
    assert result.lost == 1
    assert result.drift == pytest.approx(6 * PS)


def test_start_drift_refuses_bad_input():
    reference, clock = start_edges([])
    end = clock[-1] + NS
    with pytest.raises(DelayError):
        delay.start_drift(reference, clock, 1800 * PS, NS, end=end)
    with pytest.raises(DelayError):
        delay.start_drift(reference, clock, -1300 * PS, NS, end=end)
    with pytest.raises(DelayError):
        delay.start_drift(reference[:12], clock[:12], 1300 * PS, NS)
    with pytest.raises(DelayError):
        delay.start_drift(reference, np.sort(np.append(clock, clock[3] + 50 * PS)),
                          1300 * PS, NS, end=end)
    with pytest.raises(DelayError):
        delay.start_drift(reference, clock[10:], 1300 * PS, NS, end=end)


# ------------------------------------------------------------------------------
# Clock quality and power
# ------------------------------------------------------------------------------

def test_duty_error_sign_and_size():
    rises = np.array([1, 2, 3]) * NS
    assert delay.duty_errors(rises, rises[:2] + 520 * PS) == pytest.approx([20 * PS] * 2)
    assert delay.duty_errors(rises, rises[:2] + 480 * PS) == pytest.approx([-20 * PS] * 2)
    with pytest.raises(DelayError):
        delay.duty_errors(rises, rises[:1] + 500 * PS)


def test_skews_and_worst_keep_the_sign():
    even = np.array([1, 2]) * NS
    assert delay.worst(delay.skews(even, even + [3 * PS, -5 * PS], 250 * PS)) == pytest.approx(-5 * PS)
    assert delay.worst(delay.skews(even, even + [7 * PS, -2 * PS], 250 * PS)) == pytest.approx(7 * PS)
    with pytest.raises(DelayError):
        delay.skews(even, even + 600 * PS, 250 * PS)


def test_mean_power_and_current_sign():
    t = np.linspace(0, 2 * NS, 21)
    current = np.full(t.size, -1e-3)
    assert delay.mean_power(t, current, 1.8, 0.0, 2 * NS) == pytest.approx(1.8e-3)
    with pytest.raises(DelayError):
        delay.mean_power(t, -current, 1.8, 0.0, 2 * NS)
    with pytest.raises(DelayError):
        delay.mean_power(t, current, 1.8, 0.0, 3 * NS)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_sweep_command_reads_wrdata(tmp_path, capsys):
    delays = np.array([1300, 1310, 1330]) * PS
    reference, clock = (edges + NS for edges in sweep_edges(delays))
    stop = clock[-1] + NS
    t = np.linspace(0, stop, 20001)
    t_ref, v_ref = clock_wave(reference, reference + 500 * PS, stop=stop)
    t_clk, v_clk = clock_wave(clock, clock + 500 * PS, stop=stop)
    path = tmp_path / "sweep.dat"
    write_wrdata(path, t, np.interp(t, t_ref, v_ref), np.interp(t, t_clk, v_clk))
    code = delay.main(["sweep", "--data", str(path), "--codes", "3", "--vdd", "1.8",
                       "--first", "2", "--every", "4"])
    output = capsys.readouterr().out
    assert code == 0
    assert "range_ps = 30.00" in output
    assert "step_max_ps = 20.00" in output
    assert "step_min_ps = 10.00" in output


def test_commands_fail_on_missing_or_garbled_files(tmp_path):
    assert delay.main(["sweep", "--data", str(tmp_path / "none.dat"), "--vdd", "1.8",
                       "--first", "2", "--every", "4"]) == 2
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 0.1 0 0.2\n1e-9 x 1e-9 0.3\n")
    assert delay.main(["sweep", "--data", str(garbled), "--vdd", "1.8",
                       "--first", "2", "--every", "4"]) == 2


def test_start_command_reads_the_clocks_file(tmp_path, capsys):
    reference, clock = start_edges(np.array([1303, 1301]) * PS)
    stop = clock[-1] + NS
    t = np.linspace(0, stop, 40001)
    t_ref, v_ref = clock_wave(reference, reference + 500 * PS, stop=stop)
    fall = clock + 500 * PS
    fall[0] -= 9 * PS
    t_clk, v_clk = clock_wave(clock, fall, stop=stop)
    ref, clk = np.interp(t, t_ref, v_ref), np.interp(t, t_clk, v_clk)
    zero = np.zeros_like(t)
    path = tmp_path / "clocks_63.dat"
    write_wrdata(path, t, zero, zero, ref, clk, zero, zero, zero, zero)
    code = delay.main(["start", "--data", str(path), "--vdd", "1.8", "--anchor", "1.3e-9"])
    output = capsys.readouterr().out
    assert code == 0
    assert "drift_ps = -6.00" in output
    assert "lost_edges = 0" in output
    assert "settled_rise_ps = 1300.00" in output
    assert delay.main(["start", "--data", str(tmp_path / "none.dat"), "--vdd", "1.8",
                       "--anchor", "1.3e-9"]) == 2
