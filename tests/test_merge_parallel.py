# ------------------------------------------------------------------------------
# test_merge_parallel.py : parallel fingers of an extracted netlist
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import merge_parallel  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def values(fields):
    return dict(field.split("=") for field in fields[6:])


def test_fingers_merge_with_turned_junctions():
    text = "\n".join([
        ".subckt t d g s vss",
        f"X0 d g s vss {NFET} ad=1 pd=4 as=3 ps=8 w=0.42 l=8",
        f"X1 s g d vss {NFET} ad=5 pd=12 as=7 ps=16 w=0.42 l=8",
        f"X2 d g s vss {NFET} ad=1 pd=4 as=3 ps=8 w=0.42 l=8",
        "C0 d vss 1e-15",
        ".ends t",
    ])
    merged, kept = merge_parallel.merge(text)
    assert kept == 1
    (device,) = devices(merged)
    assert device[1:5] == ["d", "g", "s", "vss"]
    got = values(device)
    assert got["m"] == "3" and got["mult"] == "3"
    # X1 is turned: its as=7 is the kept device's drain side
    assert float(got["ad"]) == pytest.approx((1 + 7 + 1) / 3)
    assert float(got["as"]) == pytest.approx((3 + 5 + 3) / 3)
    assert float(got["pd"]) == pytest.approx((4 + 16 + 4) / 3)
    assert "C0 d vss 1e-15" in merged


def test_scale_suffixes():
    text = f"X0 d g s vss {NFET} ad=0.1 pd=1.5k as=2 ps=3 w=0.42 l=8\nX1 d g s vss {NFET} ad=0.1 pd=500 as=2 ps=3 w=0.42 l=8\n"
    merged, _ = merge_parallel.merge(text)
    assert float(values(devices(merged)[0])["pd"]) == pytest.approx(1000)


def test_different_gate_size_or_bulk_stay_apart():
    text = "\n".join([
        f"X0 d g1 s vss {NFET} w=0.42 l=0.15",
        f"X1 d g2 s vss {NFET} w=0.42 l=0.15",
        f"X2 d g1 s vss {NFET} w=0.84 l=0.15",
        f"X3 d g1 s vdd {NFET} w=0.42 l=0.15",
        f"X4 d g1 out vss {NFET} w=0.42 l=0.15",
    ])
    merged, kept = merge_parallel.merge(text)
    assert kept == 5
    assert all(values(device)["m"] == "1" for device in devices(merged))


def test_continuation_lines_and_other_elements():
    text = f"X0 d g s vss {NFET}\n+ w=1 l=0.15\nX5 vddq out vss sky130_fd_pr__res_high_po w=1 l=34\n"
    merged, kept = merge_parallel.merge(text)
    assert kept == 1
    assert "X5 vddq out vss sky130_fd_pr__res_high_po w=1 l=34" in merged


@pytest.mark.parametrize("line", [
    f"X0 d g s vss {NFET} w=0.42 l=oops",
    f"X0 d g s vss {NFET} w=0.42",
    f"X0 d g s vss {NFET} w=0.42 l=8 m=2",
    f"X0 d g s vss {NFET} w=0.42 l=8 stray",
])
def test_garbled_lines_fail(line):
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(line + "\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        merge_parallel.main(["merge_parallel.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
