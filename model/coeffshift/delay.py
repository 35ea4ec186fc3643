# ------------------------------------------------------------------------------
# delay.py : strobe delay and clock figures from waveforms
# ------------------------------------------------------------------------------
"""python3 -m coeffshift.delay {sweep,clocks,strobe} ...

sweep   one wrdata file (dly_in, clk_even) of a run that steps the code
        while the strobe runs: delay range and steps
clocks  one wrdata file (padt, padc, dly_in, clk_even, clk_odd, supply
        currents): duty error, skew, 20-80 % edges and power
strobe  one wrdata file (DQS_T source, clk_even) of a run that steps the code:
        clk_even rising edge after the DQS_T edge, every code 0..63, as lines
        "code seconds" for coeffshift.blockrun strobe
start   the clocks file of a run that starts from a parked strobe: drift of
        the first edges' delay against the delay of the later ones

Code 0 is paired by count, the n-th rising crossing of the clock with the
n-th of its reference, so a deck starts from a DC state whose first
reference crossing makes the first clock crossing. Later codes are paired by
time.
"""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from .measure import MeasurementError, read_wrdata


class DelayError(MeasurementError):
    """A delay or clock figure that cannot be taken from its input."""


# ------------------------------------------------------------------------------
# Edges in a sampled waveform
# ------------------------------------------------------------------------------

def crossings(t, v, level, direction="rise"):
    """Times where v crosses `level` in one direction, linearly interpolated.

    A rising crossing runs from below the level to at or above it, a falling
    one from above to at or below it.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise DelayError("time and value must be two 1-D arrays of one length, two points at least")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v)) and np.isfinite(level)):
        raise DelayError("a time, value or level is not finite")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise DelayError("time is not increasing")
    shifted = v - level
    if direction == "rise":
        index = np.nonzero((shifted[:-1] < 0) & (shifted[1:] >= 0))[0]
    elif direction == "fall":
        index = np.nonzero((shifted[:-1] > 0) & (shifted[1:] <= 0))[0]
    else:
        raise DelayError(f"direction must be rise or fall, not {direction!r}")
    fraction = shifted[index] / (shifted[index] - shifted[index + 1])
    return t[index] + fraction * (t[index + 1] - t[index])


def transition_times(t, v, low, high, direction="rise"):
    """Low-to-high (rise) or high-to-low (fall) crossing intervals, one an edge."""
    if not low < high:
        raise DelayError(f"low level {low} must lie below high level {high}")
    if direction == "rise":
        starts, ends = crossings(t, v, low, "rise"), crossings(t, v, high, "rise")
    else:
        starts, ends = crossings(t, v, high, "fall"), crossings(t, v, low, "fall")
    times = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            times.append(later[0] - start)
    return np.array(times)


# ------------------------------------------------------------------------------
# Delay against code
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class CodeSteps:
    range: float
    step_max: float
    step_min: float
    step_max_code: int
    step_min_code: int


def code_steps(delays):
    """Range and the largest and smallest step of delays listed by code.

    range = delay[last] - delay[0]. A step at code c is delay[c] - delay[c-1],
    so a negative step_min marks a non-monotonic code.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2:
        raise DelayError("delays must be a 1-D list of two codes at least")
    if not np.all(np.isfinite(delays)):
        raise DelayError("a delay is not finite")
    steps = np.diff(delays)
    largest = int(np.argmax(steps))
    smallest = int(np.argmin(steps))
    return CodeSteps(float(delays[-1] - delays[0]), float(steps[largest]),
                     float(steps[smallest]), largest + 1, smallest + 1)


def code_steps_from_edges(reference, output):
    """code_steps of output[c] - reference[c], two edge times listed by code.

    An output edge that does not follow its reference is refused, because it
    means edges were swapped or counted from the wrong start.
    """
    reference = np.asarray(reference, dtype=float)
    output = np.asarray(output, dtype=float)
    if reference.shape != output.shape:
        raise DelayError(f"{reference.size} reference edges against {output.size} output edges")
    delays = output - reference
    if np.any(delays <= 0):
        code = int(np.argmax(delays <= 0))
        raise DelayError(f"code {code}: output edge at or before its reference edge")
    return code_steps(delays)


def sweep_delays(reference, clock, codes, first, every, period):
    """Delay of each code in a sweep that steps the code while the strobe runs.

    Code k is measured on reference rising edge first + every * k (0-based).
    Code 0 pairs by count, from the DC start. Each later code takes the one
    clock edge within 0.4 period of its reference edge plus the delay of the
    code before, so an edge disturbed by a code change cannot be taken.
    Returns (delays, extra), extra being clock rising edges beyond one for
    each reference edge that the record should show at its output.
    """
    reference = np.asarray(reference, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if codes < 2 or first < 0 or every < 1:
        raise DelayError("the sweep needs two codes, first >= 0 and every >= 1")
    last = first + every * (codes - 1)
    if reference.size <= last:
        raise DelayError(f"{reference.size} reference edges, edge {last} needed")
    delays = []
    for code in range(codes):
        start = reference[first + every * code]
        if code == 0:
            if clock.size <= first:
                raise DelayError(f"{clock.size} clock edges, edge {first} needed for code 0")
            end = clock[first]
        else:
            near = clock[np.abs(clock - (start + delays[-1])) < 0.4 * period]
            if near.size != 1:
                raise DelayError(f"code {code}: {near.size} clock edges where one was expected")
            end = near[0]
        if end <= start:
            raise DelayError(f"code {code}: clock edge at or before its reference edge")
        delays.append(end - start)

    # every reference edge up to the last measured one, at the delay of the
    # code measured next, must appear once at the output
    measured = first + every * np.arange(codes)
    owner = np.minimum(np.searchsorted(measured, np.arange(last + 1)), codes - 1)
    expected = reference[:last + 1] + np.asarray(delays)[owner]
    window = (clock > expected[0] - 0.4 * period) & (clock < expected[-1] + 0.4 * period)
    return np.array(delays), int(np.count_nonzero(window)) - expected.size


@dataclass(frozen=True)
class StartDrift:
    drift: float
    lost: int
    settled: float


def start_drift(reference, clock, anchor, period, count=10, end=None):
    """Delay of the first `count` edges from a parked start against the settled delay.

    Each reference edge takes the one clock edge within 0.4 period of the
    reference plus `anchor`, a delay taken from a running strobe. The settled
    delay is the median over the reference edges after the first `count`
    whose window ends before `end` (three at least). drift is the first
    edges' delay less the settled one, the worst with its sign; an edge with
    no clock edge in its window is lost and left out of the drift.
    """
    reference = np.asarray(reference, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if not (np.isfinite(anchor) and anchor > 0 and period > 0 and count >= 1):
        raise DelayError("the start drift needs a positive anchor, period and count")
    if end is None:
        end = clock[-1] if clock.size else 0.0
    window = 0.4 * period
    delays = []
    for edge in reference:
        if edge + anchor + window > end:
            break
        near = clock[np.abs(clock - (edge + anchor)) < window]
        if near.size > 1:
            raise DelayError(f"{near.size} clock edges in the window of the edge at {edge:.4e} s")
        delays.append(near[0] - edge if near.size else np.nan)
    delays = np.array(delays)
    if delays.size < count + 3:
        raise DelayError(f"{delays.size} edges fit the record, {count + 3} needed")
    later = delays[count:]
    if np.any(np.isnan(later)):
        raise DelayError("a later edge has no clock edge, the anchor does not fit")
    settled = float(np.median(later))
    first = delays[:count]
    found = first[~np.isnan(first)]
    if found.size == 0:
        raise DelayError(f"none of the first {count} edges reached the clock")
    return StartDrift(worst(found - settled), int(count - found.size), settled)


# ------------------------------------------------------------------------------
# Clock quality
# ------------------------------------------------------------------------------

def duty_errors(rises, falls):
    """High time less half the period, for every full cycle that the edges hold."""
    rises = np.sort(np.asarray(rises, dtype=float))
    falls = np.sort(np.asarray(falls, dtype=float))
    errors = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise DelayError(f"{inside.size} falling edges in the cycle from {first:.4e} s")
        errors.append((inside[0] - first) - (second - first) / 2.0)
    if not errors:
        raise DelayError("no full cycle between two rising edges")
    return np.array(errors)


def skews(leading, trailing, window):
    """trailing - leading for each leading edge with one trailing edge within window."""
    leading = np.asarray(leading, dtype=float)
    trailing = np.asarray(trailing, dtype=float)
    if window <= 0:
        raise DelayError("the skew window must be positive")
    values = []
    for edge in leading:
        near = trailing[np.abs(trailing - edge) < window]
        if near.size > 1:
            raise DelayError(f"{near.size} complementary edges within the window at {edge:.4e} s")
        if near.size:
            values.append(near[0] - edge)
    if not values:
        raise DelayError("no complementary edge pairs")
    return np.array(values)


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise DelayError("no values to choose from")
    return float(values[np.argmax(np.abs(values))])


def mean_power(t, current, volts, start, stop):
    """Average power drawn by a supply source over [start, stop].

    ngspice counts a source's current into its positive node, so a supply
    that delivers power shows a negative current.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if not t[0] <= start < stop <= t[-1]:
        raise DelayError(f"power window {start:.4e}..{stop:.4e} s lies outside the record")
    grid = np.linspace(start, stop, 2001)
    power = -volts * float(np.mean(np.interp(grid, t, current)))
    if power < 0:
        raise DelayError(f"supply sinks {-power:.3e} W, its current sign is wrong")
    return power


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

def sweep(args):
    t, (reference, clock) = read_wrdata(args.data, 2)
    half = args.vdd / 2
    delays, extra = sweep_delays(crossings(t, reference, half), crossings(t, clock, half),
                                 args.codes, args.first, args.every, args.period)
    steps = code_steps(delays)
    print(f"range_ps = {steps.range * 1e12:.2f}")
    print(f"step_max_ps = {steps.step_max * 1e12:.2f}")
    print(f"step_min_ps = {steps.step_min * 1e12:.2f}")
    print(f"step_max_code = {steps.step_max_code}")
    print(f"step_min_code = {steps.step_min_code}")
    print(f"delay_code0_ps = {delays[0] * 1e12:.2f}")
    print(f"delay_code{args.codes - 1}_ps = {delays[-1] * 1e12:.2f}")
    print(f"extra_edges = {extra}")
    if args.table:
        with open(args.table, "w", encoding="utf-8") as handle:
            for code, delay in enumerate(delays):
                handle.write(f"{code} {delay:.6e}\n")


def clocks(args):
    names = ["padt", "padc", "dly_in", "clk_even", "clk_odd"] + [
        f"i_{block}" for block in args.blocks]
    t, values = read_wrdata(args.data, len(names))
    wave = dict(zip(names, values))
    half, low, high = args.vdd / 2, 0.2 * args.vdd, 0.8 * args.vdd
    settled = t >= args.settle
    if np.count_nonzero(settled) < 2:
        raise DelayError(f"nothing recorded after {args.settle:.4e} s")
    ts = t[settled]

    def edges(name, direction):
        return crossings(ts, wave[name][settled], half, direction)

    pad = wave["padt"][settled] - wave["padc"][settled]
    pad_duty = worst(duty_errors(crossings(ts, pad, 0.0, "rise"), crossings(ts, pad, 0.0, "fall")))
    rx_duty = worst(duty_errors(edges("dly_in", "rise"), edges("dly_in", "fall")))
    even_rise, even_fall = edges("clk_even", "rise"), edges("clk_even", "fall")
    odd_rise, odd_fall = edges("clk_odd", "rise"), edges("clk_odd", "fall")
    clk_duty = worst(duty_errors(even_rise, even_fall))
    skew = worst(np.concatenate([skews(even_rise, odd_fall, args.period / 4),
                                 skews(even_fall, odd_rise, args.period / 4)]))
    edge = max(float(np.max(transition_times(ts, wave[name][settled], low, high, direction)))
               for name in ("clk_even", "clk_odd") for direction in ("rise", "fall"))

    # power over whole periods, ending at the last clk_even rising edge
    stop = float(even_rise[-1])
    start = stop - args.periods * args.period
    print(f"{args.prefix}pad_duty_error_ps = {pad_duty * 1e12:.2f}")
    print(f"{args.prefix}rx_duty_error_ps = {rx_duty * 1e12:.2f}")
    print(f"{args.prefix}clk_duty_error_ps = {clk_duty * 1e12:.2f}")
    print(f"{args.prefix}skew_ps = {skew * 1e12:.2f}")
    print(f"{args.prefix}edge_max_ps = {edge * 1e12:.2f}")
    total = 0.0
    for block in args.blocks:
        power = mean_power(t, wave[f"i_{block}"], args.vdd, start, stop)
        total += power
        print(f"{args.prefix}power_{block}_mw = {power * 1e3:.3f}")
    print(f"{args.prefix}power_mw = {total * 1e3:.3f}")


def start(args):
    t, values = read_wrdata(args.data, args.columns)
    reference, clock = values[2], values[3]
    half = args.vdd / 2
    results = [start_drift(crossings(t, reference, half, direction),
                           crossings(t, clock, half, direction),
                           args.anchor, args.period, args.count, end=t[-1])
               for direction in ("rise", "fall")]
    print(f"{args.prefix}drift_ps = {worst([r.drift for r in results]) * 1e12:.2f}")
    print(f"{args.prefix}lost_edges = {sum(r.lost for r in results)}")
    print(f"{args.prefix}settled_rise_ps = {results[0].settled * 1e12:.2f}")
    print(f"{args.prefix}settled_fall_ps = {results[1].settled * 1e12:.2f}")


def strobe(args):
    """clk_even rising edge after the DQS_T driver edge, every code.

    One run steps through the simulated codes as the sweep does. Codes that
    were not simulated are interpolated linearly between their neighbours;
    code 0 and the last code must be simulated.
    """
    simulated = list(args.simulated)
    if simulated != sorted(set(simulated)) or simulated[0] != 0 or simulated[-1] != args.codes - 1:
        raise DelayError(f"simulated codes must rise from 0 to {args.codes - 1}")
    t, (driver, clock) = read_wrdata(args.data, 2)
    instants, extra = sweep_delays(crossings(t, driver, args.driver_mid),
                                   crossings(t, clock, args.vdd / 2), len(simulated),
                                   args.first, args.every, args.period)
    per_code = np.interp(np.arange(args.codes), simulated, instants)
    with open(args.out, "w", encoding="utf-8") as handle:
        for code, instant in enumerate(per_code):
            handle.write(f"{code} {instant:.6e}\n")
    steps = code_steps(per_code)
    print(f"strobe_code0_ps = {per_code[0] * 1e12:.2f}")
    print(f"strobe_code{args.codes - 1}_ps = {per_code[-1] * 1e12:.2f}")
    print(f"strobe_step_min_ps = {steps.step_min * 1e12:.2f}")
    print(f"strobe_extra_edges = {extra}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coeffshift.delay")
    commands = parser.add_subparsers(dest="command", required=True)

    one = commands.add_parser("sweep")
    one.add_argument("--data", required=True, help="wrdata of dly_in and clk_even")
    one.add_argument("--codes", type=int, default=64)
    one.add_argument("--vdd", type=float, required=True)
    one.add_argument("--first", type=int, required=True, help="reference edge of code 0, 0-based")
    one.add_argument("--every", type=int, required=True, help="reference edges a code")
    one.add_argument("--period", type=float, default=1e-9)
    one.add_argument("--table", help="write lines 'code delay_s' here")

    two = commands.add_parser("clocks")
    two.add_argument("--data", required=True)
    two.add_argument("--vdd", type=float, required=True)
    two.add_argument("--period", type=float, default=1e-9)
    two.add_argument("--settle", type=float, required=True, help="start of the judged record, s")
    two.add_argument("--periods", type=int, default=2, help="periods averaged for power")
    two.add_argument("--blocks", nargs="+", default=["dqs_rx", "dqs_delay", "clk_gen"])
    two.add_argument("--prefix", default="", help="put before every figure name")

    three = commands.add_parser("strobe")
    three.add_argument("--data", required=True, help="wrdata of the DQS_T source and clk_even")
    three.add_argument("--simulated", type=int, nargs="+", required=True, help="codes in run order")
    three.add_argument("--codes", type=int, default=64)
    three.add_argument("--vdd", type=float, required=True)
    three.add_argument("--driver-mid", type=float, required=True, help="middle of the DQS_T ramp, V")
    three.add_argument("--first", type=int, required=True, help="driver edge of code 0, 0-based")
    three.add_argument("--every", type=int, required=True, help="driver edges a code")
    three.add_argument("--period", type=float, default=1e-9)
    three.add_argument("--out", required=True, help="lines 'code seconds'")

    four = commands.add_parser("start")
    four.add_argument("--data", required=True, help="clocks file, dly_in and clk_even third and fourth")
    four.add_argument("--columns", type=int, default=8, help="signals in the file")
    four.add_argument("--vdd", type=float, required=True)
    four.add_argument("--anchor", type=float, required=True, help="delay of a running strobe, s")
    four.add_argument("--period", type=float, default=1e-9)
    four.add_argument("--count", type=int, default=10, help="first edges judged")
    four.add_argument("--prefix", default="", help="put before every figure name")

    args = parser.parse_args(argv)
    try:
        {"sweep": sweep, "clocks": clocks, "strobe": strobe, "start": start}[args.command](args)
    except (MeasurementError, OSError) as error:
        print(f"coeffshift.delay: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
