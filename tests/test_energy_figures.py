# ------------------------------------------------------------------------------
# test_energy_figures.py : block energy extraction on known currents
# ------------------------------------------------------------------------------

import csv
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import energy_figures  # noqa: E402
from energy_figures import Feed  # noqa: E402
from coeffshift.measure import MeasurementError  # noqa: E402

BIT_RATE = 2e9
VOLTS = {"vdd": 1.8, "vddq": 1.7}


def grid(stop=20e-9, step=10e-12):
    return np.arange(0.0, stop + step / 2, step)


def source_current(t, amps):
    """i(vsource) of a source that delivers `amps` into the circuit."""
    return np.full_like(t, -amps)


# ------------------------------------------------------------------------------
# Feeds
# ------------------------------------------------------------------------------

def test_constant_currents_give_their_energy_a_bit():
    t = grid()
    feeds = [Feed("xeven", "slicer_pair", "vdd", "vvdd_xeven"),
             Feed("xeven", "slicer_pair", "vddq", "vvddq_xeven")]
    energies = energy_figures.feed_energies(
        t, [source_current(t, 2e-3), source_current(t, 1e-3)], feeds, VOLTS, 5e-9, 15e-9, BIT_RATE)
    # 3.6 mW and 1.7 mW at 2 Gb/s
    assert energies[0] == pytest.approx(1.8e-12, rel=1e-9)
    assert energies[1] == pytest.approx(0.85e-12, rel=1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_each_energy_stays_with_its_feed(order):
    t = grid()
    feeds = [Feed("xbias", "bias_gen", "vddq", "a"), Feed("xdqsrx", "dqs_rx", "vdd", "b")]
    amps = [0.5e-3, 4e-3]
    feeds = [feeds[i] for i in order]
    amps = [amps[i] for i in order]
    energies = energy_figures.feed_energies(
        t, [source_current(t, a) for a in amps], feeds, VOLTS, 5e-9, 15e-9, BIT_RATE)
    by_path = {feed.path: energy for feed, energy in zip(feeds, energies)}
    assert by_path["xbias"] == pytest.approx(0.5e-3 * 1.7 / BIT_RATE, rel=1e-9)
    assert by_path["xdqsrx"] == pytest.approx(4e-3 * 1.8 / BIT_RATE, rel=1e-9)


def test_only_the_window_counts():
    t = grid()
    inside = (t >= 5e-9) & (t <= 15e-9)
    current = np.where(inside, -3e-3, -1e-3)
    feeds = [Feed("xclkgen", "clk_gen", "vdd", "v")]
    energy, = energy_figures.feed_energies(t, [current], feeds, VOLTS, 5e-9, 15e-9, BIT_RATE)
    assert energy == pytest.approx(3e-3 * 1.8 / BIT_RATE, rel=1e-3)


def test_currents_of_the_wrong_sign_fail():
    t = grid()
    feeds = [Feed("xdelay", "dqs_delay", "vdd", "v")]
    with pytest.raises(MeasurementError):
        energy_figures.feed_energies(t, [-source_current(t, 1e-3)], feeds, VOLTS,
                                     5e-9, 15e-9, BIT_RATE)


def test_a_small_return_is_kept_with_its_sign_and_a_large_one_fails():
    t = grid()
    feeds = [Feed("xeven", "slicer_pair", "vdd", "a"), Feed("xcalp", "sky130_fd_pr__pfet_01v8", "vdd", "b")]
    energies = energy_figures.feed_energies(
        t, [source_current(t, 10e-3), source_current(t, -0.05e-3)], feeds, VOLTS,
        5e-9, 15e-9, BIT_RATE)
    assert energies[1] == pytest.approx(-0.05e-3 * 1.8 / BIT_RATE, rel=1e-9)
    with pytest.raises(MeasurementError):
        energy_figures.feed_energies(
            t, [source_current(t, 10e-3), source_current(t, -0.5e-3)], feeds, VOLTS,
            5e-9, 15e-9, BIT_RATE)


def test_a_current_missing_for_a_feed_fails():
    t = grid()
    feeds = [Feed("xbias", "bias_gen", "vddq", "a"), Feed("xvcal", "vcal_gen", "vdd", "b")]
    with pytest.raises(MeasurementError):
        energy_figures.feed_energies(t, [source_current(t, 1e-3)], feeds, VOLTS,
                                     5e-9, 15e-9, BIT_RATE)


def test_a_window_outside_the_record_fails():
    t = grid()
    feeds = [Feed("xbias", "bias_gen", "vddq", "a")]
    with pytest.raises(MeasurementError):
        energy_figures.feed_energies(t, [source_current(t, 1e-3)], feeds, VOLTS,
                                     5e-9, 25e-9, BIT_RATE)


# ------------------------------------------------------------------------------
# Breakdown
# ------------------------------------------------------------------------------

FEEDS = [Feed("xeven", "slicer_pair", "vdd", "a"),
         Feed("xeven", "slicer_pair", "vddq", "b"),
         Feed("xback.xmux_even", "dfe_mux", "vdd", "c"),
         Feed("xback.xdes_even", "deser4", "vdd", "d")]
ENERGIES = [2e-12, 1e-12, 0.25e-12, 0.75e-12]


def test_breakdown_sums_blocks_groups_and_supplies():
    _, total, out = energy_figures.breakdown(FEEDS, ENERGIES, 4e-12)
    assert total == pytest.approx(4e-12)
    assert out["xeven_vdd_pj_per_bit"] == pytest.approx(2.0)
    assert out["xeven_vddq_pj_per_bit"] == pytest.approx(1.0)
    assert "xback_xmux_even_vddq_pj_per_bit" not in out
    assert out["xeven_share_pct"] == pytest.approx(75.0)
    assert out["xback_xdes_even_share_pct"] == pytest.approx(18.75)
    assert out["xback_total_pj_per_bit"] == pytest.approx(1.0)
    assert out["sum_vdd_pj_per_bit"] == pytest.approx(3.0)
    assert out["sum_vddq_pj_per_bit"] == pytest.approx(1.0)
    assert out["sum_pj_per_bit"] == pytest.approx(4.0)
    assert out["sum_error_pct"] == pytest.approx(0.0)


@pytest.mark.parametrize("lane, error", [(3.2e-12, 25.0), (5e-12, -20.0)])
def test_sum_error_is_against_the_lane_with_its_sign(lane, error):
    _, _, out = energy_figures.breakdown(FEEDS, ENERGIES, lane)
    assert out["sum_error_pct"] == pytest.approx(error)


def test_a_lane_energy_of_zero_fails():
    with pytest.raises(MeasurementError):
        energy_figures.breakdown(FEEDS, ENERGIES, 0.0)


def test_table_rows_and_shares(tmp_path):
    rows, total, _ = energy_figures.breakdown(FEEDS, ENERGIES, 4e-12)
    path = tmp_path / "energy.csv"
    energy_figures.write_table(path, rows, total)
    with open(path, encoding="utf-8") as handle:
        table = list(csv.DictReader(handle))
    assert [row["block"] for row in table] == ["xeven", "xback.xmux_even", "xback.xdes_even"]
    assert table[0]["vddq_pj_per_bit"] == "1.0000"
    assert table[1]["vddq_pj_per_bit"] == ""
    assert table[2]["total_pj_per_bit"] == "0.7500"
    assert table[2]["share_pct"] == "18.75"


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def test_vectors_split_into_lane_signals_and_feed_currents():
    names = len(energy_figures.NAMES)
    vectors = [np.full(3, float(i)) for i in range(names + 2)]
    waves, currents = energy_figures.split_vectors(vectors, FEEDS[:2])
    assert waves["rx_clk"][0] == 0.0
    assert waves["clk_even"][0] == names - 1
    assert [c[0] for c in currents] == [names, names + 1]
    with pytest.raises(MeasurementError):
        energy_figures.split_vectors(vectors, FEEDS[:3])


def test_feeds_file_is_read_in_order(tmp_path):
    path = tmp_path / "feeds.txt"
    path.write_text("top ties vdd vvdd\nxback.xclkdiv clk_div vdd vvdd_xback_xclkdiv\n")
    feeds = energy_figures.read_feeds(path)
    assert feeds == [Feed("top", "ties", "vdd", "vvdd"),
                     Feed("xback.xclkdiv", "clk_div", "vdd", "vvdd_xback_xclkdiv")]


@pytest.mark.parametrize("text", ["", "xeven slicer_pair vdd\n", "xeven slicer_pair vtt vvtt\n",
                                  "xeven slicer_pair vdd a\nxeven slicer_pair vdd b\n"])
def test_garbled_feeds_file_fails(tmp_path, text):
    path = tmp_path / "feeds.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        energy_figures.read_feeds(path)


def test_missing_data_file_fails(tmp_path):
    feeds = tmp_path / "feeds.txt"
    feeds.write_text("xeven slicer_pair vdd a\n")
    code = energy_figures.main(["--data", str(tmp_path / "none.dat"), "--feeds", str(feeds),
                                "--sent", "s.txt", "--warmup", "32", "--ui", "5e-10",
                                "--vdd", "1.8", "--vddq", "1.8", "--reset", "8e-9",
                                "--pulse", "p.json", "--aperture", "a.json",
                                "--lane-energy", "6", "--table", str(tmp_path / "t.csv")])
    assert code == 2
