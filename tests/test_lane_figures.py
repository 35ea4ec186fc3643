# ------------------------------------------------------------------------------
# test_lane_figures.py : lane figure extraction on known signals
# ------------------------------------------------------------------------------

import json
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import lane_figures  # noqa: E402
from coeffshift.aperture import Comparator  # noqa: E402
from coeffshift.measure import BitCompare, MeasurementError  # noqa: E402

UI = 500e-12
VDD = 1.8


def square(t, period, delay):
    """Clock of the given period, rising at delay + k * period for every
    whole k, with edges one grid step long."""
    phase = np.mod(t - delay, period)
    return np.where(phase < period / 2, VDD, 0.0)


def grid(stop, step=1e-12):
    return np.arange(0.0, stop, step)


# ------------------------------------------------------------------------------
# Words
# ------------------------------------------------------------------------------

def test_words_are_sampled_at_rx_clk_after_the_fill():
    t = grid(40e-9)
    period = 4e-9
    waves = {"rx_clk": square(t, period, 1e-9)}
    word = np.arange(t.size) // int(period / 1e-12)
    for i in range(8):
        waves[f"rx_data{i}"] = np.where((word + i) % 2, VDD, 0.0)
    for i in range(12):
        waves[f"rx_err{i}"] = np.full_like(t, VDD if i == 5 else 0.0)

    edges, data, errors = lane_figures.received_words(t, waves, VDD, reset=2e-9)

    first = 1e-9 + (1 + lane_figures.FILL_WORDS) * period
    assert edges[0] == pytest.approx(first, abs=2e-12)
    expected = [((int(first // period) + i) % 2) for i in range(8)]
    assert data[0].tolist() == expected
    assert errors[:, 5].all() and not errors[:, 4].any()


def test_no_words_after_reset_fails():
    t = grid(10e-9)
    waves = {"rx_clk": square(t, 4e-9, 1e-9)}
    for i in range(8):
        waves[f"rx_data{i}"] = np.zeros_like(t)
    for i in range(12):
        waves[f"rx_err{i}"] = np.zeros_like(t)
    with pytest.raises(MeasurementError):
        lane_figures.received_words(t, waves, VDD, reset=9e-9)


# ------------------------------------------------------------------------------
# Even samples and the clock edge
# ------------------------------------------------------------------------------

def pulse_peaking_at(peak_s):
    t = np.arange(0.0, 10e-9, 10e-12)
    return {"t_s": t.tolist(), "v_zeros": 1.3,
            "v_lone_one": (1.3 + 0.2 * np.exp(-((t - peak_s) / 200e-12) ** 2)).tolist()}


def test_even_samples_index_the_bit_whose_pulse_peaks_there():
    t = grid(20e-9)
    waves = {"clk_even": square(t, 2 * UI, 0.0)}
    instants, index = lane_figures.even_samples(t, waves, VDD, 0.0, pulse_peaking_at(0.0), UI)
    assert instants[0] == pytest.approx(1.0e-9, abs=2e-12)
    assert index[0] == 2
    assert np.all(np.diff(index) == 2)


def test_aperture_moves_the_instant_later():
    t = grid(20e-9)
    waves = {"clk_even": square(t, 2 * UI, 0.0)}
    instants, _ = lane_figures.even_samples(t, waves, VDD, 20e-12, pulse_peaking_at(0.0), UI)
    assert instants[0] == pytest.approx(1.02e-9, abs=2e-12)


@pytest.mark.parametrize("offset_ps", [7.0, -7.0])
def test_clock_edge_error_keeps_its_sign(offset_ps):
    strobe = {"codes": [0, 1, 2], "clk_even_rise_s": [2.3e-9, 2.31e-9, 2.32e-9]}
    instants = 2.31e-9 + offset_ps * 1e-12 + 2 * UI * np.arange(10)
    error = lane_figures.clock_edge_error(instants, 0.0, strobe, {"dly_code": 1}, UI)
    assert error == pytest.approx(offset_ps * 1e-12, abs=1e-15)


def test_clock_edge_error_needs_the_trained_code():
    strobe = {"codes": [0, 1], "clk_even_rise_s": [2.3e-9, 2.31e-9]}
    with pytest.raises(MeasurementError):
        lane_figures.clock_edge_error(np.array([2.3e-9]), 0.0, strobe, {"dly_code": 5}, UI)


# ------------------------------------------------------------------------------
# Eye traces
# ------------------------------------------------------------------------------

def comparator_waves(t):
    """Signal side less threshold side: 50 mV/ns after a one, -100 mV/ns after
    a zero, each on a common level that the difference removes."""
    ramp = 0.05 * t / 1e-9
    return {"in_p": 1.30 + ramp, "ref_p": np.full_like(t, 1.30),
            "in_n": 1.25 - 2 * ramp, "ref_n": np.full_like(t, 1.25)}


def test_eye_traces_follow_the_comparator_that_the_previous_bit_selects():
    t = grid(4e-9)
    waves = comparator_waves(t)
    offsets = np.array([-100e-12, 0.0, 100e-12])
    traces = lane_figures.eye_traces(t, waves, np.array([1e-9, 2e-9]), np.array([1, 0]), offsets)
    assert traces[0] == pytest.approx([0.045, 0.050, 0.055], abs=1e-9)
    assert traces[1] == pytest.approx([-0.190, -0.200, -0.210], abs=1e-9)

    swapped = lane_figures.eye_traces(t, waves, np.array([1e-9, 2e-9]), np.array([0, 1]), offsets)
    assert swapped[0] == pytest.approx([-0.090, -0.100, -0.110], abs=1e-9)
    assert swapped[1] == pytest.approx([0.095, 0.100, 0.105], abs=1e-9)


def test_eye_trace_at_the_instant_is_what_the_margin_reads():
    t = grid(4e-9)
    waves = comparator_waves(t)
    instants = np.array([0.7e-9, 1.3e-9, 2.9e-9])
    previous = np.array([0, 1, 1])
    traces = lane_figures.eye_traces(t, waves, instants, previous, [0.0])[:, 0]
    after_one, after_zero = lane_figures.comparator_inputs(t, waves, instants)
    assert traces == pytest.approx(np.where(previous == 1, after_one, after_zero), abs=1e-12)


def test_eye_traces_beyond_the_record_fail():
    t = grid(4e-9)
    with pytest.raises(MeasurementError):
        lane_figures.eye_traces(t, comparator_waves(t), np.array([3.8e-9]), np.array([1]),
                                np.array([0.0, 500e-12]))


def test_eye_traces_need_a_previous_bit_each():
    t = grid(4e-9)
    with pytest.raises(MeasurementError):
        lane_figures.eye_traces(t, comparator_waves(t), np.array([1e-9, 2e-9]), np.array([1]),
                                np.array([0.0]))


# ------------------------------------------------------------------------------
# Error bits beside their even bits
# ------------------------------------------------------------------------------

def alignment_case(flip=None):
    """Twenty words whose centre error bits follow the sampled level."""
    words = 20
    t = grid(words * 8 * UI + 2e-9, 10e-12)
    index = np.arange(0, words * 8, 2)
    instants = index * UI + 0.25e-9
    levels = np.where((index // 2) % 3 == 0, 1.40, 1.20)
    slicer_in = np.interp(t, instants, levels)
    waves = {"in_c": slicer_in, "ref_c": np.full_like(t, 1.30)}
    data = np.zeros((words, 8), dtype=np.uint8)
    errors = np.zeros((words, 12), dtype=np.uint8)
    for word in range(words):
        for position in range(4):
            errors[word, 3 * position + 1] = levels[4 * word + position] > 1.30
    if flip is not None:
        errors[flip[0], 3 * flip[1] + 1] ^= 1
    result = BitCompare(errors=0, compared=words * 8, lag=0, swapped=False)
    return t, waves, instants, index, data, errors, result


def test_aligned_error_bits_give_no_mismatch():
    case = alignment_case()
    assert lane_figures.error_alignment(*case, warmup=0) == 0


def test_one_misplaced_error_bit_is_counted():
    case = alignment_case(flip=(7, 2))
    assert lane_figures.error_alignment(*case, warmup=0) == 1


def test_a_kick_shared_by_both_comparator_inputs_changes_no_error_bit():
    t, waves, instants, index, data, errors, result = alignment_case()
    # enough to put every one level under the threshold on the signal side alone
    dip = -0.15 * np.exp(-((t - 0.25e-9) % (2 * UI)) / 30e-12)
    waves = {"in_c": waves["in_c"] + dip, "ref_c": waves["ref_c"] + dip}
    assert lane_figures.error_alignment(t, waves, instants, index, data, errors, result,
                                        warmup=0) == 0


def test_error_bits_are_judged_at_the_comparator_s_kicked_offset():
    t, waves, instants, index, data, errors, result = alignment_case()
    # every level 2 mV under ref_c on the kicked input, which the comparator
    # with a -4 mV kicked offset still reads as a one
    waves = {"in_c": np.full_like(t, 1.298), "ref_c": waves["ref_c"]}
    errors[:] = 0
    errors[:, 1::3] = 1
    assert lane_figures.error_alignment(t, waves, instants, index, data, errors, result,
                                        warmup=0, comparator=Comparator(0.9, -4e-3, 0.0)) == 0
    mismatches = lane_figures.error_alignment(t, waves, instants, index, data, errors, result,
                                              warmup=0, comparator=Comparator(0.9, 4e-3, 0.0))
    assert mismatches == index.size


@pytest.mark.parametrize("offset_v, decides", [(-6e-3, 0), (6e-3, 1)])
def test_error_bits_are_judged_with_the_comparator_s_own_offset(offset_v, decides):
    t, waves, instants, index, data, errors, result = alignment_case()
    # every sample 3 mV above the kicked shift on the undisturbed input: the
    # comparator's own offset puts its decision point 3 mV above or 9 mV below
    comparator = Comparator(0.9, -4e-3, offset_v)
    waves = {"in_c": np.full_like(t, 1.30 - 4e-3 + 0.9 * 3e-3), "ref_c": waves["ref_c"]}
    errors[:] = 0
    errors[:, 1::3] = decides
    assert lane_figures.error_alignment(t, waves, instants, index, data, errors, result,
                                        warmup=0, comparator=comparator) == 0
    errors[:, 1::3] = 1 - decides
    assert lane_figures.error_alignment(t, waves, instants, index, data, errors, result,
                                        warmup=0, comparator=comparator) == index.size


def test_samples_within_the_band_of_the_decision_point_are_not_checked():
    t, waves, instants, index, data, errors, result = alignment_case()
    # 1 mV above the point of a comparator with a 6 mV offset
    comparator = Comparator(0.9, -4e-3, -6e-3)
    waves = {"in_c": np.full_like(t, 1.30 + comparator.point_v + 0.9e-3), "ref_c": waves["ref_c"]}
    with pytest.raises(MeasurementError):
        lane_figures.error_alignment(t, waves, instants, index, data, errors, result, warmup=0,
                                     comparator=comparator)


def test_error_bits_one_word_late_are_mostly_wrong():
    t, waves, instants, index, data, errors, result = alignment_case()
    late = np.roll(errors, 1, axis=0)
    mismatches = lane_figures.error_alignment(t, waves, instants, index, data, late, result, warmup=0)
    assert mismatches > 10


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def test_missing_data_file_fails(tmp_path):
    sent = tmp_path / "sent.txt"
    sent.write_text("0101\n")
    code = lane_figures.main(["--data", str(tmp_path / "none.dat"), "--sent", str(sent),
                              "--warmup", "32", "--ui", "5e-10", "--vdd", "1.8",
                              "--vddq", "1.8", "--reset", "8e-9", "--pulse", "p.json",
                              "--strobe", "s.json", "--codes", "c.json",
                              "--aperture", "a.json"])
    assert code == 2


def test_an_aperture_record_without_the_comparators_offsets_fails(tmp_path, capsys):
    names = len(lane_figures.NAMES)
    (tmp_path / "lane.dat").write_text("".join(
        " ".join(f"{row * 1e-12:.3e} 0.5" for _ in range(names)) + "\n" for row in range(2)))
    (tmp_path / "sent.txt").write_text("0101\n")
    for name in ("p.json", "s.json", "c.json"):
        (tmp_path / name).write_text("{}")
    (tmp_path / "a.json").write_text(json.dumps({
        "even_data_s": 2e-11, "aperture_s": {"ep": 2e-11, "en": 2e-11, "ec": 2e-11},
        "gain": {"ep": 0.87, "en": 0.87, "ec": 0.88},
        "kicked_offset_v": {"ep": -3.6e-3, "en": -3.6e-3, "ec": -2.5e-3}}))
    code = lane_figures.main(["--data", str(tmp_path / "lane.dat"),
                              "--sent", str(tmp_path / "sent.txt"),
                              "--warmup", "32", "--ui", "5e-10", "--vdd", "1.8",
                              "--vddq", "1.8", "--reset", "8e-9",
                              "--pulse", str(tmp_path / "p.json"),
                              "--strobe", str(tmp_path / "s.json"),
                              "--codes", str(tmp_path / "c.json"),
                              "--aperture", str(tmp_path / "a.json")])
    assert code == 2
    assert "offset" in capsys.readouterr().err


def test_garbled_data_file_fails(tmp_path):
    data = tmp_path / "lane.dat"
    data.write_text("0 1 2\nnot numbers\n")
    sent = tmp_path / "sent.txt"
    sent.write_text("0101\n")
    code = lane_figures.main(["--data", str(data), "--sent", str(sent),
                              "--warmup", "32", "--ui", "5e-10", "--vdd", "1.8",
                              "--vddq", "1.8", "--reset", "8e-9", "--pulse", "p.json",
                              "--strobe", "s.json", "--codes", "c.json",
                              "--aperture", "a.json"])
    assert code == 2
