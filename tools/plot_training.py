#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_training.py : learning curves of the logic's training
# ------------------------------------------------------------------------------
"""Plots h1, dLev and the tail against words for blocks runs at several corners.

Each argument is the --out folder of one `signoff sim ... blocks --corner C`
run. The curves are coeffshift_ctrl's accumulators in Icarus on the model of
that corner's block runs (trace.json), the h1 band is the first post-cursor
-+2 LSB and the settling word is the bench's model_h1_settle_words, which is
checked against the curve. A trace with the tail adds its amplitude at the
comparators (tail_code x LSB_t, tail weight g_t = 1 as a stand-in) and its
pole code, and the trained tail_code is checked against the curve's end.

With --trained-by model the curves and figures are those of the model's own
training on the same files, which `python3 -m coeffshift.train` without
--logic wrote into the corner's folder: its standard output as
model_train.log and its --trace as model_trace.json.
"""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from coeffshift.inputs import InputError, load_dac  # noqa: E402
from coeffshift.measure import MeasurementError  # noqa: E402
from coeffshift.runs import (applied_h1_lsb, bench_folder, figure, read_figures,  # noqa: E402
                             read_trace)
from coeffshift.thresholds import Dac  # noqa: E402
from coeffshift.training import settle_words  # noqa: E402

SETTLE_LSB = 2.0
COLOURS = {"tt": "tab:green", "ss_hot": "tab:red", "ff_cold": "tab:blue"}


def corner_of(out):
    """The one corner folder under OUT/spec/blocks."""
    corners = sorted(path.name for path in (pathlib.Path(out) / "spec" / "blocks").glob("*")
                     if path.is_dir())
    if len(corners) != 1:
        raise MeasurementError(f"{out}: {len(corners)} blocks corners, one expected")
    return corners[0]


# Files of the model's own training in a corner's folder
MODEL_FIGURES = "model_train.log"
MODEL_TRACE = "model_trace.json"


def load(out, trained_by="logic"):
    corner = corner_of(out)
    folder = bench_folder(out, "blocks", corner)
    where = f"blocks run {out}"
    if trained_by == "logic":
        figures = read_figures(folder / "command.log")
        if figure(figures, "trained_by_logic", where) != 1:
            raise MeasurementError(f"{where}: the codes were not trained by the logic")
        curves = read_trace(folder / "trace.json")
    else:
        where = f"model's training in {folder}"
        figures = read_figures(folder / MODEL_FIGURES)
        if "trained_by_logic" in figures:
            raise MeasurementError(f"{where}: {MODEL_FIGURES} holds the logic's training")
        curves = read_trace(folder / MODEL_TRACE)
    dac = Dac.from_record(load_dac(folder / "dac.json"))
    applied = applied_h1_lsb(curves, dac)
    settle = settle_words(applied - curves.h1_target_lsb, SETTLE_LSB)

    # the curve must give the bench's own figures
    reported = int(figure(figures, "model_h1_settle_words", where))
    if settle != reported:
        raise MeasurementError(f"{where}: trace settles at word {settle}, "
                               f"model_h1_settle_words is {reported}")
    target = figure(figures, "model_h1_target_lsb", where)
    if abs(target - curves.h1_target_lsb) > 1e-3:
        raise MeasurementError(f"{where}: trace target {curves.h1_target_lsb:.4f} LSB, "
                               f"model_h1_target_lsb {target}")
    if curves.tail_code is not None:
        code = int(figure(figures, "model_tail_code", where))
        if int(curves.tail_code[-1]) != code:
            raise MeasurementError(f"{where}: trace ends at tail code {curves.tail_code[-1]:.2f}, "
                                   f"model_tail_code is {code}")
    return {"corner": corner, "out": str(out), "figures": figures, "curves": curves,
            "applied": applied, "settle": settle, "lsb_mv": dac.lsb * 1e3}


TITLES = {
    "logic": "Learning curves of coeffshift_ctrl (Icarus) trained on the model of each "
             "corner's block runs (bench blocks, model)",
    "model": "Learning curves of the model's own training on each corner's block runs "
             "(bench blocks, python3 -m coeffshift.train without --logic)",
}


def plot(runs, path, trained_by="logic"):
    tail = any(run["curves"].tail_code is not None for run in runs)
    rows = 3 if tail else 2
    fig, axes = plt.subplots(rows, len(runs), figsize=(4.2 * len(runs), 2.8 * rows),
                             squeeze=False)
    for column, run in enumerate(runs):
        top, middle = axes[0, column], axes[1, column]
        curves, figures = run["curves"], run["figures"]
        words = curves.words
        colour = COLOURS.get(run["corner"], "k")
        target = curves.h1_target_lsb
        settle = run["settle"]
        settled = settle <= words.size

        top.fill_between([1, words[-1]], target - SETTLE_LSB, target + SETTLE_LSB,
                         color="0.88", label=f"first post-cursor ±{SETTLE_LSB:.0f} LSB")
        top.axhline(target, color="0.55", lw=0.8)
        top.plot(words, curves.h1, color="0.6", lw=0.6, label="h1 accumulator (code)")
        top.plot(words, run["applied"], color=colour, lw=0.9, label="h1 applied (DAC table)")
        if settled:
            top.axvline(max(settle, 1), color="k", ls=":", lw=1.0,
                        label=f"settled at word {settle}")
        top.set_title(f"blocks, {run['corner']}: dly_code "
                      f"{int(figure(figures, 'model_dly_code'))}, settled at word "
                      f"{settle if settled else 'never'}", fontsize=9)
        top.set_ylabel("h1 (LSB)")
        top.set_ylim(0, max(target + 8, float(run["applied"].max()) + 2))

        middle.axhline(figure(figures, "model_cursor_mv"), color="0.55", lw=0.8,
                       label="cursor at the trained instant")
        middle.plot(words, curves.dlev_mv, color="tab:purple", lw=0.9, label="dLev")
        middle.set_ylabel(f"dLev (mV, code x {run['lsb_mv']:.2f} mV)")

        for axis in (top, middle):
            axis.set_xscale("log")
            axis.set_xlim(1, words[-1])
            axis.axvline(curves.first_words, color="0.6", ls="--", lw=0.8,
                         label=f"second strobe scan, word {curves.first_words}"
                         if axis is middle else None)
            axis.grid(alpha=0.3, which="both", lw=0.4)
        top.legend(loc="lower right", fontsize=7)
        middle.legend(loc="upper left", fontsize=7)
        last_axis = middle

        # the search and the last adaptation on a linear scale from just before the search
        if tail:
            bottom = axes[2, column]
            last_axis = bottom
            if curves.tail_code is not None:
                start = curves.search_start if curves.search_start is not None else 1
                bottom.set_xlim(max(start - 1000, 1), words[-1])
                bottom.plot(words, curves.tail_mv, color=colour, lw=0.9,
                            label="tail amplitude A (g_t = 1, stand-in)")
                bottom.axhline(figure(figures, "model_tail_fit_mv"), color="0.55", lw=0.8,
                               label="a r^(k-2) fitted to the taps at the trained pole")
                poles = bottom.twinx()
                poles.step(words, curves.pole_code, color="0.5", lw=0.6, where="post")
                poles.set_ylim(-0.5, 15)
                poles.set_yticks(range(8))
                poles.set_ylabel("pole code", fontsize=8)
                for start, name in ((curves.search_start, "pole search"),
                                    (curves.last_start, "last adaptation")):
                    if start is not None:
                        bottom.axvline(start, color="0.3", ls="-.", lw=0.7,
                                       label=f"{name} from word {start}")
                bottom.set_title(f"tail_code {int(figure(figures, 'model_tail_code'))}, "
                                 f"pole_code {int(figure(figures, 'model_pole_code'))}", fontsize=8)
            bottom.set_ylabel("tail at the comparators (mV)")
            bottom.grid(alpha=0.3, lw=0.4)
            bottom.legend(loc="lower left", fontsize=6)
        last_axis.set_xlabel("words (16 bits) from the first adaptation")

    fig.suptitle(TITLES[trained_by], fontsize=10)
    fig.text(0.995, 0.005, "made by tools/plot_training.py from "
             + ", ".join(run["out"] for run in runs), ha="right", va="bottom", fontsize=6,
             color="0.4")
    fig.tight_layout(rect=(0, 0.02, 1, 1))
    fig.savefig(path, dpi=80)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("runs", nargs="+", help="--out folders of blocks runs")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "training.png"))
    parser.add_argument("--trained-by", choices=("logic", "model"), default="logic",
                        help="curves of the logic's training (trace.json) or of the model's "
                             f"own ({MODEL_FIGURES}, {MODEL_TRACE})")
    args = parser.parse_args(argv)
    try:
        runs = [load(out, args.trained_by) for out in args.runs]
    except (MeasurementError, InputError) as error:
        print(f"plot_training.py: {error}", file=sys.stderr)
        return 2

    plot(runs, args.out, args.trained_by)
    for run in runs:
        figures = run["figures"]
        print(f"{run['corner']}: h1_settle_words = {run['settle']}, "
              f"h1_error_lsb = {figures['model_h1_error_lsb']:.4f}, "
              f"h1_target_lsb = {run['curves'].h1_target_lsb:.3f}, "
              f"dly_code = {int(figures['model_dly_code'])}"
              + (f", tail_code = {int(figures['model_tail_code'])}, "
                 f"pole_code = {int(figures['model_pole_code'])}"
                 if "model_tail_code" in figures else "")
              + f"  ({run['out']})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
