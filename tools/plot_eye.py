#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_eye.py : lane and model eye, bathtub and margin scan
# ------------------------------------------------------------------------------
"""Plots the eye of a lane run beside the model's, with the model's bathtub
and margin scan from a blocks run at the same corner.

--lane is the --out folder of `signoff sim ... lane --corner C` and --blocks
that of `signoff sim ... blocks --corner C`. The lane eye is the comparator's
differential input from its decision point, as benches/lane_figures.py reads
it at the slicers' aperture. The model eye is taken on the same bits with the
same codes. Both margins must equal the lane bench's own figures.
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
sys.path.insert(0, str(ROOT / "benches"))

import lane_figures  # noqa: E402
from coeffshift import eye  # noqa: E402
from coeffshift.aperture import decision_margin, load_aperture, load_comparators  # noqa: E402
from coeffshift.inputs import InputError, load_pulse, load_strobe  # noqa: E402
from coeffshift.measure import (MeasurementError, inner_vertical_margin, read_bits,  # noqa: E402
                                read_wrdata)
from coeffshift.pulse import Pulse  # noqa: E402
from coeffshift.runs import (bench_folder, figure, noise_and_jitter, read_codes,  # noqa: E402
                             read_figures, read_supplies)

# The lane bench's sequence and reset (bench_lane.tcl)
WARMUP_BITS = 32
COMPARED_BITS = 136
RESET_RELEASE_S = 8e-9

# Figures are rounded to 0.01 mV by the lane bench and 0.1 uV by the model.
MARGIN_AGREEMENT_MV = 0.011
TIMING_AGREEMENT_UI = 1e-3

TRACE_POINTS = 201
ONE_TRACE, ONE_COLOUR = "#e8a0a0", "tab:red"
ZERO_TRACE, ZERO_COLOUR = "#9cb8dc", "tab:blue"


def corner_of(out, bench):
    corners = sorted(path.name for path in (pathlib.Path(out) / "spec" / bench).glob("*")
                     if path.is_dir())
    if len(corners) != 1:
        raise MeasurementError(f"{out}: {len(corners)} {bench} corners, one expected")
    return corners[0]


def agree(name, value, reported, tolerance):
    if abs(value - reported) > tolerance:
        raise MeasurementError(f"{name}: {value:.4f} here, {reported:.4f} in the run")


# ------------------------------------------------------------------------------
# Lane eye, as lane_figures.py reads it
# ------------------------------------------------------------------------------

def lane_eye(folder, figures):
    t, vectors = read_wrdata(folder / "lane.dat", vectors=len(lane_figures.NAMES))
    waves = dict(zip(lane_figures.NAMES, vectors))
    sent = read_bits(folder / "sent.txt")
    pulse = lane_figures.load_json(folder / "pulse.json")
    aperture_s, _ = load_aperture(folder / "aperture.json")
    vdd, _ = read_supplies(folder / "header.spice")
    ui = float(pulse["ui_s"])

    _, _, result, instants, index = lane_figures.compared_samples(
        t, waves, sent, WARMUP_BITS, vdd, RESET_RELEASE_S, aperture_s, pulse, ui)
    bits, previous = sent[index], sent[index - 1]
    offsets = np.linspace(-ui, ui, TRACE_POINTS)
    # each trace from the decision point of the comparator that its previous bit selects
    comparators = load_comparators(folder / "aperture.json")
    points = np.where(previous == 1, comparators["ep"].point_v, comparators["en"].point_v)
    traces = lane_figures.eye_traces(t, waves, instants, previous, offsets) - points[:, None]
    at_instant = lane_figures.eye_traces(t, waves, instants, previous, [0.0])[:, 0] - points
    margin = inner_vertical_margin(at_instant, bits, previous, 0.0, 0.0)
    agree("lane inner margin, mV", margin * 1e3, figure(figures, "vmargin_mv", "lane run"),
          MARGIN_AGREEMENT_MV)
    if int(figure(figures, "bits_compared", "lane run")) != result.compared:
        raise MeasurementError(f"{result.compared} bits compared here, the lane run has "
                               f"{int(figures['bits_compared'])}")
    return {"offsets": offsets, "traces": traces, "previous": previous, "margin": margin,
            "samples": int(index.size), "bits": result.compared, "errors": result.errors,
            "simulated": int(sent.size)}


# ------------------------------------------------------------------------------
# Model eye on the same bits and codes
# ------------------------------------------------------------------------------

def model_eye(folder, figures):
    pulse = Pulse.from_record(load_pulse(folder / "pulse.json"))
    codes = read_codes(folder / "codes.json")
    comparators = load_comparators(folder / "aperture.json")
    bits = read_bits(folder / "sent.txt")
    ui = pulse.ui

    shift, tau = pulse.cursor(codes.instant_s)
    sampled = np.arange(0, bits.size, 2) + shift
    sampled = sampled[(sampled >= max(WARMUP_BITS, 1))
                      & (sampled < min(WARMUP_BITS + COMPARED_BITS, bits.size))]
    previous = bits[sampled - 1]
    offsets = np.linspace(-ui, ui, TRACE_POINTS)
    y = pulse.waveform(bits, sampled[:, None] * ui + tau + offsets[None, :])
    y0 = pulse.waveform(bits, sampled * ui + tau)
    threshold = np.where(previous == 1, codes.after_one_v, codes.after_zero_v)

    # kicked comparator input at the aperture, from its decision point
    after_one = comparators["ep"].kicked(y0 - codes.after_one_v)
    after_zero = comparators["en"].kicked(y0 - codes.after_zero_v)
    kicked = np.where(previous == 1, comparators["ep"].distance(after_one),
                      comparators["en"].distance(after_zero))
    margin = decision_margin(after_one, after_zero, bits[sampled], previous, comparators)
    margin_input = inner_vertical_margin(y0, bits[sampled], previous, codes.after_one_v,
                                         codes.after_zero_v)
    agree("model inner margin, mV", margin * 1e3,
          figure(figures, "model_vmargin_mv", "lane run"), MARGIN_AGREEMENT_MV)
    return {"offsets": offsets, "traces": y - threshold[:, None], "kicked": kicked,
            "previous": previous, "margin": margin, "margin_input": margin_input,
            "samples": int(sampled.size), "codes": codes}


# ------------------------------------------------------------------------------
# Bathtub and margin scan of the blocks run
# ------------------------------------------------------------------------------

def blocks_model(folder, figures):
    pulse = Pulse.from_record(load_pulse(folder / "pulse.json"))
    strobe = load_strobe(folder / "strobe.json")
    codes = read_codes(folder / "codes.json")
    if codes.scan_mv["pattern"].size != strobe.clk_even_rise.size:
        raise MeasurementError(f"{folder}: margin scan of {codes.scan_mv['pattern'].size} codes, "
                               f"strobe table of {strobe.clk_even_rise.size}")
    noise_v, jitter_s, source = noise_and_jitter(figures)
    taus, rate = eye.bathtub(pulse, codes.phase_s, codes.after_one_v, codes.after_zero_v,
                             noise_v, jitter_s)
    width, _ = eye.timing_margin(pulse, codes.phase_s, codes.after_one_v, codes.after_zero_v,
                                 noise_v, jitter_s)

    # the bench's own estimate, where it assumed the same noise and jitter
    same = (abs(figure(figures, "model_noise_mv", "blocks run") - noise_v * 1e3) < 1e-3
            and abs(figure(figures, "model_jitter_ps", "blocks run") - jitter_s * 1e12) < 1e-3)
    if same:
        agree("timing margin, UI", width, figure(figures, "model_timing_margin_ui", "blocks run"),
              TIMING_AGREEMENT_UI)
    return {"taus": taus - codes.phase_s, "rate": rate, "width": width, "noise": noise_v,
            "jitter": jitter_s, "source": source, "codes": codes}


# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------

def draw_traces(axis, offsets, traces, previous):
    for trace, bit in zip(traces, previous):
        axis.plot(offsets * 1e12, trace * 1e3, color=ONE_TRACE if bit else ZERO_TRACE, lw=0.5,
                  antialiased=False)
    axis.plot([], [], color=ONE_COLOUR, lw=1, label="after a one")
    axis.plot([], [], color=ZERO_COLOUR, lw=1, label="after a zero")
    axis.axhline(0, color="k", lw=0.6)
    axis.axvline(0, color="k", lw=0.6)


def draw_margin(axis, margin, label):
    span = [-60, 60]
    for level in (margin, -margin):
        axis.plot(span, [level * 1e3] * 2, color="k", ls="--", lw=1.2,
                  label=label if level == margin else None)


def plot(lane, model, blocks, corner, lane_out, blocks_out, path):
    fig, axes = plt.subplots(2, 2, figsize=(11, 8))
    (lane_axis, model_axis), (tub_axis, scan_axis) = axes

    draw_traces(lane_axis, lane["offsets"], lane["traces"], lane["previous"])
    draw_margin(lane_axis, lane["margin"], f"inner margin {lane['margin'] * 1e3:.1f} mV")
    lane_axis.set_title(f"lane, {corner}, extracted slicer pair (transistors): "
                        f"{lane['samples']} even samples,\n{lane['bits']} bits compared of "
                        f"{lane['simulated']} simulated, {lane['errors']} errors", fontsize=9)
    lane_axis.set_xlabel("time from the sampling instant (ps)")
    lane_axis.set_ylabel("comparator input from its decision point (mV)")

    draw_traces(model_axis, model["offsets"], model["traces"], model["previous"])
    model_axis.plot(np.zeros(model["kicked"].size), model["kicked"] * 1e3, "k.", ms=3,
                    label="comparator input from its decision point (kick fit)")
    draw_margin(model_axis, model["margin"], f"inner margin {model['margin'] * 1e3:.1f} mV "
                f"({model['margin_input'] * 1e3:.1f} mV undisturbed)")
    model_axis.set_title(f"model, {corner}, on the lane run's block runs: same bits and codes,\n"
                         f"undisturbed input less threshold, {model['samples']} even samples",
                         fontsize=9)
    model_axis.set_xlabel("time from the sampling instant (ps)")
    model_axis.set_ylabel("slicer input less threshold (mV)")

    limits = [min(a.get_ylim()[0] for a in (lane_axis, model_axis)),
              max(a.get_ylim()[1] for a in (lane_axis, model_axis))]
    for axis in (lane_axis, model_axis):
        axis.set_ylim(limits)
        axis.legend(loc="lower left", fontsize=7)

    tub_axis.semilogy(blocks["taus"] * 1e12, np.maximum(blocks["rate"], 1e-30), color="k", lw=1)
    tub_axis.axhline(eye.TARGET_RATE, color="tab:red", ls="--", lw=0.8, label="1e-12")
    tub_axis.axvline(0, color="0.6", lw=0.6)
    tub_axis.set_ylim(1e-30, 1)
    tub_axis.set_xlabel("phase from the trained instant (ps)")
    tub_axis.set_ylabel("error rate (estimate)")
    tub_axis.set_title(f"bathtub (model, blocks {corner}): {blocks['noise'] * 1e3:.2f} mV and "
                       f"{blocks['jitter'] * 1e12:.1f} ps rms\n({blocks['source']}), "
                       f"{blocks['width']:.2f} UI at 1e-12", fontsize=9)
    tub_axis.legend(loc="lower right", fontsize=7)

    codes = blocks["codes"]
    trained = codes.codes["dly_code"]
    scan = codes.scan_mv
    code_axis = np.arange(scan["pattern"].size)
    scan_axis.plot(code_axis, scan["pattern"], color="k", lw=1, label="PRBS7")
    scan_axis.plot(code_axis, scan["peak_distortion"], color="0.5", lw=1, label="peak distortion")
    scan_axis.axvline(trained, color="tab:green", ls="--", lw=0.9,
                      label=f"trained dly_code {trained}: {scan['pattern'][trained]:.1f} mV")
    scan_axis.axhline(0, color="0.7", lw=0.6)
    scan_axis.set_ylim(max(-100, float(scan["peak_distortion"].min()) - 5), None)
    scan_axis.set_xlabel("dly_code")
    scan_axis.set_ylabel("inner vertical margin (mV)")
    scan_axis.set_title(f"margin scan (model, blocks {corner}), noiseless, slicer input",
                        fontsize=9)
    scan_axis.legend(loc="lower left", fontsize=7)

    for axis in axes.ravel():
        axis.grid(alpha=0.3, lw=0.4)
    fig.suptitle(f"Inner eye at the trained codes, {corner}: bench lane ({lane_out}) and "
                 f"bench blocks ({blocks_out})", fontsize=10)
    fig.text(0.995, 0.005, f"made by tools/plot_eye.py from {lane_out} and {blocks_out}",
             ha="right", va="bottom", fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    fig.savefig(path, dpi=80)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--lane", required=True, help="--out folder of a lane run")
    parser.add_argument("--blocks", required=True, help="--out folder of a blocks run")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "eye.png"))
    args = parser.parse_args(argv)

    try:
        corner = corner_of(args.lane, "lane")
        if corner_of(args.blocks, "blocks") != corner:
            raise MeasurementError(f"the lane ran at {corner}, the blocks run elsewhere")
        lane_folder = bench_folder(args.lane, "lane", corner)
        blocks_folder = bench_folder(args.blocks, "blocks", corner)
        lane_figures_ = read_figures(lane_folder / "command.log")
        blocks_figures = read_figures(blocks_folder / "command.log")

        # only the drawn pair's netlist has this node
        figure(lane_figures_, "extracted_msb_drain_v", "lane run")

        lane = lane_eye(lane_folder, lane_figures_)
        model = model_eye(lane_folder, lane_figures_)
        blocks = blocks_model(blocks_folder, blocks_figures)
        if model["codes"].codes != blocks["codes"].codes:
            raise MeasurementError("the lane run and the blocks run trained different codes: "
                                   f"{model['codes'].codes} and {blocks['codes'].codes}")
    except (MeasurementError, InputError) as error:
        print(f"plot_eye.py: {error}", file=sys.stderr)
        return 2

    plot(lane, model, blocks, corner, args.lane, args.blocks, args.out)
    print(f"lane_vmargin_mv = {lane['margin'] * 1e3:.2f}")
    print(f"model_vmargin_mv = {model['margin'] * 1e3:.2f}")
    print(f"model_vmargin_input_mv = {model['margin_input'] * 1e3:.2f}")
    print(f"lane_bits_compared = {lane['bits']}")
    print(f"lane_bit_errors = {lane['errors']}")
    print(f"lane_bits_simulated = {lane['simulated']}")
    print(f"model_timing_margin_ui = {blocks['width']:.3f}")
    print(f"model_noise_mv = {blocks['noise'] * 1e3:.3f}")
    print(f"model_jitter_ps = {blocks['jitter'] * 1e12:.2f}")
    print(f"noise_source = {blocks['source']}")
    print(f"dly_code = {blocks['codes'].codes['dly_code']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
