# ------------------------------------------------------------------------------
# blockrun.py : block-run results to the model's input files
# ------------------------------------------------------------------------------
"""python3 -m coeffshift.blockrun {pulse,dac,strobe} ...

pulse   wrdata of the loaded input for a lone one starting at --start
dac     text lines "code threshold_volts" for every code 0..255, and settling
strobe  text lines "code clk_even_rise_seconds" for every code 0..63

Each writes the JSON file the model reads and checks it by reading it back.
"""

import argparse
import json
import sys

import numpy as np

from .inputs import InputError, load_dac, load_pulse, load_strobe
from .measure import MeasurementError, read_wrdata
from .pulse import Pulse


def write_json(path, record):
    with open(path, "w", encoding="utf-8") as handle:
        json.dump(record, handle)
        handle.write("\n")


def read_pairs(path, count):
    """Lines "code value" covering codes 0..count-1 exactly once."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from error
    values = {}
    for number, fields in enumerate(lines, start=1):
        try:
            code, value = int(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise InputError(f"{path}:{number}: not 'code value'") from None
        if len(fields) != 2 or code in values or not 0 <= code < count or not np.isfinite(value):
            raise InputError(f"{path}:{number}: bad or repeated code line")
        values[code] = value
    if len(values) != count:
        raise InputError(f"{path}: {len(values)} codes, {count} expected")
    return np.array([values[code] for code in range(count)])


def pulse(args):
    t, (v,) = read_wrdata(args.data, vectors=1)
    keep = np.concatenate(([True], np.diff(t) > 0))
    record = {
        "ui_s": args.ui,
        "t_s": (t[keep] - args.start).tolist(),
        "v_lone_one": v[keep].tolist(),
        "v_zeros": args.zeros,
        "v_ones": args.ones,
        "vddq": args.vddq,
    }
    write_json(args.out, record)
    Pulse.from_record(load_pulse(args.out))


def dac(args):
    volts = read_pairs(args.levels, 256)
    record = {"vddq": args.vddq, "codes": list(range(256)),
              "threshold_below_vddq_v": (args.vddq - volts).tolist(),
              "settle_tau_s": args.settle_tau,
              "settle_up_tail_tau_s": args.settle_up_tail[0],
              "settle_up_tail_fraction": args.settle_up_tail[1],
              "settle_down_tail_tau_s": args.settle_down_tail[0],
              "settle_down_tail_fraction": args.settle_down_tail[1],
              "settle_half_lsb_s": args.settle_half_lsb}
    write_json(args.out, record)
    load_dac(args.out)


def strobe(args):
    rise = read_pairs(args.edges, 64)
    record = {"ui_s": args.ui, "codes": list(range(64)), "clk_even_rise_s": rise.tolist()}
    write_json(args.out, record)
    load_strobe(args.out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coeffshift.blockrun")
    commands = parser.add_subparsers(dest="command", required=True)

    one = commands.add_parser("pulse")
    one.add_argument("--data", required=True, help="wrdata of the loaded input")
    one.add_argument("--start", type=float, required=True, help="start of the lone one, s")
    one.add_argument("--ui", type=float, required=True)
    one.add_argument("--vddq", type=float, required=True)
    one.add_argument("--zeros", type=float, required=True, help="all-zeros DC level, V")
    one.add_argument("--ones", type=float, required=True, help="all-ones DC level, V")
    one.add_argument("--out", required=True)

    table = commands.add_parser("dac")
    table.add_argument("--levels", required=True, help="lines 'code threshold_volts'")
    table.add_argument("--vddq", type=float, required=True)
    table.add_argument("--settle-tau", type=float, required=True, help="main time constant, s")
    table.add_argument("--settle-up-tail", type=float, nargs=2, required=True,
                       metavar=("TAU", "FRACTION"), help="overshoot tail of a step up in code")
    table.add_argument("--settle-down-tail", type=float, nargs=2, required=True,
                       metavar=("TAU", "FRACTION"), help="overshoot tail of a step down")
    table.add_argument("--settle-half-lsb", type=float, required=True,
                       help="time to stay within half an LSB, s")
    table.add_argument("--out", required=True)

    edges = commands.add_parser("strobe")
    edges.add_argument("--edges", required=True, help="lines 'code clk_even_rise_s'")
    edges.add_argument("--ui", type=float, required=True)
    edges.add_argument("--out", required=True)

    args = parser.parse_args(argv)
    try:
        {"pulse": pulse, "dac": dac, "strobe": strobe}[args.command](args)
    except (InputError, MeasurementError, OSError) as error:
        print(f"coeffshift.blockrun: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
