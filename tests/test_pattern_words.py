# ------------------------------------------------------------------------------
# test_pattern_words.py : the RTL generator's bits against the benches' PRBS7
# ------------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tb"))

import pattern_words  # noqa: E402
from coeffshift.prbs import prbs7  # noqa: E402

LANE_BITS = 192                 # warm-up, compared and drain bits of the lane bench


def tcl_prbs7(count, seed=0x7F):
    script = (f"source {ROOT / 'benches' / 'lib.tcl'}\n"
              f"puts [join [bench::prbs7 {count} {seed}] {{}}]\n")
    return subprocess.run(["tclsh"], input=script, capture_output=True, text=True,
                          check=True).stdout.strip()


def as_text(bits):
    return "".join(str(int(bit)) for bit in bits)


def test_generator_bits_equal_the_lane_bench_bits(tmp_path):
    bits = pattern_words.pattern_bits(tmp_path, LANE_BITS)
    assert len(bits) == LANE_BITS
    assert bits == tcl_prbs7(LANE_BITS)
    assert bits == as_text(prbs7(LANE_BITS))


def test_generator_follows_its_seed(tmp_path):
    bits = pattern_words.pattern_bits(tmp_path, 160, seed=0x35)
    assert bits == tcl_prbs7(160, 0x35)
    assert bits != tcl_prbs7(160)


def test_zero_seed_is_taken_as_0x7f(tmp_path):
    assert pattern_words.pattern_bits(tmp_path, 64, seed=0) == tcl_prbs7(64)


def test_a_failed_build_fails_loudly(tmp_path, monkeypatch, capsys):
    broken = tmp_path / "tree"
    (broken / "rtl").mkdir(parents=True)
    (broken / "tb").mkdir()
    (broken / "rtl" / "coeffshift_ctrl.sv").write_text("module coeffshift_ctrl (\n")
    (broken / "tb" / "coeffshift_pattern_tb.sv").write_text("module coeffshift_pattern_tb;\n")
    monkeypatch.setattr(pattern_words, "ROOT", broken)
    assert pattern_words.main([str(tmp_path / "build"), "32"]) == 1
    assert "pattern_words.py" in capsys.readouterr().err


@pytest.mark.parametrize("argv", [["build"], ["build", "16", "0x80"]])
def test_bad_arguments_are_refused(argv):
    assert pattern_words.main(argv) == 2
