# ------------------------------------------------------------------------------
# test_runs.py : run-folder readers and the training's trace file
# ------------------------------------------------------------------------------

import json
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from coeffshift import eye, logic  # noqa: E402
from coeffshift import train as train_command  # noqa: E402
from coeffshift.inputs import load_dac, load_pulse, load_strobe  # noqa: E402
from coeffshift.measure import MeasurementError  # noqa: E402
from coeffshift.pulse import Pulse  # noqa: E402
from coeffshift.runs import (Curves, applied_h1_lsb, bench_folder, noise_and_jitter,  # noqa: E402
                             read_codes, read_figures, read_supplies, read_trace,
                             settling_word)
from coeffshift.thresholds import CODE_MAX, Dac  # noqa: E402
from coeffshift.training import Settings, train  # noqa: E402

SYNTHETIC = ROOT / "tests" / "cases" / "synthetic"


def write(path, text):
    path.write_text(text, encoding="utf-8")
    return path


# ------------------------------------------------------------------------------
# command.log figures
# ------------------------------------------------------------------------------

def test_figures_are_read_by_name(tmp_path):
    log = write(tmp_path / "command.log",
                "model_h1_settle_words = 908\nmodel_vmargin_mv = -78.1817\n\n"
                "aperture_even_path_delay_s = 2.792727e-11\n")
    figures = read_figures(log)
    assert figures == {"model_h1_settle_words": 908.0, "model_vmargin_mv": -78.1817,
                       "aperture_even_path_delay_s": 2.792727e-11}


@pytest.mark.parametrize("text", [
    "model_vmargin_mv = 78.2\nrun.tcl: blocks failed: no aperture\n",
    "model_vmargin_mv = fast\n",
    "model_vmargin_mv = nan\n",
    "model_vmargin_mv = 1\nmodel_vmargin_mv = 2\n",
    "\n",
])
def test_garbled_command_log_fails(tmp_path, text):
    with pytest.raises(MeasurementError):
        read_figures(write(tmp_path / "command.log", text))


def test_missing_command_log_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_figures(tmp_path / "command.log")
    with pytest.raises(MeasurementError):
        bench_folder(tmp_path, "blocks", "tt")


def test_bench_folder_is_under_spec(tmp_path):
    folder = tmp_path / "spec" / "lane" / "ss_hot"
    folder.mkdir(parents=True)
    write(folder / "command.log", "bit_errors = 0\n")
    assert bench_folder(tmp_path, "lane", "ss_hot") == folder


# ------------------------------------------------------------------------------
# Noise and jitter of the estimate
# ------------------------------------------------------------------------------

def test_without_measured_noise_the_model_defaults_stand_and_say_so():
    noise, jitter, source = noise_and_jitter({"model_vmargin_mv": 70.0})
    assert noise == eye.NOISE_V and jitter == eye.JITTER_S
    assert source == "noise and jitter the model's defaults, not measured"


def test_measured_noise_and_jitter_replace_the_defaults():
    noise, jitter, source = noise_and_jitter({"slicer_noise_mv": 2.0, "clock_jitter_ps": 5.0})
    assert noise == pytest.approx(2e-3, rel=1e-12)
    assert jitter == pytest.approx(5e-12, rel=1e-12)
    assert "measured" in source and "default" not in source


def test_only_one_measured_keeps_the_other_default():
    noise, jitter, source = noise_and_jitter({"clock_jitter_ps": 1.5})
    assert noise == eye.NOISE_V and jitter == pytest.approx(1.5e-12)
    assert source == "jitter measured by blocks; noise the model's default, not measured"


@pytest.mark.parametrize("figures", [{"slicer_noise_mv": -0.5}, {"clock_jitter_ps": 0.0}])
def test_impossible_noise_or_jitter_fails(figures):
    with pytest.raises(MeasurementError):
        noise_and_jitter(figures)


# ------------------------------------------------------------------------------
# Learning curves
# ------------------------------------------------------------------------------

def linear_dac(lsb=3e-3, bow=None):
    below = lsb * np.arange(CODE_MAX + 1)
    if bow is not None:
        below = below + bow
    return Dac(1.8, below)


def curves(h1_codes, target, vref=83):
    h1 = np.asarray(h1_codes, dtype=float) + 0.5
    return Curves(h1, np.full(h1.size, 138.0), np.full(h1.size, vref + 0.25), target, 2)


def test_applied_h1_reads_the_dac_table():
    # 3 mV steps but for one code of 4.5 mV: h1 = 10 around Vref 83 spans codes 73..83
    bow = np.zeros(CODE_MAX + 1)
    bow[:74] -= 1.5e-3
    dac = linear_dac(bow=bow)
    applied = applied_h1_lsb(curves([9, 10, 11], 10.0), dac)
    lsb = dac.lsb
    assert applied == pytest.approx(np.array([9 * 3e-3, 10 * 3e-3 + 1.5e-3, 11 * 3e-3 + 1.5e-3])
                                    / lsb, rel=1e-9)


def test_settling_word_is_the_last_word_outside_the_band():
    # outside the -+2 LSB band up to word 5 and again at word 8
    codes = [0, 3, 6, 9, 7, 11, 12, 15, 12, 12, 12]
    dac = linear_dac()
    target = 12.0 * 3e-3 / dac.lsb
    assert settling_word(curves(codes, target), dac) == 8
    assert settling_word(curves(codes[:7] + [12] * 4, target), dac) == 5


def test_a_curve_that_never_settles_gives_its_length_plus_one():
    dac = linear_dac()
    assert settling_word(curves([0, 5, 30], 12.0), dac) == 4


def trace_record(**change):
    record = {"first_words": 2, "h1_lsb": [12.0, 13.5, 14.0], "dlev_mv": [120.0, 130.0, 138.0],
              "vref_code": [83.0, 83.0, 82.5], "h1_target_lsb": 13.7}
    record.update(change)
    return record


def test_trace_file_is_read_back(tmp_path):
    path = write(tmp_path / "trace.json", json.dumps(trace_record()))
    curves_read = read_trace(path)
    assert curves_read.h1_codes().tolist() == [12, 13, 14]
    assert curves_read.vref_codes().tolist() == [83, 83, 82]
    assert curves_read.words.tolist() == [1, 2, 3]
    assert curves_read.first_words == 2 and curves_read.h1_target_lsb == 13.7


@pytest.mark.parametrize("change", [
    {"h1_lsb": [12.0, 13.5]},
    {"dlev_mv": [120.0, float("nan"), 138.0]},
    {"first_words": 3},
    {"first_words": 1.5},
    {"h1_target_lsb": None},
])
def test_garbled_trace_file_fails(tmp_path, change):
    path = write(tmp_path / "trace.json", json.dumps(trace_record(**change)))
    with pytest.raises(MeasurementError):
        read_trace(path)


def test_missing_or_truncated_trace_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_trace(tmp_path / "trace.json")
    path = write(tmp_path / "trace.json", json.dumps(trace_record())[:-20])
    with pytest.raises(MeasurementError):
        read_trace(path)


# ------------------------------------------------------------------------------
# The logic's training writes trace.json
# ------------------------------------------------------------------------------

def logic_record(result):
    """The record that tb/logic_training.py writes, here from the model's own training."""
    trace = result.trace
    first, second = result.scans[0].window, result.scans[-1].window
    return {
        "status": {"train_done": 1},
        "accumulators": [result.state.h1, result.state.one, result.state.zero,
                         result.state.vref],
        "trace": [list(entry) for entry in zip(trace.h1, trace.one, trace.zero, trace.vref)],
        "dly_code": result.dly_code,
        "first_window": [first[0], first[1] - first[0] + 1],
        "window": list(second),
        "trims": result.trims,
        "cal_failed": result.failed,
        "first_words": result.first_words,
        "h1_preset": result.h1_preset,
        "codes": result.codes,
    }


def test_logic_training_writes_its_trace_beside_the_codes(tmp_path, monkeypatch):
    pulse = Pulse.from_record(load_pulse(SYNTHETIC / "pulse.json"))
    strobe = load_strobe(SYNTHETIC / "strobe.json")
    dac = Dac.from_record(load_dac(SYNTHETIC / "dac.json"))
    result = train(pulse, strobe, dac, settings=Settings(first_words=2048, second_words=2048))
    record = logic_record(result)
    monkeypatch.setattr(logic, "run", lambda *args: record)

    code = train_command.main(["--pulse", str(SYNTHETIC / "pulse.json"),
                               "--strobe", str(SYNTHETIC / "strobe.json"),
                               "--dac", str(SYNTHETIC / "dac.json"),
                               "--out", str(tmp_path / "codes.json"),
                               "--trace", str(tmp_path / "trace.json"), "--logic"])
    assert code == 0

    read = read_trace(tmp_path / "trace.json")
    h1 = np.array([entry[0] for entry in record["trace"]])
    assert read.h1.size == 4096 and read.first_words == 2048
    assert read.h1 == pytest.approx(h1 / 32)
    assert read.h1_codes().tolist() == (h1 >> 5).tolist()
    dlev = np.array([entry[1] + entry[2] for entry in record["trace"]]) / 64 * dac.lsb * 1e3
    assert read.dlev_mv == pytest.approx(dlev)

    figures = json.loads((tmp_path / "codes.json").read_text())["figures"]
    assert settling_word(read, dac) == figures["model_h1_settle_words"]
    assert read.h1_target_lsb == pytest.approx(figures["model_h1_target_lsb"])


# ------------------------------------------------------------------------------
# Supplies and codes
# ------------------------------------------------------------------------------

HEADER = "* ss_hot\n.temp 125\n.param vdd=1.71\n.param vddq=1.71\n"


def test_supplies_come_from_the_header(tmp_path):
    path = write(tmp_path / "header.spice", HEADER.replace("vddq=1.71", "vddq = 1.65"))
    assert read_supplies(path) == (1.71, 1.65)


@pytest.mark.parametrize("text", [
    "* ss_hot\n.param vdd=1.71\n",
    "* ss_hot\n.param vdd=1.71\n.param vddq=high\n",
    HEADER + ".param vdd=1.8\n",
])
def test_garbled_header_fails(tmp_path, text):
    with pytest.raises(MeasurementError):
        read_supplies(write(tmp_path / "header.spice", text))


def codes_record(**change):
    record = {"thr_code_ep": 65, "thr_code_en": 101, "thr_code_op": 65, "thr_code_on": 101,
              "thr_code_el": 27, "thr_code_ec": 19, "thr_code_eh": 11, "vcal_code": 83,
              "dly_code": 2, "h1_code": 18, "vref_code": 83,
              "thresholds_v": {"after_one_v": 1.604, "after_zero_v": 1.496},
              "sample_instant_s": 2.767e-9, "sample_phase_s": 1.267e-9,
              "margin_scan_mv": {"pattern": [-5.0, 40.0, 78.0, 41.0],
                                 "peak_distortion": [-9.0, 35.0, 79.0, 30.0]}}
    record.update(change)
    return record


def test_codes_file_is_read_back(tmp_path):
    codes = read_codes(write(tmp_path / "codes.json", json.dumps(codes_record())))
    assert codes.codes["dly_code"] == 2 and codes.codes["thr_code_en"] == 101
    assert codes.after_one_v == 1.604 and codes.after_zero_v == 1.496
    assert codes.scan_mv["pattern"][codes.codes["dly_code"]] == 78.0


@pytest.mark.parametrize("change", [
    {"dly_code": 4},
    {"h1_code": 18.5},
    {"thresholds_v": {"after_one_v": 1.496, "after_zero_v": 1.604}},
    {"margin_scan_mv": {"pattern": [1.0, 2.0, 3.0], "peak_distortion": [1.0, 2.0, 3.0, 4.0]}},
    {"sample_phase_s": None},
])
def test_garbled_codes_file_fails(tmp_path, change):
    with pytest.raises(MeasurementError):
        read_codes(write(tmp_path / "codes.json", json.dumps(codes_record(**change))))
