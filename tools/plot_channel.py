#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_channel.py : channel S21 and pulse response plot
# ------------------------------------------------------------------------------
"""Runs ngspice on channel/channel.spice alone and plots its loss and pulse."""

import argparse
import pathlib
import re
import subprocess
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "channel" / "channel.spice"
DRIVER = ROOT / "benches" / "driver.spice"

PORT_OHM = 40.0
UI = 500e-12
EDGE = 60e-12
PULSE_START = 1e-9

# A line of an ngspice log that voids the run, because ngspice exits 0 on most.
LOG_ERROR = re.compile(
    r"failed!|^\s*error|could not find|unknown subckt|simulation interrupted|"
    r"timestep too small|singular matrix", re.IGNORECASE)


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def run_ngspice(deck, channel, outputs):
    """Runs a deck that includes CHANNEL_FILE, returns the named wrdata tables."""
    channel = pathlib.Path(channel)
    if not channel.is_file():
        raise RuntimeError(f"channel netlist missing: {channel}")
    with tempfile.TemporaryDirectory(prefix="channel_") as work:
        work = pathlib.Path(work)
        (work / "channel.spice").write_text(channel.read_text())
        (work / "deck.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "deck.sp", "-o", "deck.log"], cwd=work,
                                capture_output=True, text=True, timeout=120)
        log = (work / "deck.log").read_text() if (work / "deck.log").exists() else ""
        for line in (log + result.stderr).splitlines():
            if LOG_ERROR.search(line):
                raise RuntimeError(f"ngspice: {line.strip()}")
        if result.returncode != 0:
            raise RuntimeError(f"ngspice exited with {result.returncode}")
        tables = {}
        for name in outputs:
            path = work / name
            if not path.exists():
                raise RuntimeError(f"ngspice wrote no {name}")
            table = np.loadtxt(path, skiprows=1, ndmin=2)
            if table.size == 0:
                raise RuntimeError(f"ngspice wrote an empty {name}")
            tables[name] = table
        return tables


def s21(channel=CHANNEL, step=25e6, stop=25e9):
    """S21 between 40 ohm ports on a linear grid from 0 to stop."""
    count = int(round(stop / step))
    deck = f"""channel S21
.include channel.spice
vsrc src 0 dc 1 ac 1
rsrc src near {PORT_OHM}
xch near far 0 channel
rload far 0 {PORT_OHM}
.control
set num_threads=1
set wr_vecnames
op
wrdata dc.txt v(far)
ac lin {count} {step} {stop}
wrdata ac.txt v(far)
.endc
.end
"""
    tables = run_ngspice(deck, channel, ["dc.txt", "ac.txt"])
    ac = tables["ac.txt"]
    if ac.shape[1] != 3 or len(ac) != count:
        raise RuntimeError("AC table has the wrong shape")
    frequency = np.concatenate([[0.0], ac[:, 0]])
    far = np.concatenate([[tables["dc.txt"][0, -1]], ac[:, 1] + 1j * ac[:, 2]])
    return frequency, 2.0 * far


def pulse_transient(channel=CHANNEL, amplitude=1.0, stop=15e-9, step=2e-12):
    """Far-end voltage for one UI of amplitude through 40 ohm, 40 ohm load."""
    a = PULSE_START - EDGE / 2
    b = PULSE_START + EDGE / 2
    c = PULSE_START + UI - EDGE / 2
    d = PULSE_START + UI + EDGE / 2
    deck = f"""channel pulse
.include channel.spice
vsrc src 0 pwl(0 0 {a:.4e} 0 {b:.4e} {amplitude} {c:.4e} {amplitude} {d:.4e} 0)
rsrc src near {PORT_OHM}
xch near far 0 channel
rload far 0 {PORT_OHM}
.control
set num_threads=1
set wr_vecnames
tran {step} {stop} 0 {step}
wrdata tran.txt v(far)
.endc
.end
"""
    table = run_ngspice(deck, channel, ["tran.txt"])["tran.txt"]
    return table[:, 0], table[:, 1]


# ------------------------------------------------------------------------------
# Pulse from S21
# ------------------------------------------------------------------------------

def pulse_spectrum(frequency, amplitude=1.0):
    """Trapezoid of one UI with linear edges centred on the bit boundaries."""
    return (amplitude * UI * np.sinc(frequency * UI) * np.sinc(frequency * EDGE)
            * np.exp(-2j * np.pi * frequency * (PULSE_START + UI / 2)))


def pulse_from_s21(frequency, s21_values, amplitude=1.0, step=5e-12, window=40e-9):
    """Far-end pulse as the inverse FFT of S21 / 2 times the driver spectrum.

    S21 is zero above its last frequency, so the window must hold the tail.
    """
    count = int(round(window / step))
    grid = np.fft.rfftfreq(count, step)
    if abs((grid[1] - grid[0]) - (frequency[1] - frequency[0])) > 1e-6 * grid[1]:
        raise ValueError("S21 grid step must equal 1 / window")
    transfer = np.zeros(len(grid), complex)
    used = min(len(grid), len(frequency))
    transfer[:used] = s21_values[:used] / 2.0
    transfer[0] = transfer[0].real
    spectrum = transfer * pulse_spectrum(grid, amplitude)
    return np.arange(count) * step, np.fft.irfft(spectrum / step, count)


def pulse_error(time_a, value_a, time_b, value_b, stop):
    """Largest difference over 0..stop, relative to the peak of the first."""
    grid = np.arange(0.0, stop, 1e-12)
    a = np.interp(grid, time_a, value_a)
    b = np.interp(grid, time_b, value_b)
    peak = np.max(np.abs(a))
    if not peak > 0:
        raise ValueError("reference pulse is zero")
    return float(np.max(np.abs(a - b)) / peak)


def cursors(time, value, count=4):
    """Peak and the samples at whole UIs after it."""
    index = int(np.argmax(value))
    return [float(np.interp(time[index] + k * UI, time, value)) for k in range(count)], float(time[index])


# ------------------------------------------------------------------------------
# Driver model
# ------------------------------------------------------------------------------

def driver_swing(path=DRIVER):
    text = pathlib.Path(path).read_text()
    match = re.search(r"^\s*\.param\s+drv_swing\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    if not match:
        raise RuntimeError(f"{path} sets no drv_swing")
    return float(match.group(1))


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def plot(out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency, values = s21(stop=5e9)
    loss_db = -20 * np.log10(np.abs(values[1:]))
    at_1ghz = float(np.interp(1e9, frequency[1:], loss_db))

    swing = driver_swing()
    time, far = pulse_transient(amplitude=swing, stop=8e-9)
    taps, peak_time = cursors(time, far, 3)

    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    figure.suptitle("Channel model (channel/channel.spice) between 40 ohm ports, "
                    "ngspice AC and transient by tools/plot_channel.py", fontsize=9)

    left.plot(frequency[1:] / 1e9, -loss_db, color="tab:blue")
    left.plot([1.0], [-at_1ghz], "o", color="tab:red")
    left.annotate(f"{-at_1ghz:.2f} dB at 1 GHz", (1.0, -at_1ghz), xytext=(1.4, -at_1ghz + 3),
                  fontsize=8)
    left.set_xlim(0, 5)
    left.set_xlabel("frequency (GHz)", fontsize=8)
    left.set_ylabel("S21 (dB)", fontsize=8)
    left.grid(alpha=0.3)

    right.plot(time * 1e9, far * 1e3, color="tab:blue")
    sample_times = [peak_time + k * UI for k in range(len(taps))]
    right.plot(np.array(sample_times) * 1e9, np.array(taps) * 1e3, "o", color="tab:red")
    right.annotate(f"peak {taps[0] * 1e3:.0f} mV, h1 {taps[1] * 1e3:.0f} mV",
                   (sample_times[1] * 1e9, taps[1] * 1e3), xytext=(4.0, taps[0] * 800), fontsize=8)
    right.set_xlabel("time (ns)", fontsize=8)
    right.set_ylabel(f"far end, one UI of {swing:.3f} V (mV)", fontsize=8)
    right.grid(alpha=0.3)

    for axis in (left, right):
        axis.tick_params(labelsize=7)
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    print(f"loss at 1 GHz {at_1ghz:.3f} dB")
    print(f"wrote {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "plots" / "channel_loss.png")
    plot(parser.parse_args().out)


if __name__ == "__main__":
    main()
