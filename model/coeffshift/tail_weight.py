# ------------------------------------------------------------------------------
# tail_weight.py : comparator tail weight and kick from the tail bench
# ------------------------------------------------------------------------------
"""python3 -m coeffshift.tail_weight {flip,kick} ...

flip  bisection steps of tail_weight.sp: the kicked input at which each slicer
      flips against the tail-node differential at its aperture, and g_t
kick  differential kick of the clocked comparators on a tail node at rest
"""

import argparse
import math
import sys

import numpy as np

from .measure import MeasurementError, read_wrdata, rising_edges, sample_at

# The error slicers' weight is the mean of their weights at the one and zero
# levels, against which the data slicers' is compared.
DATA_CASE = "data"
ERROR_CASES = ("one", "zero")
# Least span of the tail-node differential over the settings of one case
MIN_TAIL_SPAN_V = 10e-3


# ------------------------------------------------------------------------------
# Flip inputs
# ------------------------------------------------------------------------------

def read_steps(path):
    """Lines "step CASE SETTING INDEX offset_v input_v tail_v decision_v" of
    an ngspice log, other lines skipped. Returns {(case, setting): [rows]}
    with rows (index, offset, input, tail, decision voltage) in file order."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from error
    except UnicodeDecodeError as error:
        raise MeasurementError(f"{path}: not a text file") from error
    steps = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0] != "step":
            continue
        if len(fields) != 8:
            raise MeasurementError(f"{path}:{number}: a step line holds {len(fields)} fields, 8 expected")
        try:
            index = int(fields[3])
            values = [float(field) for field in fields[4:]]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: garbled step line") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: a step value is not finite")
        steps.setdefault((fields[1], fields[2]), []).append((index, *values))
    if not steps:
        raise MeasurementError(f"{path}: no step lines")
    return steps


def flip_point(rows, count, span, half):
    """(input, tail) at the flip of one bisection of `count` steps over
    offsets -span..+span: the mean of the two steps that bracket it. The
    steps must be those of a bisection whose decisions rise with the offset."""
    if [row[0] for row in rows] != list(range(count)):
        raise MeasurementError(f"steps {[row[0] for row in rows]}, 0 to {count - 1} expected")
    # ngspice prints six digits, so an offset matches within a hundredth of
    # the last step
    tolerance = 0.01 * span / 2 ** count
    low, high = -span, span
    for index, offset, _, _, decision in rows:
        if abs(offset - 0.5 * (low + high)) > tolerance:
            raise MeasurementError(f"step {index} at {offset} V is not the bisection's next offset")
        if decision > half:
            high = offset
        else:
            low = offset
    ones = [row for row in rows if row[4] > half]
    zeros = [row for row in rows if row[4] <= half]
    if not ones or not zeros:
        raise MeasurementError("the bisection never saw both decisions, so its span misses the flip")
    upper = min(ones, key=lambda row: row[1])
    lower = max(zeros, key=lambda row: row[1])
    if upper[1] <= lower[1]:
        raise MeasurementError("a one below a zero: the decisions do not rise with the offset")
    if upper[2] <= lower[2]:
        raise MeasurementError("the kicked input does not rise with the offset across the flip")
    return 0.5 * (upper[2] + lower[2]), 0.5 * (upper[3] + lower[3])


def weights(steps, count, span, half):
    """g_t of each case, -d(flip input)/d(tail), from a line through its
    settings' flip points. A tail subtracted from the input gives g_t < 0."""
    cases = {}
    for (case, setting), rows in steps.items():
        cases.setdefault(case, {})[setting] = flip_point(rows, count, span, half)
    figures = {}
    for case, points in sorted(cases.items()):
        if len(points) < 2:
            raise MeasurementError(f"case {case} has {len(points)} tail setting, two or more expected")
        inputs = np.array([point[0] for point in points.values()])
        tails = np.array([point[1] for point in points.values()])
        if np.ptp(tails) < MIN_TAIL_SPAN_V:
            raise MeasurementError(f"case {case}: the tail node spans {1e3 * np.ptp(tails):.2f} mV, "
                                   f"under {1e3 * MIN_TAIL_SPAN_V:.0f}")
        slope, intercept = np.polyfit(tails, inputs, 1)
        residual = inputs - (slope * tails + intercept)
        figures[f"g_{case}"] = -float(slope)
        figures[f"flip_{case}_mv"] = 1e3 * float(intercept)
        figures[f"fit_{case}_mv"] = 1e3 * float(np.abs(residual).max())
    return figures


def spread(figures):
    """Data slicers' g_t against the mean of the error slicers' at the two
    levels, in percent."""
    names = [f"g_{case}" for case in (DATA_CASE, *ERROR_CASES)]
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"no {', '.join(missing)} to compare")
    error_mean = np.mean([figures[f"g_{case}"] for case in ERROR_CASES])
    if error_mean == 0.0 or np.sign(error_mean) != np.sign(figures[f"g_{DATA_CASE}"]):
        raise MeasurementError("the error and data slicers' weights differ in sign")
    return 100.0 * (figures[f"g_{DATA_CASE}"] / error_mean - 1.0)


# ------------------------------------------------------------------------------
# Kick on the tail node
# ------------------------------------------------------------------------------

def kick(t, clock, tail_p, tail_n, aperture, before, half, skip=2):
    """Differential tail node at each sampling instant (clock crossing plus
    aperture) and its change from `before` ahead of the crossing, edges after
    the first `skip`. The node rests at zero with no comparator clocked."""
    edges = rising_edges(t, clock, half)[skip:]
    if edges.size < 4:
        raise MeasurementError(f"{edges.size} clock edges after the first {skip}, four or more expected")
    tail = np.asarray(tail_p, dtype=float) - np.asarray(tail_n, dtype=float)
    at = sample_at(t, tail, edges + aperture)
    ahead = sample_at(t, tail, edges - before)
    return {"kick_max_mv": 1e3 * float(np.abs(at).max()),
            "kick_edge_max_mv": 1e3 * float(np.abs(at - ahead).max())}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coeffshift.tail_weight")
    commands = parser.add_subparsers(dest="command", required=True)

    flip = commands.add_parser("flip")
    flip.add_argument("--log", required=True, help="ngspice log of tail_weight.sp with its step lines")
    flip.add_argument("--steps", type=int, required=True, help="bisection steps of each setting")
    flip.add_argument("--span", type=float, required=True, help="offsets searched, -span to +span, V")
    flip.add_argument("--vdd", type=float, required=True)

    kicked = commands.add_parser("kick")
    kicked.add_argument("--data", required=True, help="wrdata of clk_even, te_p, te_n")
    kicked.add_argument("--aperture", type=float, required=True, help="sampling instant after the crossing, s")
    kicked.add_argument("--before", type=float, default=20e-12, help="reference ahead of the crossing, s")
    kicked.add_argument("--vdd", type=float, required=True)

    args = parser.parse_args(argv)
    try:
        if args.command == "flip":
            if args.steps < 2 or args.span <= 0:
                raise MeasurementError("two steps or more over a positive span are needed")
            figures = weights(read_steps(args.log), args.steps, args.span, args.vdd / 2.0)
            if all(f"g_{case}" in figures for case in (DATA_CASE, *ERROR_CASES)):
                figures["spread_pct"] = spread(figures)
            print_figures(figures)
        else:
            t, (clock, tail_p, tail_n) = read_wrdata(args.data, vectors=3)
            print_figures(kick(t, clock, tail_p, tail_n, args.aperture, args.before, args.vdd / 2.0))
    except MeasurementError as error:
        print(f"coeffshift.tail_weight: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
