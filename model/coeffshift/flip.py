# ------------------------------------------------------------------------------
# flip.py : slicer flip code against the model's strobe table
# ------------------------------------------------------------------------------
"""The code at which a slicer's decision on a known DQ edge flips, from a
transistor run, against the code that the model predicts from its pulse
response and its strobe table."""

import argparse
import math
import sys

import numpy as np

from coeffshift.measure import (MeasurementError, read_json, read_wrdata, rising_edges,
                                sample_at)


# ------------------------------------------------------------------------------
# Model inputs
# ------------------------------------------------------------------------------

def strobe_table(record):
    """Codes and clk_even instants after the DQS_T driver edge, codes rising by one."""
    codes = np.asarray(record["codes"], dtype=int)
    instants = np.asarray(record["clk_even_rise_s"], dtype=float)
    if codes.size < 2 or codes.shape != instants.shape or np.any(np.diff(codes) != 1):
        raise MeasurementError("strobe table codes must rise by one")
    if not np.all(np.isfinite(instants)):
        raise MeasurementError("strobe table holds a value that is not finite")
    return codes, instants


def dq_wave(pulse, bits, start, ui, t):
    """DQ at the slicer input by superposition of the model's pulse response:
    symbol m starts at start + m * ui."""
    t_s = np.asarray(pulse["t_s"], dtype=float)
    lone = np.asarray(pulse["v_lone_one"], dtype=float) - float(pulse["v_zeros"])
    if t_s.size < 2 or t_s.shape != lone.shape or np.any(np.diff(t_s) <= 0):
        raise MeasurementError("pulse response time must rise, one value a time")
    wave = np.full_like(np.asarray(t, dtype=float), float(pulse["v_zeros"]))
    for index, bit in enumerate(bits):
        if bit:
            wave += np.interp(t - (start + index * ui), t_s, lone, left=0.0, right=0.0)
    return wave


def model_crossing(pulse, bits, start, ui, symbol, threshold, span=2e-9, step=0.1e-12):
    """First rising threshold crossing after the driver edge of `symbol`."""
    edge = start + symbol * ui
    t = np.arange(edge, edge + span, step)
    found = rising_edges(t, dq_wave(pulse, bits, start, ui, t), threshold)
    if found.size == 0:
        raise MeasurementError(f"the model's DQ never rises through {threshold:.4f} V "
                               f"within {span * 1e9:.1f} ns of symbol {symbol}")
    return float(found[0])


def placement(pulse, table, bits, ui, symbol, edge, code, aperture, threshold):
    """DQ start time that puts the model's crossing of `symbol` at the model's
    sampling instant for `code` on the strobe edge at driver time `edge`."""
    codes, instants = table
    if code not in codes:
        raise MeasurementError(f"strobe table has no code {code}")
    crossing = model_crossing(pulse, bits, 0.0, ui, symbol, threshold)
    return edge + instants[list(codes).index(code)] + aperture - crossing


# ------------------------------------------------------------------------------
# Flip codes
# ------------------------------------------------------------------------------

def flip_code(codes, decisions):
    """Lowest code that reads 1, codes swept upward; the decisions must go
    from 0 to 1 once."""
    codes = np.asarray(codes, dtype=int)
    decisions = np.asarray(decisions, dtype=int)
    if codes.size != decisions.size or codes.size < 2:
        raise MeasurementError("one decision a code, two codes at least")
    if np.any(np.diff(codes) <= 0):
        raise MeasurementError("codes must be swept upward")
    ones = np.nonzero(decisions)[0]
    if ones.size == 0 or ones[0] == 0:
        raise MeasurementError("the flip lies outside the codes swept")
    if np.any(decisions[ones[0]:] == 0):
        raise MeasurementError("decisions are not monotonic in the code")
    return int(codes[ones[0]])


def observed_decisions(t, clock, positive, negative, edges, expected, level,
                       tolerance=150e-12, settle=600e-12):
    """Decision at the clk_even edge near each expected instant, and that
    edge less the instant; both slicers of the pair sit at one code and must
    agree."""
    rises = rising_edges(t, clock, level)
    decisions, offsets = [], []
    for edge, instant in zip(edges, expected):
        near = rises[np.abs(rises - (edge + instant)) < tolerance]
        if near.size != 1:
            raise MeasurementError(f"{near.size} clk_even edges within {tolerance * 1e12:.0f} ps "
                                   f"of {edge + instant:.4e} s")
        read = near[0] + settle
        if read > t[-1]:
            raise MeasurementError("the run ends before a decision is read")
        p, n = sample_at(t, positive, [read])[0] > level, sample_at(t, negative, [read])[0] > level
        if p != n:
            raise MeasurementError(f"the pair disagrees at {near[0]:.4e} s")
        decisions.append(int(p))
        offsets.append(near[0] - (edge + instant))
    return decisions, offsets


def judge(pulse, table, bits, start, ui, symbols, edges, codes, aperture, threshold,
          observed):
    """Predicted and observed flip codes, and the model's instant at the
    observed flip less its instant at the predicted one."""
    table_codes, instants = table
    lookup = dict(zip(table_codes.tolist(), instants.tolist()))
    predicted = []
    for symbol, edge, code in zip(symbols, edges, codes):
        if code not in lookup:
            raise MeasurementError(f"strobe table has no code {code}")
        crossing = model_crossing(pulse, bits, start, ui, symbol, threshold)
        predicted.append(int(edge + lookup[code] + aperture > crossing))
    code_predicted = flip_code(codes, predicted)
    code_observed = flip_code(codes, observed)
    return {"code_predicted": code_predicted, "code_observed": code_observed,
            "code_error": code_observed - code_predicted,
            "instant_error_ps": round((lookup[code_observed] - lookup[code_predicted]) * 1e12, 2)}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def read_bits_arg(text):
    if not text or set(text) - {"0", "1"}:
        raise MeasurementError("bits must be a string of 0 and 1")
    return [int(char) for char in text]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coeffshift.flip")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("place", "judge"):
        command = commands.add_parser(name)
        command.add_argument("--pulse", required=True)
        command.add_argument("--strobe", required=True)
        command.add_argument("--bits", required=True, help="DQ bits, 0 and 1")
        command.add_argument("--ui", type=float, required=True)
        command.add_argument("--aperture-ps", type=float, default=0.0)
        command.add_argument("--threshold", type=float, required=True, help="slicer threshold, V")
        command.add_argument("--symbols", type=int, nargs="+", required=True,
                             help="rising DQ symbol of each measurement")
        command.add_argument("--edges", type=float, nargs="+", required=True,
                             help="DQS_T driver edge of each measurement, s")
        command.add_argument("--codes", type=int, nargs="+", required=True,
                             help="code of each measurement, swept upward")
        if name == "judge":
            command.add_argument("--start", type=float, required=True, help="DQ start, s")
            command.add_argument("--data", required=True, help="wrdata: clk_even, qp, qn")
            command.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)

    try:
        if not (len(args.symbols) == len(args.edges) == len(args.codes)):
            raise MeasurementError("one symbol, edge and code a measurement")
        if not (math.isfinite(args.threshold) and math.isfinite(args.ui) and args.ui > 0):
            raise MeasurementError("threshold and ui must be finite, ui positive")
        pulse = read_json(args.pulse, ("t_s", "v_lone_one", "v_zeros"))
        table = strobe_table(read_json(args.strobe, ("codes", "clk_even_rise_s")))
        bits = read_bits_arg(args.bits)
        aperture = args.aperture_ps * 1e-12
        if args.command == "place":
            # the middle measurement, whose edge follows the pattern's own ISI
            middle = len(args.codes) // 2
            start = placement(pulse, table, bits, args.ui, args.symbols[middle],
                              args.edges[middle], args.codes[middle], aperture, args.threshold)
            print(f"dq_start_s = {start:.6e}")
            return 0
        t, (clock, positive, negative) = read_wrdata(args.data, vectors=3)
        lookup = dict(zip(table[0].tolist(), table[1].tolist()))
        missing = [code for code in args.codes if code not in lookup]
        if missing:
            raise MeasurementError(f"strobe table has no code {missing[0]}")
        observed, offsets = observed_decisions(t, clock, positive, negative, args.edges,
                                               [lookup[code] for code in args.codes],
                                               args.vdd / 2)
        values = judge(pulse, table, bits, args.start, args.ui, args.symbols, args.edges,
                       args.codes, aperture, args.threshold, observed)
        values["clock_error_ps"] = round(float(np.median(offsets)) * 1e12, 2)
    except MeasurementError as error:
        print(f"flip: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
