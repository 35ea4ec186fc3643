# ------------------------------------------------------------------------------
# test_reference_cpu.py : delay read from the reference deck's output
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import reference_cpu  # noqa: E402


def test_delay_read_from_its_line():
    output = "Note: x\nreference_delay_s = 2.1957E-09\nngspice-45 done\n"
    assert reference_cpu.delay_of(output) == pytest.approx(2.1957e-9, rel=1e-9)


@pytest.mark.parametrize("delay", ["1.0E-09", "4.4E-09"])
def test_delay_off_the_chain_fails(delay):
    # half and twice the chain's delay
    with pytest.raises(reference_cpu.ReferenceError):
        reference_cpu.delay_of(f"reference_delay_s = {delay}\n")


@pytest.mark.parametrize("output", ["", "reference_delay_s = failed\n",
                                    "reference_delay_s = 2e-9\nreference_delay_s = 2e-9\n"])
def test_missing_or_garbled_output_fails(output):
    with pytest.raises(reference_cpu.ReferenceError):
        reference_cpu.delay_of(output)


def test_deck_without_placeholder_fails(tmp_path, monkeypatch):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.lib \"/nowhere\" tt\n.end\n", encoding="utf-8")
    root = tmp_path / "kit"
    (root / reference_cpu.MODELS).parent.mkdir(parents=True)
    (root / reference_cpu.MODELS).write_text("", encoding="utf-8")
    monkeypatch.setenv("PDK_ROOT", str(root))
    with pytest.raises(reference_cpu.ReferenceError):
        reference_cpu.run(deck, tmp_path / "work")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(reference_cpu.ReferenceError):
        reference_cpu.run(Path(__file__).resolve().parents[1] / "benches" / "reference.sp",
                          tmp_path / "work")
