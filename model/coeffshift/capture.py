# ------------------------------------------------------------------------------
# capture.py : first capture setup and hold, back-end bit check
# ------------------------------------------------------------------------------
"""Setup and hold of a flop's data pin against its clock pin, and the words
that the deserialisers deliver against the bits fed to the slicers."""

import argparse
import math
import sys

import numpy as np

from coeffshift.measure import (MeasurementError, check_bits, compare_bits, read_wrdata,
                                rising_edges, sample_at)

DATA_BITS = 8
ERROR_BITS = 12
ERROR_SLICERS = ("low", "centre", "high")

# The first word after the reset release holds bits decided before it.
FILL_WORDS = 1


# ------------------------------------------------------------------------------
# Setup and hold
# ------------------------------------------------------------------------------

def crossings(t, v, level):
    """Times where v crosses `level` in either direction, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    above = v >= 0
    index = np.nonzero(above[:-1] != above[1:])[0]
    fraction = -v[index] / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def capture_margins(t, data, clock, level, start, stop):
    """Setup and hold of every rising clock edge in [start, stop].

    Setup is the time from the data's last crossing to the edge, hold the time
    from the edge to its next crossing, both at `level`. A side with no
    crossing in the record is infinite. Returns (edges, setup, hold).
    """
    edges = rising_edges(t, clock, level)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size == 0:
        raise MeasurementError(f"no rising clock edge between {start} and {stop} s")
    changes = crossings(t, data, level)
    inside = changes[(changes >= edges[0]) & (changes <= edges[-1])]
    if inside.size == 0:
        raise MeasurementError("the data never changes between the first and last edge")
    before = np.searchsorted(changes, edges, side="right") - 1
    after = before + 1
    setup = np.where(before >= 0, edges - changes[np.clip(before, 0, None)], np.inf)
    hold = np.where(after < changes.size,
                    changes[np.clip(after, None, changes.size - 1)] - edges, np.inf)
    return edges, setup, hold


def worst(margins):
    """(name, value) of the least finite margin over named arrays."""
    least = None
    for name, values in margins.items():
        values = np.asarray(values, dtype=float)
        finite = values[np.isfinite(values)]
        if finite.size == 0:
            continue
        value = float(np.min(finite))
        if least is None or value < least[1]:
            least = (name, value)
    if least is None:
        raise MeasurementError("no finite margin in any stream")
    return least


# ------------------------------------------------------------------------------
# Slicer trip points
# ------------------------------------------------------------------------------

def trip_point(levels, decisions):
    """Input level half way between the highest level read 0 and the lowest
    read 1. The decisions must be 0 below and 1 above one step, and both must
    occur, or the trip point is not bracketed."""
    levels = np.asarray(levels, dtype=float)
    decisions = check_bits(decisions, "decisions")
    if levels.size != decisions.size:
        raise MeasurementError(f"{levels.size} levels and {decisions.size} decisions")
    order = np.argsort(levels, kind="stable")
    levels, decisions = levels[order], decisions[order]
    ones = np.nonzero(decisions)[0]
    if ones.size == 0 or ones[0] == 0:
        raise MeasurementError("the trip point lies outside the levels swept")
    if np.any(decisions[ones[0]:] == 0):
        raise MeasurementError("decisions are not monotonic in the input level")
    return 0.5 * (levels[ones[0] - 1] + levels[ones[0]])


def trip_points(t, clock, positive, negative, step, select, level, settle):
    """Trip points of the +h1 and -h1 slicers of one pair, as offsets from
    their thresholds. At each rising clock edge the pad sits `step` above the
    threshold that `select` names (+h1 above half scale), and the selected
    slicer's decision is read `settle` after the edge."""
    edges = rising_edges(t, clock, level)
    edges = edges[edges + settle <= t[-1]]
    if edges.size == 0:
        raise MeasurementError("no clock edge to read a decision at")
    steps = sample_at(t, step, edges)
    chosen = sample_at(t, select, edges) > 0.5
    decided_p = sample_at(t, positive, edges + settle) > level
    decided_n = sample_at(t, negative, edges + settle) > level
    return (trip_point(steps[chosen], decided_p[chosen]),
            trip_point(steps[~chosen], decided_n[~chosen]))


def resolution_delays(t, clock, positive, negative, step, select, level, trips,
                      small, large, window=900e-12):
    """Clock to output of the selected slicer at the small and the large
    overdrive about its trip point, worst over both slicers and both output
    edges. Every decision must be the one its input asks for. Returns
    (small_s, large_s, delay_s), delay_s the largest small-less-large
    difference of one slicer and one edge."""
    edges = rising_edges(t, clock, level)
    edges = edges[edges + window <= t[-1]]
    steps = sample_at(t, step, edges)
    chosen = sample_at(t, select, edges) > 0.5
    times = {}
    for name, output, trip, mask in (("p", positive, trips[0], chosen),
                                     ("n", negative, trips[1], ~chosen)):
        changes = crossings(t, output, level)
        for edge, value in zip(edges[mask], steps[mask]):
            drive = value - trip
            size = next((label for label, magnitude in (("small", small), ("large", large))
                         if abs(abs(drive) - magnitude) < 0.1 * small), None)
            if size is None:
                continue
            decided = sample_at(t, output, [edge + window])[0] > level
            if decided != (drive > 0):
                raise MeasurementError(
                    f"{name} slicer decided {int(decided)} at {drive * 1e3:.2f} mV at {edge:.4e} s")
            after = changes[(changes > edge) & (changes < edge + window)]
            if after.size:
                key = (name, size, "rise" if decided else "fall")
                times.setdefault(key, []).append(after[0] - edge)
    delays, small_worst, large_worst = [], 0.0, 0.0
    for name in ("p", "n"):
        for direction in ("rise", "fall"):
            slow = times.get((name, "small", direction), [])
            fast = times.get((name, "large", direction), [])
            if len(slow) < 2 or len(fast) < 2:
                raise MeasurementError(f"fewer than two {direction} edges of the {name} slicer "
                                       "at each overdrive")
            small_worst = max(small_worst, max(slow))
            large_worst = max(large_worst, max(fast))
            delays.append(max(slow) - max(fast))
    return small_worst, large_worst, max(delays)


# ------------------------------------------------------------------------------
# Words against the bits fed
# ------------------------------------------------------------------------------

def received_words(t, rx_clk, data, errors, level, reset):
    """rx_data and rx_err bits at each rx_clk rising edge after the fill."""
    edges = rising_edges(t, rx_clk, level)
    edges = edges[edges > reset][FILL_WORDS:]
    if edges.size < 2:
        raise MeasurementError("fewer than two rx_clk edges after the fill")
    if len(data) != DATA_BITS or len(errors) != ERROR_BITS:
        raise MeasurementError(f"{len(data)} data and {len(errors)} error outputs")
    words = np.array([sample_at(t, v, edges) > level for v in data], dtype=np.uint8).T
    triplets = np.array([sample_at(t, v, edges) > level for v in errors], dtype=np.uint8).T
    return words, triplets


def check_words(words, triplets, sent, expected, min_bits=64):
    """Bit errors of the data words against `sent`, and of every error bit
    against the one expected for the even bit it must land beside.

    expected maps low, centre and high to one bit for each even bit of
    `sent`. Returns (errors, compared, lag, swapped).
    """
    sent = check_bits(sent, "sent")
    words = np.asarray(words)
    triplets = np.asarray(triplets)
    if words.ndim != 2 or words.shape[1] != DATA_BITS:
        raise MeasurementError(f"data words are not {DATA_BITS} bits wide")
    if triplets.shape != (words.shape[0], ERROR_BITS):
        raise MeasurementError(f"error words are not {ERROR_BITS} bits wide, one a data word")
    even_count = (sent.size + 1) // 2
    columns = {}
    for slicer in ERROR_SLICERS:
        if slicer not in expected:
            raise MeasurementError(f"no expected bits for the {slicer} error slicer")
        columns[slicer] = check_bits(expected[slicer], slicer)
        if columns[slicer].size != even_count:
            raise MeasurementError(
                f"{columns[slicer].size} expected {slicer} bits for {even_count} even bits")

    result = compare_bits(words.reshape(-1), sent, min_bits)
    errors, compared = result.errors, result.compared
    for word in range(words.shape[0]):
        for position in range(4):
            index = result.lag + 8 * word + 2 * position + int(result.swapped)
            if not 0 <= index < sent.size:
                continue
            if index % 2:
                raise MeasurementError(f"error bits sit beside odd bit {index}")
            for offset, slicer in enumerate(ERROR_SLICERS):
                compared += 1
                got = triplets[word, 3 * position + offset]
                errors += int(got != columns[slicer][index // 2])
    return errors, compared, result.lag, result.swapped


def read_expected(path):
    """Sent bits, then the low, centre and high error bits, a line each."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from error
    if len(lines) != 1 + len(ERROR_SLICERS) or any(set(line) - {"0", "1"} for line in lines):
        raise MeasurementError(f"{path}: needs four lines of 0 and 1")
    bits = [np.array([int(char) for char in line], dtype=np.uint8) for line in lines]
    return bits[0], dict(zip(ERROR_SLICERS, bits[1:]))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def backend_figures(args):
    streams = args.streams
    vectors = 1 + DATA_BITS + ERROR_BITS + 2 * len(streams)
    t, values = read_wrdata(args.data, vectors=vectors)
    level = args.vdd / 2
    rx_clk = values[0]
    data = values[1:1 + DATA_BITS]
    errors = values[1 + DATA_BITS:1 + DATA_BITS + ERROR_BITS]
    probes = values[1 + DATA_BITS + ERROR_BITS:]

    sent, expected = read_expected(args.expected)
    words, triplets = received_words(t, rx_clk, data, errors, level, args.reset)
    count, compared, lag, swapped = check_words(words, triplets, sent, expected)

    stop = t[-1] - args.tail
    setups, holds = {}, {}
    for index, stream in enumerate(streams):
        _, setup, hold = capture_margins(t, probes[2 * index], probes[2 * index + 1],
                                         level, args.reset, stop)
        setups[stream], holds[stream] = setup, hold

    out = {"errors": count, "bits_compared": compared, "word_lag": lag,
           "even_odd_swapped": int(swapped)}
    if not (math.isfinite(args.resolution) and args.resolution >= 0):
        raise MeasurementError("the resolution delay must be zero or positive")
    out["setup_large_min_ps"] = round(worst(setups)[1] * 1e12, 1)
    out["setup_min_ps"] = round((worst(setups)[1] - args.resolution) * 1e12, 1)
    out["hold_min_ps"] = round(worst(holds)[1] * 1e12, 1)
    for stream in streams:
        setup = worst({stream: setups[stream]})[1] - args.resolution
        out[f"setup_{stream}_ps"] = round(setup * 1e12, 1)
        out[f"hold_{stream}_ps"] = round(worst({stream: holds[stream]})[1] * 1e12, 1)
    return out


def trip_figures(args):
    t, (clock, positive, negative, step, select) = read_wrdata(args.data, vectors=5)
    trip_p, trip_n = trip_points(t, clock, positive, negative, step, select,
                                 args.vdd / 2, args.settle)
    return {"trip_p_mv": round(trip_p * 1e3, 3), "trip_n_mv": round(trip_n * 1e3, 3)}


def resolution_figures(args):
    t, (clock, positive, negative, step, select) = read_wrdata(args.data, vectors=5)
    small, large, delay = resolution_delays(
        t, clock, positive, negative, step, select, args.vdd / 2,
        (args.trip_p, args.trip_n), args.small, args.large)
    return {"ctoq_small_ps": round(small * 1e12, 1), "ctoq_large_ps": round(large * 1e12, 1),
            "resolution_delay_ps": round(delay * 1e12, 1)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coeffshift.capture")
    commands = parser.add_subparsers(dest="command", required=True)
    trip = commands.add_parser("trip", help="slicer pair trip points on a staircase")
    trip.add_argument("--data", required=True,
                      help="wrdata: clock, +h1 and -h1 decisions, step, select")
    trip.add_argument("--vdd", type=float, required=True)
    trip.add_argument("--settle", type=float, default=450e-12)
    resolution = commands.add_parser("resolution",
                                     help="slicer clock to output, small against large overdrive")
    resolution.add_argument("--data", required=True,
                            help="wrdata: clock, +h1 and -h1 decisions, step, select")
    resolution.add_argument("--vdd", type=float, required=True)
    resolution.add_argument("--trip-p", type=float, required=True)
    resolution.add_argument("--trip-n", type=float, required=True)
    resolution.add_argument("--small", type=float, required=True)
    resolution.add_argument("--large", type=float, required=True)
    backend = commands.add_parser("backend", help="back-end bench figures")
    backend.add_argument("--data", required=True,
                         help="wrdata: rx_clk, rx_data0..7, rx_err0..11, then data and "
                              "clock of each stream's first capture")
    backend.add_argument("--expected", required=True)
    backend.add_argument("--vdd", type=float, required=True)
    backend.add_argument("--reset", type=float, required=True)
    backend.add_argument("--tail", type=float, default=1e-9,
                         help="clock edges this close to the record's end are left out")
    backend.add_argument("--streams", nargs="+", required=True)
    backend.add_argument("--resolution", type=float, required=True,
                         help="extra clock to output of a small decision, s, taken off every setup")
    args = parser.parse_args(argv)
    if not (math.isfinite(args.vdd) and args.vdd > 0):
        print("capture: vdd must be positive", file=sys.stderr)
        return 1
    try:
        values = {"backend": backend_figures, "trip": trip_figures,
                  "resolution": resolution_figures}[args.command](args)
    except MeasurementError as error:
        print(f"capture: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
