# ------------------------------------------------------------------------------
# test_model_train.py : training sequence and the command-line entry
# ------------------------------------------------------------------------------

import json
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from coeffshift.inputs import StrobeRecord, load_dac, load_pulse, load_strobe  # noqa: E402
from coeffshift.pulse import Pulse  # noqa: E402
from coeffshift.synthetic import pulse_from_taps, record_json  # noqa: E402
from coeffshift.tail import load_table  # noqa: E402
from coeffshift.tail_lms import TailRegisters  # noqa: E402
from coeffshift.thresholds import Dac  # noqa: E402
from coeffshift.training import (Settings, TrainingError, error_free_window,  # noqa: E402
                                 train)

SYNTHETIC = ROOT / "tests" / "cases" / "synthetic"
CORNER_TT = ROOT / "tests" / "cases" / "corner_tt"
SHORT = Settings(first_words=2048, second_words=2048)
LINE = re.compile(r"^[a-z0-9_]+ = -?[0-9]+(\.[0-9]+)?$")


def inputs(folder=SYNTHETIC):
    return (Pulse.from_record(load_pulse(folder / "pulse.json")),
            load_strobe(folder / "strobe.json"),
            Dac.from_record(load_dac(folder / "dac.json")))


def run(*args):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "model"))
    return subprocess.run([sys.executable, "-m", "coeffshift.train", *map(str, args)],
                          capture_output=True, text=True, env=env, timeout=120)


def run_files(tmp_path, pulse=SYNTHETIC / "pulse.json", strobe=SYNTHETIC / "strobe.json",
              dac=SYNTHETIC / "dac.json", *extra):
    return run("--pulse", pulse, "--strobe", strobe, "--dac", dac,
               "--out", tmp_path / "codes.json", *extra)


# ------------------------------------------------------------------------------
# Strobe scan
# ------------------------------------------------------------------------------

def test_window_is_the_longest_error_free_run():
    assert error_free_window([3, 0, 0, 1, 0, 0, 0, 2]) == (4, 6)
    assert error_free_window([0, 0, 0, 1, 0, 0, 2]) == (0, 2)
    assert error_free_window([1, 0, 0, 1, 0, 0]) == (1, 2)
    assert error_free_window([2, 1, 0]) == (2, 2)
    assert error_free_window([1, 1]) is None


def test_trained_code_sits_at_the_eye_centre():
    pulse, strobe, dac = inputs()
    result = train(pulse, strobe, dac, settings=SHORT)
    window = result.scans[-1].window
    assert result.dly_code == (window[0] + window[1]) // 2
    assert window[1] - window[0] >= 20
    # The synthetic strobe puts the cursor's peak near code 28 to 31
    assert abs(result.tau - pulse.peak_phase()) < 0.1 * pulse.ui


def test_instant_one_ui_later_samples_the_next_bit():
    pulse, strobe, dac = inputs()
    later = StrobeRecord(strobe.ui, strobe.clk_even_rise + strobe.ui)
    first = train(pulse, strobe, dac, settings=SHORT)
    second = train(pulse, later, dac, settings=SHORT)
    assert second.dly_code == first.dly_code
    assert (first.shift, second.shift) == (0, 1)
    assert second.tau == pytest.approx(first.tau, abs=1e-15)
    assert second.codes == first.codes


def test_offsets_are_trimmed_out():
    pulse, strobe, dac = inputs()
    offsets = {"ep": 0.006, "en": -0.006, "op": 0.003, "on": -0.003, "ec": 0.015}
    result = train(pulse, strobe, dac, offsets, settings=SHORT)
    assert result.trims["ep"] == 2 and result.trims["en"] == -2 and result.trims["ec"] == 5
    assert result.failed == []


def test_closed_eye_fails_training():
    # Cursor 60 mV against 190 mV of other ISI
    taps = 1e-3 * np.array([30.0, 60.0, 40.0, 50.0, 40.0, 30.0])
    pulse = Pulse.from_record(pulse_from_taps(taps, -1))
    _, strobe, dac = inputs()
    with pytest.raises(TrainingError):
        train(pulse, strobe, dac, settings=SHORT)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def synthetic_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("train")
    process = run_files(folder)
    return process, json.loads((folder / "codes.json").read_text())


def test_command_prints_only_figures(synthetic_run):
    process, _ = synthetic_run
    assert process.returncode == 0, process.stderr
    lines = process.stdout.splitlines()
    assert lines and all(LINE.match(line) for line in lines)
    names = {line.split(" = ")[0] for line in lines}
    for name in ("model_h1_settle_words", "model_h1_error_lsb", "model_timing_margin_ui",
                 "model_vmargin_mv", "model_dly_code"):
        assert name in names
    assert "estimate" in process.stderr


def test_command_gives_the_known_answers_of_the_synthetic_case(synthetic_run):
    # The model is deterministic, so these are its exact figures on the
    # synthetic case: 140 mV cursor and 40 mV h1 at the 1.6 ns design phase,
    # sampled by the trained code 31 at 1625.8 ps, where h1 is 12.80 LSB.
    process, _ = synthetic_run
    figures = figures_of(process)
    assert figures["model_dly_code"] == 31
    assert figures["model_sample_phase_ps"] == pytest.approx(1625.8030, abs=1e-3)
    assert figures["model_h1_target_lsb"] == pytest.approx(12.8041, abs=1e-4)
    assert figures["model_h1_code"] == 12
    assert figures["model_h1_settle_words"] == 882
    assert figures["model_h1_error_lsb"] == pytest.approx(1.2469, abs=1e-4)
    assert figures["model_vref_code"] == 82
    assert figures["model_dlev_mv"] == pytest.approx(141.0, abs=1e-4)
    assert figures["model_cursor_mv"] == pytest.approx(141.5748, abs=1e-4)
    assert figures["model_vmargin_mv"] == pytest.approx(76.9639, abs=1e-3)
    assert figures["model_timing_margin_ui"] == pytest.approx(0.6530, abs=1e-4)


def test_synthetic_case_settles_on_its_post_cursor_and_levels(synthetic_run):
    # h1 on one of the two codes either side of the post-cursor, both levels
    # within a code of the cursor and Vref within a code of the midpoint
    process, codes = synthetic_run
    figures = figures_of(process)
    target = figures["model_h1_target_lsb"]
    assert int(np.floor(target)) <= codes["h1_code"] <= int(np.ceil(target))
    assert abs(figures["model_dlev_mv"] - figures["model_cursor_mv"]) <= figures["model_lsb_mv"]
    assert abs(figures["model_vref_error_mv"]) <= figures["model_lsb_mv"]


def test_codes_file_is_consistent(synthetic_run):
    _, codes = synthetic_run
    trim = codes["trim"]
    vref, h1, one = codes["vref_code"], codes["h1_code"], codes["one_code"]
    assert codes["thr_code_ep"] == vref - h1 + trim["ep"]
    assert codes["thr_code_en"] == vref + h1 + trim["en"]
    assert codes["thr_code_op"] == vref - h1 + trim["op"]
    assert codes["thr_code_on"] == vref + h1 + trim["on"]
    # Error slicers at the one level after a one, L = Vref + one + h1
    centre = vref - one - h1
    assert codes["thr_code_ec"] == centre + trim["ec"]
    assert codes["thr_code_el"] == centre + 8 + trim["el"]
    assert codes["thr_code_eh"] == centre - 8 + trim["eh"]
    assert codes["vcal_code"] == vref
    assert 0 <= codes["dly_code"] < 64
    for name, value in codes.items():
        if name.startswith("thr_code_"):
            assert isinstance(value, int) and 0 <= value <= 255


def test_missing_input_exits_non_zero(tmp_path):
    process = run_files(tmp_path, pulse=tmp_path / "absent.json")
    assert process.returncode == 2 and "absent.json" in process.stderr
    assert process.stdout == ""


def test_garbled_input_exits_non_zero(tmp_path):
    garbled = tmp_path / "dac.json"
    garbled.write_text((SYNTHETIC / "dac.json").read_text()[:-40])
    assert run_files(tmp_path, dac=garbled).returncode == 2

    record = json.loads((SYNTHETIC / "strobe.json").read_text())
    record["clk_even_rise_s"] = record["clk_even_rise_s"][:-1]
    short = tmp_path / "strobe.json"
    short.write_text(json.dumps(record))
    assert run_files(tmp_path, strobe=short).returncode == 2

    record = json.loads((SYNTHETIC / "pulse.json").read_text())
    record["v_lone_one"][5] = "x"
    text = tmp_path / "pulse.json"
    text.write_text(json.dumps(record))
    assert run_files(tmp_path, pulse=text).returncode == 2


def test_pulse_breaking_the_sum_rule_exits_non_zero(tmp_path):
    record = json.loads((SYNTHETIC / "pulse.json").read_text())
    record["v_zeros"] -= 0.05
    broken = tmp_path / "pulse.json"
    broken.write_text(json.dumps(record))
    process = run_files(tmp_path, pulse=broken)
    assert process.returncode == 2 and "sum rule" in process.stderr


def test_closed_eye_exits_with_training_failure(tmp_path):
    taps = 1e-3 * np.array([30.0, 60.0, 40.0, 50.0, 40.0, 30.0])
    closed = tmp_path / "pulse.json"
    closed.write_text(json.dumps(record_json(pulse_from_taps(taps, -1))))
    process = run_files(tmp_path, pulse=closed)
    assert process.returncode == 3 and "no error-free window" in process.stderr


def test_settings_are_the_register_defaults():
    settings = Settings()
    assert settings.registers.error_offset == 8
    assert settings.registers.step_exponent == -5
    assert (settings.registers.block_words, settings.registers.drop_words) == (256, 96)
    assert (settings.first_words, settings.second_words) == (8192, 16384)


def figures_of(result):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in result.stdout.splitlines()}


@pytest.mark.parametrize("gain, shift_mv, offset_mv", [(0.5, 0.0, 0.0), (0.8, -3.0, 0.0),
                                                      (0.8, -3.0, 1.5), (0.8, 3.0, -1.5)])
def test_comparator_file_scales_only_the_margin(tmp_path, gain, shift_mv, offset_mv):
    comparator = tmp_path / "aperture.json"
    comparator.write_text(json.dumps({
        "even_data_s": 0.0, "aperture_s": {"ep": 0.0, "en": 0.0},
        "gain": {"ep": gain, "en": gain},
        "kicked_offset_v": {"ep": shift_mv * 1e-3, "en": shift_mv * 1e-3},
        "offset_v": {"ep": offset_mv * 1e-3, "en": offset_mv * 1e-3}}))
    plain = run_files(tmp_path)
    seen = run_files(tmp_path, SYNTHETIC / "pulse.json", SYNTHETIC / "strobe.json",
                     SYNTHETIC / "dac.json", "--comparator", comparator)
    assert plain.returncode == 0 and seen.returncode == 0
    before, after = figures_of(plain), figures_of(seen)
    assert after["model_vmargin_input_mv"] == pytest.approx(before["model_vmargin_mv"])
    # the synthetic eye's worst bit is a one, which an offset of either sign
    # moves by its own size and a kicked shift does not move at all
    assert after["model_vmargin_mv"] == pytest.approx(
        gain * (before["model_vmargin_mv"] + offset_mv), abs=0.05)
    assert after["model_h1_code"] == before["model_h1_code"]


def test_garbled_comparator_file_exits_non_zero(tmp_path):
    comparator = tmp_path / "aperture.json"
    comparator.write_text(json.dumps({"gain": {"ep": -1.0, "en": 1.0}}))
    result = run_files(tmp_path, SYNTHETIC / "pulse.json", SYNTHETIC / "strobe.json",
                       SYNTHETIC / "dac.json", "--comparator", comparator)
    assert result.returncode == 2


# ------------------------------------------------------------------------------
# Training with the tail
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def tail_training():
    pulse, strobe, dac = inputs(CORNER_TT)
    table = load_table(CORNER_TT / "tail.json")
    return pulse, table, train(pulse, strobe, dac, tail=table)


def test_tail_sequence_runs_on_from_the_second_adaptation(tail_training):
    _, _, result = tail_training
    trace = result.trace
    settings, registers = Settings(), TailRegisters()
    assert len(trace.amp) == len(trace.pole) == len(trace.h1)
    assert trace.search == settings.first_words + settings.second_words
    assert 8 * 384 <= trace.last - trace.search < registers.timeout_words
    assert len(trace.h1) - trace.last == registers.words

    # the training start clears the tail, the search starts it at its preset,
    # and the LMS is held through the search
    assert set(trace.amp[:trace.search]) == {0}
    assert trace.amp[trace.search] >> 9 in (23, 24, 25)
    for name in ("h1", "one", "zero", "vref"):
        values = getattr(trace, name)
        assert set(values[trace.search - 1:trace.last]) == {values[trace.search - 1]}
        assert len(set(values[trace.last:])) > 1 or name == "vref"

    # every pole code in turn, each from the preset, then the chosen one
    poles = trace.pole[trace.search:trace.last]
    assert [p for i, p in enumerate(poles) if i == 0 or p != poles[i - 1]][:8] == list(range(8))
    assert set(trace.pole[trace.last:]) == {result.pole_code}


def test_tail_amplitude_follows_the_post_cursors(tail_training):
    # at tt the pulse's taps from h2 on fit 21.7 mV at the chosen pole; a
    # wrong sign would drive the code to 0 and a factor of 2 miss by half
    pulse, table, result = tail_training
    amplitude = result.tail_code * table["lsb_v"][result.pole_code]
    fit = [pulse.tap(result.tau, k) for k in range(2, 5)]
    assert fit[0] > 0.015
    assert 0.7 * fit[0] < amplitude < 1.3 * fit[0]


def test_tail_none_trains_the_tail_to_nothing():
    folder = ROOT / "tests" / "cases" / "tail_none"
    pulse, strobe, dac = inputs(folder)
    result = train(pulse, strobe, dac, tail=load_table(folder / "tail.json"))
    assert result.tail_code <= 2


def test_command_trains_and_prints_the_tail(tmp_path):
    process = run_files(tmp_path, CORNER_TT / "pulse.json", CORNER_TT / "strobe.json",
                        CORNER_TT / "dac.json", "--tail", CORNER_TT / "tail.json",
                        "--trace", tmp_path / "trace.json")
    assert process.returncode == 0, process.stderr
    assert "tail weight g_t = 1 (stand-in)" in process.stderr
    figures = figures_of(process)
    for name in ("model_tail_code", "model_pole_code", "model_tail_mv", "model_vmargin_tail_mv",
                 "model_vmargin_mv", "model_h1_settle_words", "model_h1_error_lsb"):
        assert name in figures
    assert figures["model_vmargin_tail_mv"] > figures["model_vmargin_mv"] + 10.0
    trace = json.loads((tmp_path / "trace.json").read_text())
    assert len(trace["tail_code"]) == len(trace["h1_lsb"]) == len(trace["pole_code"])
    assert trace["tail_code"][-1] == pytest.approx(figures["model_tail_code"], abs=1.0)


def test_garbled_tail_table_exits_non_zero(tmp_path):
    record = json.loads((CORNER_TT / "tail.json").read_text())
    record["r"][3] = 1.5
    garbled = tmp_path / "tail.json"
    garbled.write_text(json.dumps(record))
    process = run_files(tmp_path, CORNER_TT / "pulse.json", CORNER_TT / "strobe.json",
                        CORNER_TT / "dac.json", "--tail", garbled)
    assert process.returncode == 2 and "tail.json" in process.stderr
    process = run_files(tmp_path, CORNER_TT / "pulse.json", CORNER_TT / "strobe.json",
                        CORNER_TT / "dac.json", "--tail", tmp_path / "absent.json")
    assert process.returncode == 2
