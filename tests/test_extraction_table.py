# ------------------------------------------------------------------------------
# test_extraction_table.py : schematic against extracted table
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import extraction_table  # noqa: E402


def write(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text(text)


def spec_tree(root, ctoq, offsets, tau, margin):
    for corner in extraction_table.CORNERS:
        write(root / "slicer" / corner, f"ctoq_ps = {ctoq}\ncpu_s = 1\n")
        write(root / "dac" / corner, f"lsb_mv = 3\nsettle_tau_ns = {tau}\n")
        write(root / "lane" / corner, f"vmargin_mv = {margin}\nbit_errors = 0\n")
        for index, (p, n) in enumerate(offsets, 1):
            write(root / "trim" / f"{corner}_sample_{index}",
                  f"raw_offset_p_mv = {p}\nraw_offset_n_mv = {n}\n")
    return root


def test_offsets_known_rms_and_worst_either_sign(tmp_path):
    spec = spec_tree(tmp_path / "a", 150, [(3.0, -4.0)], 80, 70)
    rms, worst, count = extraction_table.offsets(spec, "tt")
    assert rms == pytest.approx(12.5 ** 0.5)
    assert worst == 4.0 and count == 1
    spec = spec_tree(tmp_path / "b", 150, [(-4.0, 3.0)], 80, 70)
    assert extraction_table.offsets(spec, "tt")[1] == 4.0


def test_rows_keep_schematic_first(tmp_path):
    schematic = spec_tree(tmp_path / "s", 140.0, [(1.0, 1.0)], 80.0, 70.0)
    extracted = spec_tree(tmp_path / "e", 160.0, [(2.0, 2.0)], 90.0, 65.0)
    table = extraction_table.rows(schematic, extracted)
    assert table[0][1][0] == 140.0 and table[0][2][0] == 160.0
    assert table[0][1][5] == 70.0 and table[0][2][5] == 65.0
    assert "140.0 / 160.0" in extraction_table.render(table)


def test_missing_log_fails(tmp_path):
    spec = spec_tree(tmp_path / "s", 140, [(1, 1)], 80, 70)
    (spec / "lane" / "ss_hot" / "command.log").unlink()
    with pytest.raises(SystemExit):
        extraction_table.rows(spec, spec)


def test_garbled_figure_fails(tmp_path):
    spec = spec_tree(tmp_path / "s", 140, [(1, 1)], 80, 70)
    write(spec / "slicer" / "tt", "ctoq_ps = failed\n")
    with pytest.raises(SystemExit):
        extraction_table.rows(spec, spec)
