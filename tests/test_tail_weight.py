# ------------------------------------------------------------------------------
# test_tail_weight.py : comparator tail weight and kick extractors
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from coeffshift import tail_weight
from coeffshift.measure import MeasurementError

VDD = 1.8
STEPS = 9
SPAN = 0.04
PS = 1e-12
NS = 1e-9


def comparator(weight, gain=0.86, offset=-0.004):
    """Kicked input at the aperture for a pad offset, and the decision of a
    comparator that flips where input + weight * tail = offset."""
    def decide(pad, tail):
        kicked = gain * pad - 0.002
        return kicked, (VDD if kicked + weight * tail > offset else 0.0)
    return decide


def bisection(case, setting, tail, decide, steps=STEPS, span=SPAN, digits=None):
    """Step lines as tail_weight.sp prints them."""
    low, high = -span, span
    lines = []
    for index in range(steps):
        offset = 0.5 * (low + high)
        kicked, decision = decide(offset, tail)
        shown = float(f"{offset:.{digits}g}") if digits else offset
        lines.append(f"step {case} {setting} {index} {shown} {kicked} {tail} {decision}")
        if decision > VDD / 2:
            high = offset
        else:
            low = offset
    return lines


def write_log(tmp_path, lines):
    path = tmp_path / "steps.log"
    path.write_text("Circuit: test\n" + "\n".join(lines) + "\nrusage done\n")
    return path


def log_of(tmp_path, weights, tails=(-0.018, 0.0, 0.018), digits=None):
    lines = []
    for case, weight in weights.items():
        decide = comparator(weight)
        for setting, tail in zip(("minus", "none", "plus"), tails):
            lines += bisection(case, setting, tail, decide, digits=digits)
    return write_log(tmp_path, lines)


# ------------------------------------------------------------------------------
# Flip inputs and weight
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("weight", [0.95, 0.5, -0.8])
def test_weight_is_minus_the_slope_of_the_flip_input(tmp_path, weight):
    steps = tail_weight.read_steps(log_of(tmp_path, {"data": weight}))
    figures = tail_weight.weights(steps, STEPS, SPAN, VDD / 2)
    # half a final step of the pad at the kicked gain, over 36 mV of tail
    assert figures["g_data"] == pytest.approx(weight, abs=0.01)
    assert figures["fit_data_mv"] < 0.2


def test_six_digit_offsets_are_still_the_bisection(tmp_path):
    steps = tail_weight.read_steps(log_of(tmp_path, {"data": 0.95}, digits=6))
    assert tail_weight.weights(steps, STEPS, SPAN, VDD / 2)["g_data"] == pytest.approx(0.95, abs=0.01)


def test_spread_of_data_against_the_error_mean(tmp_path):
    path = log_of(tmp_path, {"data": 0.90, "one": 1.00, "zero": 1.10})
    figures = tail_weight.weights(tail_weight.read_steps(path), STEPS, SPAN, VDD / 2)
    assert tail_weight.spread(figures) == pytest.approx(-14.3, abs=1.0)


def test_command_prints_every_weight_and_the_spread(tmp_path, capsys):
    path = log_of(tmp_path, {"data": -0.97, "one": -1.0, "zero": -0.95})
    assert tail_weight.main(["flip", "--log", str(path), "--steps", str(STEPS),
                             "--span", str(SPAN), "--vdd", str(VDD)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["g_data"]) == pytest.approx(-0.97, abs=0.01)
    assert float(out["spread_pct"]) == pytest.approx(-0.5, abs=1.5)


def test_a_span_that_misses_the_flip_fails(tmp_path):
    lines = bisection("data", "none", 0.0, lambda pad, tail: (pad, VDD))
    lines += bisection("data", "plus", 0.02, comparator(0.9))
    with pytest.raises(MeasurementError, match="both decisions"):
        tail_weight.weights(tail_weight.read_steps(write_log(tmp_path, lines)), STEPS, SPAN, VDD / 2)


def test_steps_out_of_the_bisection_fail(tmp_path):
    lines = bisection("data", "none", 0.0, comparator(0.9))
    lines[3] = lines[3].replace(" 3 ", " 4 ", 1)
    with pytest.raises(MeasurementError):
        tail_weight.weights(tail_weight.read_steps(write_log(tmp_path, lines)), STEPS, SPAN, VDD / 2)


def test_a_tail_that_does_not_move_fails(tmp_path):
    path = log_of(tmp_path, {"data": 0.9}, tails=(0.001, 0.002, 0.003))
    with pytest.raises(MeasurementError, match="spans"):
        tail_weight.weights(tail_weight.read_steps(path), STEPS, SPAN, VDD / 2)


@pytest.mark.parametrize("line", ["step data none 0 0.0 0.001 0.0",
                                  "step data none 0 0.0 0.001 nan 1.8",
                                  "step data none zero 0.0 0.001 0.0 1.8"])
def test_garbled_step_lines_fail(tmp_path, line):
    with pytest.raises(MeasurementError):
        tail_weight.read_steps(write_log(tmp_path, [line]))


def test_a_log_without_steps_fails(tmp_path, capsys):
    path = write_log(tmp_path, ["meas tran crossing failed!"])
    assert tail_weight.main(["flip", "--log", str(path), "--steps", "9", "--span", "0.04",
                             "--vdd", "1.8"]) == 2
    assert "no step lines" in capsys.readouterr().err


def test_spread_needs_weights_of_one_sign():
    with pytest.raises(MeasurementError, match="sign"):
        tail_weight.spread({"g_data": 0.9, "g_one": -1.0, "g_zero": -1.0})


# ------------------------------------------------------------------------------
# Kick
# ------------------------------------------------------------------------------

def clocked_tail(kick_v, residue_v):
    """Clock at 1 GHz, 30 ps edges, and a tail differential that steps by the
    kick 10 ps after each crossing and keeps a residue between edges."""
    t = np.arange(0.0, 8 * NS, 1 * PS)
    phase = np.mod(t - 0.5 * NS, 1 * NS)
    clock = np.clip((phase + 15 * PS) / (30 * PS), 0.0, 1.0) * VDD
    clock[phase > 0.5 * NS] = 0.0
    crossings = 0.5 * NS + np.arange(8) * NS
    tail = np.full_like(t, residue_v)
    for crossing in crossings:
        tail[(t > crossing + 10 * PS) & (t < crossing + 400 * PS)] = residue_v + kick_v
    return t, clock, tail


def test_kick_at_the_aperture_and_across_the_edge():
    t, clock, tail = clocked_tail(0.0015, 0.0005)
    figures = tail_weight.kick(t, clock, tail, np.zeros_like(tail), 25 * PS, 20 * PS, VDD / 2)
    assert figures["kick_max_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["kick_edge_max_mv"] == pytest.approx(1.5, abs=0.01)


def test_kick_reads_the_differential_with_its_sign():
    t, clock, tail = clocked_tail(-0.003, 0.0)
    figures = tail_weight.kick(t, clock, np.zeros_like(tail), tail, 25 * PS, 20 * PS, VDD / 2)
    assert figures["kick_max_mv"] == pytest.approx(3.0, abs=0.01)


def test_kick_needs_clock_edges():
    t = np.arange(0.0, 2 * NS, 1 * PS)
    with pytest.raises(MeasurementError, match="edges"):
        tail_weight.kick(t, np.zeros_like(t), np.zeros_like(t), np.zeros_like(t), 25 * PS, 20 * PS, VDD / 2)


def test_kick_command_fails_on_a_garbled_file(tmp_path, capsys):
    path = tmp_path / "kick.dat"
    path.write_text("0 0 0 1\n1e-12 x 0 1\n")
    assert tail_weight.main(["kick", "--data", str(path), "--aperture", "25e-12", "--vdd", "1.8"]) == 2
    assert "coeffshift.tail_weight" in capsys.readouterr().err
