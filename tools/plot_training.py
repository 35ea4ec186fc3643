#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_training.py : model learning curves and eye plots
# ------------------------------------------------------------------------------
"""Trains the model on a run folder and plots its learning curves and eye.

The folder holds pulse.json, strobe.json, dac.json and, if present,
slicers.json. Writes training.png and eye.png.
"""

import argparse
import pathlib
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from coeffshift import eye  # noqa: E402
from coeffshift.budget import evaluate  # noqa: E402
from coeffshift.inputs import load_dac, load_pulse, load_slicers, load_strobe  # noqa: E402
from coeffshift.lane import PATTERN, LaneModel  # noqa: E402
from coeffshift.pulse import Pulse  # noqa: E402
from coeffshift.thresholds import Dac  # noqa: E402
from coeffshift.training import train  # noqa: E402

# Traces light, thresholds dark, by previous bit
ONE_TRACE, ONE_COLOUR = "#e8a0a0", "tab:red"
ZERO_TRACE, ZERO_COLOUR = "#9cb8dc", "tab:blue"


def load(folder):
    pulse = Pulse.from_record(load_pulse(folder / "pulse.json"))
    strobe = load_strobe(folder / "strobe.json")
    dac = Dac.from_record(load_dac(folder / "dac.json"))
    offsets = {}
    noise = eye.NOISE_V
    if (folder / "slicers.json").exists():
        slicers = load_slicers(folder / "slicers.json")
        offsets = {name: value * 1e-3 for name, value in slicers.offset_mv.items()}
        noise = float(np.hypot(noise, slicers.noise_mv * 1e-3))
    return pulse, strobe, dac, offsets, noise


# ------------------------------------------------------------------------------
# Learning curves
# ------------------------------------------------------------------------------

def plot_training(result, figures, pulse, dac, label, path):
    fraction = 1 << result.state.registers.fraction_bits
    trace = result.trace
    words = np.arange(1, len(trace.h1) + 1)
    h1 = np.array(trace.h1) / fraction
    dlev = (np.array(trace.one) + np.array(trace.zero)) / (2 * fraction) * dac.lsb * 1e3
    target = pulse.tap(result.tau, 1) / dac.lsb
    settle = figures.values["model_h1_settle_words"]

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(8, 6), sharex=True)
    top.fill_between(words, target - 2, target + 2, color="0.9", label="first post-cursor -+2 LSB")
    top.axhline(target, color="0.5", lw=0.8)
    top.plot(words, h1, color="tab:green", lw=0.8, label="h1 accumulator")
    top.axvline(settle, color="k", ls=":", lw=0.8, label=f"settled at {settle} words")
    top.set_ylabel("h1 (LSB)")
    top.legend(loc="lower right", fontsize=8)

    bottom.axhline(figures.values["model_cursor_mv"], color="0.5", lw=0.8,
                   label="cursor at the trained instant")
    bottom.plot(words, dlev, color="tab:purple", lw=0.8, label="dLev")
    bottom.set_ylabel("dLev (mV)")
    bottom.set_xlabel("16-bit words")
    bottom.legend(loc="lower right", fontsize=8)
    for axis in (top, bottom):
        axis.axvline(result.first_words, color="0.6", ls="--", lw=0.8)
        axis.grid(alpha=0.3)
    top.set_title(f"Log-log LMS learning curves (model), inputs: {label}\n"
                  f"second strobe scan at word {result.first_words}, "
                  f"dly_code {result.dly_code}, LSB {dac.lsb * 1e3:.2f} mV", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


# ------------------------------------------------------------------------------
# Eye, bathtub and margin scan
# ------------------------------------------------------------------------------

def plot_eye(result, figures, pulse, strobe, dac, offsets, noise, label, path):
    lane = LaneModel(pulse, dac, offsets)
    thr_one = lane.threshold("ep", result.codes["ep"])
    thr_zero = lane.threshold("en", result.codes["en"])
    ui = pulse.ui
    tau = result.tau

    fig, (left, middle, right) = plt.subplots(1, 3, figsize=(13, 4.2))

    offsets_s = np.linspace(-ui, ui, 161)
    previous = np.roll(PATTERN, 1)
    for index in range(PATTERN.size):
        times = index * ui + tau + offsets_s
        trace = pulse.waveform(PATTERN, times, periodic=True)
        colour = ONE_TRACE if previous[index] else ZERO_TRACE
        left.plot(offsets_s * 1e12, trace * 1e3, color=colour, lw=0.5, antialiased=False)
    left.axhline(thr_one * 1e3, color=ONE_COLOUR, ls="--", lw=1.2, label="threshold after a one")
    left.axhline(thr_zero * 1e3, color=ZERO_COLOUR, ls="--", lw=1.2,
                 label="threshold after a zero")
    left.axvline(0, color="k", lw=0.8)
    left.set_xlabel("time from the trained instant (ps)")
    left.set_ylabel("slicer input (mV)")
    left.set_title("PRBS7 eye, traces by previous bit", fontsize=9)
    left.legend(loc="lower left", fontsize=7)

    taus, rate = eye.bathtub(pulse, tau, thr_one, thr_zero, noise, eye.JITTER_S)
    middle.semilogy((taus - tau) * 1e12, np.maximum(rate, 1e-30), color="k", lw=1)
    middle.axhline(eye.TARGET_RATE, color="tab:red", ls="--", lw=0.8)
    middle.set_ylim(1e-30, 1)
    middle.set_xlabel("phase from the trained instant (ps)")
    middle.set_ylabel("error rate (estimate)")
    middle.set_title(f"bathtub, {noise * 1e3:.1f} mV and {eye.JITTER_S * 1e12:.0f} ps rms: "
                     f"{figures.values['model_timing_margin_ui']:.2f} UI at 1e-12", fontsize=9)

    codes = np.arange(len(strobe.clk_even_rise))
    right.plot(codes, figures.scan["pattern"] * 1e3, color="k", lw=1, label="PRBS7")
    right.plot(codes, figures.scan["peak_distortion"] * 1e3, color="0.5", lw=1,
               label="peak distortion")
    right.axvline(result.dly_code, color="tab:green", ls="--", lw=0.8,
                  label=f"trained dly_code {result.dly_code}")
    right.axhline(0, color="0.7", lw=0.6)
    right.set_ylim(-60, None)
    right.set_xlabel("dly_code")
    right.set_ylabel("inner vertical margin (mV)")
    right.set_title("margin scan against dly_code, noiseless", fontsize=9)
    right.legend(loc="lower center", fontsize=7)

    for axis in (left, middle, right):
        axis.grid(alpha=0.3)
    fig.suptitle(f"Inner eye at the trained codes (model), inputs: {label}", fontsize=10)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder with pulse.json, strobe.json and dac.json")
    parser.add_argument("--out-dir", default=str(ROOT / "doc" / "plots"))
    parser.add_argument("--label", help="name of the inputs in the titles (the folder by default)")
    args = parser.parse_args(argv)

    folder = pathlib.Path(args.run)
    label = args.label or args.run
    pulse, strobe, dac, offsets, noise = load(folder)
    result = train(pulse, strobe, dac, offsets)
    figures = evaluate(result, pulse, strobe, dac, offsets, noise_v=noise)

    out = pathlib.Path(args.out_dir)
    out.mkdir(parents=True, exist_ok=True)
    plot_training(result, figures, pulse, dac, label, out / "training.png")
    plot_eye(result, figures, pulse, strobe, dac, offsets, noise, label, out / "eye.png")
    for name in ("model_h1_settle_words", "model_h1_error_lsb", "model_vmargin_mv",
                 "model_timing_margin_ui", "model_dly_code"):
        print(f"{name} = {figures.values[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
