# ------------------------------------------------------------------------------
# train.py : training on the model, codes and figures out
# ------------------------------------------------------------------------------
"""python3 -m coeffshift.train --pulse P --strobe S --dac D --out codes.json [--tail T] [--logic]

Prints "name = number" figures on stdout and everything else on stderr.
Exits 2 on a missing or garbled input and 3 when training fails.
"""

import argparse
import json
import sys

import numpy as np

from . import eye, logic
from .aperture import load_comparators
from .budget import COMPARED_BITS, WARMUP_BITS, evaluate
from .inputs import InputError, load_dac, load_pulse, load_slicers, load_strobe
from .measure import MeasurementError, read_bits
from .lane import TAIL_WEIGHT_NOTE
from .pulse import Pulse
from .tail import load_table
from .thresholds import Dac
from .training import Settings, TrainingError, train

INTEGER_FIGURES = ("model_dly_code", "model_window_codes", "model_h1_code",
                   "model_h1_settle_words", "model_vref_code", "model_cal_failures",
                   "model_tail_code", "model_pole_code")


def parse(argv):
    parser = argparse.ArgumentParser(prog="python3 -m coeffshift.train")
    parser.add_argument("--pulse", required=True, help="pulse.json of the pulse run")
    parser.add_argument("--strobe", required=True, help="strobe.json of the strobe-path run")
    parser.add_argument("--dac", required=True, help="dac.json of the DAC run")
    parser.add_argument("--out", required=True, help="codes.json to write")
    parser.add_argument("--tail", help="tail.json of the tail table: train the tail too")
    parser.add_argument("--slicers", help="slicers.json: offset_mv per slicer, noise_mv")
    parser.add_argument("--aperture-ps", type=float, help="aperture offset, overrides strobe.json")
    parser.add_argument("--comparator",
                        help="aperture.json: kicked comparator input gain, shift and offset")
    parser.add_argument("--bits", help="sent bits (0/1 text) for the predicted margin")
    parser.add_argument("--warmup", type=int, default=WARMUP_BITS)
    parser.add_argument("--compared", type=int, default=COMPARED_BITS)
    parser.add_argument("--noise-mv", type=float, default=eye.NOISE_V * 1e3,
                        help="rms noise at the slicer input, slicer noise added to it")
    parser.add_argument("--jitter-ps", type=float, default=eye.JITTER_S * 1e12)
    parser.add_argument("--trace", help="JSON file for the learning curves")
    parser.add_argument("--logic", action="store_true",
                        help="train coeffshift_ctrl in Icarus on this model instead")
    parser.add_argument("--logic-build", default="logic_build",
                        help="Icarus build folder of --logic")
    return parser.parse_args(argv)


def load(args):
    pulse = Pulse.from_record(load_pulse(args.pulse))
    strobe = load_strobe(args.strobe)
    dac = Dac.from_record(load_dac(args.dac))
    if abs(strobe.ui - pulse.ui) > 1e-15:
        raise InputError(f"{args.strobe}: UI {strobe.ui} differs from the pulse's {pulse.ui}")
    if args.aperture_ps is not None:
        strobe = type(strobe)(strobe.ui, strobe.clk_even_rise, args.aperture_ps * 1e-12,
                              strobe.source)
    offsets = {}
    slicer_noise = 0.0
    if args.slicers:
        slicers = load_slicers(args.slicers)
        offsets = {name: value * 1e-3 for name, value in slicers.offset_mv.items()}
        slicer_noise = slicers.noise_mv * 1e-3
    bits = read_bits(args.bits) if args.bits else None
    tail = load_table(args.tail) if args.tail else None
    return pulse, strobe, dac, offsets, slicer_noise, bits, tail


def codes_record(result, figures):
    state = result.state
    codes = result.codes
    record = {f"thr_code_{name}": codes[name]
              for name in ("ep", "en", "op", "on", "el", "ec", "eh")}
    record.update({
        "vcal_code": state.code("vref"),
        "dly_code": result.dly_code,
        "h1_code": state.code("h1"),
        "vref_code": state.code("vref"),
        "one_code": state.code("one"),
        "zero_code": state.code("zero"),
        "error_case": "one level after a one",
        "trim": result.trims,
        "cal_failed": result.failed,
        "sample_instant_s": result.instant,
        "sample_phase_s": result.tau,
        "sample_shift_bits": result.shift,
        "thresholds_v": figures.thresholds,
        "figures": figures.values,
        "budget_mv": {name: value * 1e3 for name, value in figures.budget.items()},
        "margin_scan_mv": {name: np.round(values * 1e3, 3).tolist()
                           for name, values in figures.scan.items()},
    })
    return record


def trace_record(result, pulse, dac):
    fraction = 1 << result.state.registers.fraction_bits
    trace = result.trace
    record = {
        "first_words": result.first_words,
        "h1_lsb": (np.array(trace.h1) / fraction).tolist(),
        "dlev_mv": ((np.array(trace.one) + np.array(trace.zero)) / (2 * fraction)
                    * dac.lsb * 1e3).tolist(),
        "vref_code": (np.array(trace.vref) / fraction).tolist(),
        "h1_target_lsb": pulse.tap(result.tau, 1) / dac.lsb,
    }
    if result.tail_table is not None and trace.amp:
        if len(trace.amp) != len(trace.h1):
            raise ValueError(f"{len(trace.amp)} tail entries in a trace of {len(trace.h1)} words")
        lsb = np.array(result.tail_table["lsb_v"])
        code = np.array(trace.amp) / (1 << result.tail_registers.fraction_bits)
        # the comparators see no tail before the search starts
        active = np.arange(code.size) >= (trace.search if trace.search is not None else 0)
        in_force = np.floor(code) * active
        record.update({
            "tail_code": code.tolist(),
            "pole_code": list(trace.pole),
            "tail_mv": (in_force * lsb[np.array(trace.pole)] * 1e3).tolist(),
            "tail_weight": TAIL_WEIGHT_NOTE,
            "search_start": trace.search,
            "last_start": trace.last,
        })
    return record


def main(argv=None):
    args = parse(argv)
    try:
        pulse, strobe, dac, offsets, slicer_noise, bits, tail = load(args)
        settings = Settings()
        if args.logic:
            record = logic.run(args.pulse, args.strobe, args.dac, strobe, offsets,
                               args.logic_build, args.tail)
            result = logic.result(record, pulse, strobe, settings, tail)
        else:
            result = train(pulse, strobe, dac, offsets, settings, tail=tail)
        noise = float(np.hypot(args.noise_mv * 1e-3, slicer_noise))
        comparator = load_comparators(args.comparator) if args.comparator else None
        figures = evaluate(result, pulse, strobe, dac, offsets, bits, args.warmup, args.compared,
                           noise, args.jitter_ps * 1e-12, settings.settle_lsb, comparator)
    except (InputError, MeasurementError, ValueError) as error:
        print(f"coeffshift.train: {error}", file=sys.stderr)
        return 2
    except TrainingError as error:
        print(f"coeffshift.train: training failed: {error}", file=sys.stderr)
        return 3

    try:
        with open(args.out, "w", encoding="utf-8") as handle:
            json.dump(codes_record(result, figures), handle, indent=1)
            handle.write("\n")
        if args.trace:
            with open(args.trace, "w", encoding="utf-8") as handle:
                json.dump(trace_record(result, pulse, dac), handle)
    except (OSError, ValueError) as error:
        print(f"coeffshift.train: {error}", file=sys.stderr)
        return 2

    print("budget at the trained instant (model, noiseless), mV:", file=sys.stderr)
    for name, value in figures.budget.items():
        print(f"  {name:<32s} {value * 1e3:8.1f}", file=sys.stderr)
    print(f"rates are estimates with {figures.values['model_noise_mv']:.2f} mV rms noise and "
          f"{figures.values['model_jitter_ps']:.1f} ps rms jitter", file=sys.stderr)
    if result.failed:
        print(f"calibration failed on {', '.join(result.failed)}", file=sys.stderr)
    if result.tail_code is not None:
        print(f"{TAIL_WEIGHT_NOTE}: model_tail_mv is tail_code x LSB_t of the pole code, and "
              "the margins with the tail take every tap from h2 on less A r^(k-2)",
              file=sys.stderr)

    if args.logic:
        print("trained_by_logic = 1")
    for name, value in figures.values.items():
        if name in INTEGER_FIGURES:
            print(f"{name} = {int(value)}")
        else:
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
