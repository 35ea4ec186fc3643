# ------------------------------------------------------------------------------
# test_model_blockrun.py : block-run results to model inputs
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

from coeffshift.inputs import InputError, load_dac, load_pulse, load_strobe  # noqa: E402
from coeffshift.pulse import Pulse  # noqa: E402
from coeffshift.synthetic import pulse_from_taps  # noqa: E402

TAPS = 1e-3 * np.array([2.0, 8.0, 140.0, 40.0, 25.0, 15.0, 10.0, 6.0, 4.0])
LEAD = 4e-9


def run(*args):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "model"))
    return subprocess.run([sys.executable, "-m", "coeffshift.blockrun", *map(str, args)],
                          capture_output=True, text=True, env=env, timeout=60)


def write_pulse_run(path):
    record = pulse_from_taps(TAPS, -2)
    t = record.t + LEAD
    keep = t >= 0
    # ngspice repeats a time point at some breakpoints
    t = np.insert(t[keep], 10, t[keep][10])
    v = np.insert(record.v_lone_one[keep], 10, record.v_lone_one[keep][10])
    path.write_text("".join(f" {a:.9e}  {b:.9e}\n" for a, b in zip(t, v)))
    return record


def pulse_args(data, out, zeros, ones):
    return ("pulse", "--data", data, "--start", LEAD, "--ui", 500e-12, "--vddq", 1.8,
            "--zeros", zeros, "--ones", ones, "--out", out)


def test_pulse_run_becomes_pulse_json(tmp_path):
    record = write_pulse_run(tmp_path / "pulse.dat")
    process = run(*pulse_args(tmp_path / "pulse.dat", tmp_path / "pulse.json",
                              record.v_zeros, record.v_ones))
    assert process.returncode == 0, process.stderr
    pulse = Pulse.from_record(load_pulse(tmp_path / "pulse.json"))
    assert pulse.tap(1.6e-9, 0) == pytest.approx(0.140, abs=1e-6)
    assert pulse.tap(1.6e-9, 1) == pytest.approx(0.040, abs=1e-6)
    assert pulse.t[0] == pytest.approx(record.t[0], abs=1e-15)


def test_pulse_run_with_wrong_levels_fails(tmp_path):
    record = write_pulse_run(tmp_path / "pulse.dat")
    process = run(*pulse_args(tmp_path / "pulse.dat", tmp_path / "pulse.json",
                              record.v_zeros - 0.05, record.v_ones))
    assert process.returncode == 2 and "sum rule" in process.stderr


def test_garbled_pulse_run_fails(tmp_path):
    (tmp_path / "pulse.dat").write_text("0 1.3\n1e-12 1.3 5\n")
    process = run(*pulse_args(tmp_path / "pulse.dat", tmp_path / "pulse.json", 1.3, 1.8))
    assert process.returncode == 2
    process = run(*pulse_args(tmp_path / "absent.dat", tmp_path / "pulse.json", 1.3, 1.8))
    assert process.returncode == 2


SETTLE_ARGS = ("--settle-tau", 83e-9, "--settle-up-tail", 207e-9, 0.24,
               "--settle-down-tail", 83e-9, 0.0, "--settle-half-lsb", 855e-9)


def test_dac_levels_become_dac_json(tmp_path):
    lines = "".join(f"{code} {1.8 - 0.003 * code:.6f}\n" for code in reversed(range(256)))
    (tmp_path / "levels.txt").write_text(lines)
    process = run("dac", "--levels", tmp_path / "levels.txt", "--vddq", 1.8,
                  "--out", tmp_path / "dac.json", *SETTLE_ARGS)
    assert process.returncode == 0, process.stderr
    record = load_dac(tmp_path / "dac.json")
    assert record.below_vddq[100] == pytest.approx(0.300)
    assert (record.settle_tau, record.settle_half_lsb) == (83e-9, 855e-9)
    assert (record.up_tail_tau, record.up_tail_fraction) == (207e-9, 0.24)
    assert (record.down_tail_tau, record.down_tail_fraction) == (83e-9, 0.0)


def test_dac_levels_with_a_code_missing_fail(tmp_path):
    lines = "".join(f"{code} {1.8 - 0.003 * code:.6f}\n" for code in range(255))
    (tmp_path / "levels.txt").write_text(lines)
    assert run("dac", "--levels", tmp_path / "levels.txt", "--vddq", 1.8,
               "--out", tmp_path / "dac.json", *SETTLE_ARGS).returncode == 2


@pytest.mark.parametrize("change", [
    lambda record: record.pop("settle_tau_s"),
    lambda record: record.pop("settle_half_lsb_s"),
    lambda record: record.update(settle_tau_s="83 ns"),
    lambda record: record.update(settle_tau_s=-83e-9),
    lambda record: record.pop("settle_down_tail_fraction"),
    lambda record: record.update(settle_up_tail_tau_s=0.0),
    lambda record: record.update(settle_up_tail_fraction=1.5),
    lambda record: record.update(settle_half_lsb_s=float("nan")),
])
def test_dac_json_with_missing_or_garbled_settling_fails(tmp_path, change):
    lines = "".join(f"{code} {1.8 - 0.003 * code:.6f}\n" for code in range(256))
    (tmp_path / "levels.txt").write_text(lines)
    run("dac", "--levels", tmp_path / "levels.txt", "--vddq", 1.8,
        "--out", tmp_path / "dac.json", *SETTLE_ARGS)
    record = json.loads((tmp_path / "dac.json").read_text())
    change(record)
    (tmp_path / "dac.json").write_text(json.dumps(record))
    with pytest.raises(InputError):
        load_dac(tmp_path / "dac.json")


def test_strobe_edges_become_strobe_json(tmp_path):
    lines = "".join(f"{code} {1.3e-9 + 10e-12 * code:.6e}\n" for code in range(64))
    (tmp_path / "edges.txt").write_text(lines)
    process = run("strobe", "--edges", tmp_path / "edges.txt", "--ui", 500e-12,
                  "--out", tmp_path / "strobe.json")
    assert process.returncode == 0, process.stderr
    record = load_strobe(tmp_path / "strobe.json")
    assert record.clk_even_rise[63] == pytest.approx(1.93e-9)
    text = json.loads((tmp_path / "strobe.json").read_text())
    assert text["codes"] == list(range(64))


def test_strobe_edges_garbled_fail(tmp_path):
    (tmp_path / "edges.txt").write_text("0 1e-9\n1 x\n")
    assert run("strobe", "--edges", tmp_path / "edges.txt", "--ui", 500e-12,
               "--out", tmp_path / "strobe.json").returncode == 2
