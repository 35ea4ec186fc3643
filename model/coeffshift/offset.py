# ------------------------------------------------------------------------------
# offset.py : slicer offsets and trims from the trim bench
# ------------------------------------------------------------------------------
"""python3 -m coeffshift.offset trim.log --vref 83 --limit 15

Reads the decision records of benches/trim.sp and prints the figures of the
trim bench. A record is one transient of the slicer pair:

    decision CAL CODE_P CODE_N INPUT_MV Q_P Q_N

CAL is 1 with VCAL on both inputs and 0 with the pad, INPUT_MV the pad's DC
level less VCAL, Q_P and Q_N the latched outputs in volts. The search in the
deck only chooses where to look; every figure here rests on the records
alone.
"""

import argparse
import math
import sys
from dataclasses import dataclass

from coeffshift.measure import MeasurementError

SLICERS = ("p", "n")

# Decisions this close to the trip point may disagree with their order. The
# deck's bisection steps 0.094 mV at its last step, and at ff_cold a 0 was
# read 0.045 mV above a 1, the comparator's own memory of its last decision.
REPEATABILITY_MV = 0.1


@dataclass(frozen=True)
class Decision:
    cal: bool
    codes: tuple
    input_mv: float
    levels: tuple


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def parse_log(text):
    """Supply voltage and decision records of one trim.sp log."""
    supply = None
    decisions = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "vdd_v" and len(fields) == 3 and fields[1] == "=":
            supply = finite(fields[2], number)
        elif fields[0] == "decision":
            if len(fields) != 7:
                raise MeasurementError(f"line {number}: a decision needs six fields")
            cal, code_p, code_n = (integer(field, number) for field in fields[1:4])
            if cal not in (0, 1):
                raise MeasurementError(f"line {number}: cal must be 0 or 1")
            values = [finite(field, number) for field in fields[4:]]
            decisions.append(Decision(bool(cal), (code_p, code_n), values[0], tuple(values[1:])))
    if supply is None or supply <= 0:
        raise MeasurementError("no vdd_v line in the log")
    if not decisions:
        raise MeasurementError("no decision records in the log")
    return supply, decisions


def finite(field, number):
    try:
        value = float(field)
    except ValueError:
        raise MeasurementError(f"line {number}: {field!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"line {number}: {field} is not finite")
    return value


def integer(field, number):
    value = finite(field, number)
    if value != round(value):
        raise MeasurementError(f"line {number}: code {field} is not an integer")
    return int(round(value))


def bit(level, supply):
    """1 or 0 from a latched output, refused within a quarter supply of mid-rail."""
    if abs(level - supply / 2) < supply / 4:
        raise MeasurementError(f"output at {level:.3f} V is neither 0 nor 1")
    return int(level > supply / 2)


# ------------------------------------------------------------------------------
# Trip point and crossing
# ------------------------------------------------------------------------------

def trip_point(decisions, slicer, codes, supply):
    """Input in mV (pad less VCAL) where the slicer turns to 1, and its bracket width.

    Uses every pad-input record taken with exactly these two codes. Every 0
    must lie below every 1, or above it by no more than REPEATABILITY_MV, in
    which case the width is that overlap.
    """
    index = SLICERS.index(slicer)
    zeros, ones = [], []
    for decision in decisions:
        if decision.cal or decision.codes != tuple(codes):
            continue
        (ones if bit(decision.levels[index], supply) else zeros).append(decision.input_mv)
    if not zeros or not ones:
        raise MeasurementError(f"slicer {slicer} at codes {tuple(codes)}: trip point not bracketed")
    if max(zeros) - min(ones) > REPEATABILITY_MV:
        raise MeasurementError(f"slicer {slicer} at codes {tuple(codes)}: a 0 at "
                               f"{max(zeros):.3f} mV lies above a 1 at {min(ones):.3f} mV")
    return (max(zeros) + min(ones)) / 2, abs(min(ones) - max(zeros))


def crossing(decisions, slicer, vref, limit, supply):
    """Least trim that reads 1 with VCAL on the input, limit + 1 if none does.

    A larger code is a lower threshold, so the slicer reads more ones as the
    trim grows. The records must show 0 just below the answer and 1 at it.
    """
    index = SLICERS.index(slicer)
    read = {}
    for decision in decisions:
        if not decision.cal:
            continue
        trim = decision.codes[index] - vref
        if abs(trim) > limit:
            raise MeasurementError(f"slicer {slicer}: trim {trim} outside the range of {limit}")
        value = bit(decision.levels[index], supply)
        if read.setdefault(trim, value) != value:
            raise MeasurementError(f"slicer {slicer}: trim {trim} read both 0 and 1")

    zeros = [trim for trim, value in read.items() if value == 0]
    ones = [trim for trim, value in read.items() if value == 1]
    if zeros and ones and max(zeros) > min(ones):
        raise MeasurementError(f"slicer {slicer}: trim {max(zeros)} reads 0 above trim "
                               f"{min(ones)} that reads 1")
    if ones:
        least = min(ones)
        if least > -limit and read.get(least - 1) != 0:
            raise MeasurementError(f"slicer {slicer}: no 0 recorded at trim {least - 1}")
        return least
    if read.get(limit) != 0:
        raise MeasurementError(f"slicer {slicer}: no decision recorded at trim {limit}")
    return limit + 1


def clamp(trim, limit):
    return min(max(trim, -limit), limit)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def evaluate(decisions, supply, vref, limit):
    """Figures of the trim bench, offsets in mV against VCAL.

    The trim of each slicer is whichever of the two codes beside its
    crossing leaves the smaller residual on the pad input. Calibration sees
    VCAL, not the pad, so a logic that stops on the other code is not ruled
    out, and residual_bound_mv is the worst residual at either code. The deck
    reads both codes for both slicers at once, so the records of one side
    carry the codes of both slicers.
    """
    cross = {slicer: crossing(decisions, slicer, vref, limit, supply) for slicer in SLICERS}
    widths = []

    figures = {}
    for slicer in SLICERS:
        trip, width = trip_point(decisions, slicer, (vref, vref), supply)
        figures[f"raw_offset_{slicer}_mv"] = trip
        widths.append(width)

    residual = {}
    bound = 0.0
    disagreement = 0.0
    for index, slicer in enumerate(SLICERS):
        beside = {}
        for side in (-1, 0):
            trims = [clamp(cross[name] + side, limit) for name in SLICERS]
            codes = tuple(vref + trim for trim in trims)
            trip, width = trip_point(decisions, slicer, codes, supply)
            beside[trims[index]] = trip
            widths.append(width)
        trim = min(beside, key=lambda code: (abs(beside[code]), code))
        bound = max(bound, *(abs(value) for value in beside.values()))
        residual[slicer] = beside[trim]
        figures[f"trim_{slicer}"] = trim
        figures[f"residual_{slicer}_mv"] = beside[trim]
        if -limit < cross[slicer] <= limit:
            below, above = beside[cross[slicer] - 1], beside[cross[slicer]]
            disagreement = max(disagreement, -below, above)

    failed = sum(1 for slicer in SLICERS if not -limit < cross[slicer] <= limit)
    figures["residual_offset_mv"] = max(abs(value) for value in residual.values())
    figures["residual_bound_mv"] = bound
    figures["cal_fail"] = failed
    figures["cal_pad_error_mv"] = disagreement
    figures["resolution_mv"] = max(widths)
    figures["decisions"] = len(decisions)
    return figures


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.3f}"
        lines.append(f"{name} = {text}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coeffshift.offset")
    parser.add_argument("log")
    parser.add_argument("--vref", type=int, required=True)
    parser.add_argument("--limit", type=int, required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.log, encoding="utf-8") as handle:
            text = handle.read()
        supply, decisions = parse_log(text)
        figures = evaluate(decisions, supply, args.vref, args.limit)
    except OSError as error:
        print(f"{args.log}: {error.strerror}", file=sys.stderr)
        return 1
    except (MeasurementError, UnicodeDecodeError) as error:
        print(f"{args.log}: {error}", file=sys.stderr)
        return 1
    print(format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
