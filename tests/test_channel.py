# ------------------------------------------------------------------------------
# test_channel.py : channel model, pulse against S21, driver level
# ------------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import plot_channel as channel  # noqa: E402

STOP = 15e-9


@pytest.fixture(scope="module")
def responses():
    frequency, s21 = channel.s21()
    time_tran, pulse_tran = channel.pulse_transient(stop=STOP)
    time_fft, pulse_fft = channel.pulse_from_s21(frequency, s21)
    return frequency, s21, (time_tran, pulse_tran), (time_fft, pulse_fft)


# ------------------------------------------------------------------------------
# Pulse response against S21
# ------------------------------------------------------------------------------

def test_pulse_matches_s21(responses):
    _, _, tran, fft = responses
    assert channel.pulse_error(*tran, *fft, STOP) < 0.01


def test_comparison_sees_factor_of_two(responses):
    _, _, tran, (time_fft, pulse_fft) = responses
    assert channel.pulse_error(*tran, time_fft, 2.0 * pulse_fft, STOP) > 0.2
    assert channel.pulse_error(*tran, time_fft, 0.5 * pulse_fft, STOP) > 0.2


def test_comparison_sees_one_ui_shift(responses):
    _, _, tran, (time_fft, pulse_fft) = responses
    for shift in (channel.UI, -channel.UI):
        assert channel.pulse_error(*tran, time_fft + shift, pulse_fft, STOP) > 0.2


def test_cursor_follows_peak(responses):
    _, _, (time, pulse), _ = responses
    taps, peak_time = channel.cursors(time, pulse, 2)
    assert taps[0] == pytest.approx(np.max(pulse), rel=1e-3)
    assert taps[1] < taps[0]
    assert peak_time > channel.PULSE_START


# ------------------------------------------------------------------------------
# Driver level at DC
# ------------------------------------------------------------------------------

def test_zero_sits_500_mv_down(responses):
    _, s21, _, _ = responses
    drop = channel.driver_swing() * s21[0].real / 2.0
    assert drop == pytest.approx(0.5, abs=0.002)


def test_driver_without_swing_fails(tmp_path):
    driver = tmp_path / "driver.spice"
    driver.write_text(".param drv_ohm = 40\n")
    with pytest.raises(RuntimeError):
        channel.driver_swing(driver)


# ------------------------------------------------------------------------------
# Bad channel files
# ------------------------------------------------------------------------------

def test_missing_channel_fails(tmp_path):
    missing = tmp_path / "channel.spice"
    with pytest.raises(RuntimeError):
        channel.s21(channel=missing)
    with pytest.raises(RuntimeError):
        channel.pulse_transient(channel=missing)


def test_garbled_channel_fails(tmp_path):
    garbled = tmp_path / "channel.spice"
    garbled.write_text(".subckt chanel near far vss\nr1 near far 1\n.ends\n")
    with pytest.raises(RuntimeError):
        channel.s21(channel=garbled)
