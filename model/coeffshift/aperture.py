# ------------------------------------------------------------------------------
# aperture.py : slicer sampling instants from ramp runs
# ------------------------------------------------------------------------------
"""python3 -m coeffshift.aperture {paths,sweep} ...

A slicer's aperture is the instant, after its clock's rising crossing at
half the supply, at which a slowly moving input decides as if sampled there.
A ramp through the threshold decides one when it crosses after that instant
and zero before it (the other way round for a falling ramp). With an input
offset the two flips part by the same time either side, so their mean is the
aperture and half their distance, times the slope, is the offset.

paths   run with the clocks held: delay from the ramp source's zero crossing
        to each slicer's input crossing its threshold, and the delay from the
        clock source to clk_even and clk_odd
sweep   run with the ramps moved across the clock edges: aperture and offset
        of every slicer
"""

import argparse
import json
import sys
from dataclasses import dataclass

import numpy as np

from .delay import crossings
from .measure import MeasurementError, comparator_margin, read_wrdata

# Latch outputs are read this long after their clock's crossing, before the
# next edge of the other clock can disturb the pad.
READ_AFTER_S = 450e-12

# A crossing is looked for within this window of its planned time.
WINDOW_S = 120e-12


class ApertureError(MeasurementError):
    """An aperture that cannot be found from its run."""


def parse_slicers(items):
    """NAME:CLOCK pairs, CLOCK even or odd, in wrdata order."""
    slicers = []
    for item in items:
        name, _, clock = item.partition(":")
        if not name or clock not in ("even", "odd"):
            raise ApertureError(f"slicer {item!r} is not NAME:even or NAME:odd")
        slicers.append((name, clock))
    return slicers


def read_rows(path, columns):
    """Lines of white-space separated fields, each `columns` long."""
    try:
        with open(path, encoding="utf-8") as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ApertureError(f"{path}: {error.strerror}") from error
    if not rows or any(len(row) != columns for row in rows):
        raise ApertureError(f"{path}: every line must hold {columns} fields")
    return rows


# ------------------------------------------------------------------------------
# Flip of a ramp sweep
# ------------------------------------------------------------------------------

def flip_offset(offsets, decisions, sense):
    """Offset at which the decision turns, midway between its two neighbours.

    A rising ramp (sense +1) decides one below the flip and zero above it, a
    falling one the reverse. The decisions sorted by offset must turn exactly
    once, or the sweep missed the aperture or the slicer is not sampling.
    """
    offsets = np.asarray(offsets, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if offsets.size != decisions.size or offsets.size < 2:
        raise ApertureError("a sweep needs as many decisions as offsets, two at least")
    if sense not in (1, -1):
        raise ApertureError(f"sense must be +1 or -1, not {sense}")
    order = np.argsort(offsets)
    offsets, decisions = offsets[order], decisions[order]
    early = decisions if sense == 1 else 1 - decisions
    turns = np.nonzero(np.diff(early) != 0)[0]
    if turns.size != 1 or early[0] != 1 or early[-1] != 0:
        pattern = "".join(str(int(d)) for d in decisions)
        raise ApertureError(
            f"decisions {pattern} over {offsets[0] * 1e12:.1f} to {offsets[-1] * 1e12:.1f} ps "
            f"do not turn once ({'rising' if sense == 1 else 'falling'} ramp)")
    turn = int(turns[0])
    return 0.5 * (offsets[turn] + offsets[turn + 1])


def aperture_and_offset(rise_flip, fall_flip, slope_v_per_s):
    """(aperture, input offset) from the flips of a rising and a falling ramp."""
    aperture = 0.5 * (rise_flip + fall_flip)
    offset = 0.5 * (rise_flip - fall_flip) * slope_v_per_s
    return aperture, offset


def input_gain(undisturbed_v, kicked_v):
    """(gain, offset) of the comparator's kicked differential input against
    the undisturbed one, a least-squares line through every sample.

    The input pair draws more channel charge on its higher side when the
    clock rises, so the kick compresses the differential that the comparator
    integrates and the pad's share of it shifts it.
    """
    undisturbed = np.asarray(undisturbed_v, dtype=float)
    kicked = np.asarray(kicked_v, dtype=float)
    if undisturbed.shape != kicked.shape or undisturbed.size < 4:
        raise ApertureError("the gain needs four paired samples at least")
    if np.ptp(undisturbed) <= 0:
        raise ApertureError("the undisturbed inputs do not spread")
    gain, offset = np.polyfit(undisturbed, kicked, 1)
    if gain <= 0:
        raise ApertureError(f"comparator input gain {gain:.3f} is not positive")
    return float(gain), float(offset)


# ------------------------------------------------------------------------------
# Paths
# ------------------------------------------------------------------------------

def nearest(times, target, window=WINDOW_S):
    times = np.asarray(times, dtype=float)
    near = times[np.abs(times - target) < window]
    if near.size != 1:
        raise ApertureError(f"{near.size} crossings within {window * 1e12:.0f} ps "
                            f"of {target * 1e12:.1f} ps, one expected")
    return float(near[0])


def path_delays(t, source, inputs, thresholds, ramps, window=WINDOW_S * 2):
    """Delay and slope from the source's zero crossings to one slicer input's.

    `ramps` lists (time, sense) of the source crossings. Returns the mean
    delay over the ramps and the mean absolute slope at the input, V/s.
    """
    difference = np.asarray(inputs, dtype=float) - np.asarray(thresholds, dtype=float)
    delays, slopes = [], []
    for time, sense in ramps:
        direction = "rise" if sense > 0 else "fall"
        start = nearest(crossings(t, source, 0.0, direction), time, window)
        end = nearest(crossings(t, difference, 0.0, direction), start, window)
        if end <= start:
            raise ApertureError(f"input crosses at {end * 1e12:.1f} ps, before its source "
                                f"at {start * 1e12:.1f} ps")
        around = (t > end - 40e-12) & (t < end + 40e-12)
        if np.count_nonzero(around) < 3:
            raise ApertureError("too few points around an input crossing")
        slopes.append(abs(np.polyfit(t[around], difference[around], 1)[0]))
        delays.append(end - start)
    return float(np.mean(delays)), float(np.mean(slopes))


def clock_delay(t, source, clock, source_edge, vdd, direction):
    """Clock rising crossing after the source edge crossing at source_edge."""
    start = nearest(crossings(t, source, vdd / 2, direction), source_edge)
    rises = crossings(t, clock, vdd / 2, "rise")
    later = rises[(rises > start) & (rises < start + 0.5e-9)]
    if later.size != 1:
        raise ApertureError(f"{later.size} clock crossings after the source edge "
                            f"at {start * 1e12:.1f} ps")
    return float(later[0] - start)


def held_kick(t, wave, held, edge, offsets):
    """Move of a node from its held value at offsets after a clock crossing.

    held is the (start, stop) window before any clock edge in which the pad
    and every input hold still. The kick is wave(edge + offset) less the
    median of wave over that window.
    """
    t = np.asarray(t, dtype=float)
    wave = np.asarray(wave, dtype=float)
    inside = (t >= held[0]) & (t <= held[1])
    if np.count_nonzero(inside) < 3:
        raise ApertureError("too few points in the held window")
    instants = edge + np.asarray(offsets, dtype=float)
    if instants.min() < t[0] or instants.max() > t[-1]:
        raise ApertureError("a kick instant lies outside the record")
    return np.interp(instants, t, wave) - float(np.median(wave[inside]))


def paths(args):
    slicers = parse_slicers(args.slicers)
    t, values = read_wrdata(args.data, vectors=6 + 2 * len(slicers))
    source = values[0] - values[1]
    clk_source, clk_even, clk_odd, pad = values[2:6]
    ramps = [(float(time), int(sense)) for time, sense in read_rows(args.ramps, 2)]
    if len(ramps) != 4:
        raise ApertureError(f"{args.ramps}: four ramps expected, two a half")
    halves = {"even": ramps[:2], "odd": ramps[2:4]}

    lines = []
    delays = {"even": [], "odd": []}
    for index, (name, clock) in enumerate(slicers):
        inputs, thresholds = values[6 + 2 * index], values[7 + 2 * index]
        delay, slope = path_delays(t, source, inputs, thresholds, halves[clock])
        delays[clock].append(delay)
        lines.append(f"{name} {clock} {delay:.6e} {slope:.6e}")
        print(f"path_{name}_ps = {delay * 1e12:.2f}")
    with open(args.out, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")
    for clock in ("even", "odd"):
        if not delays[clock]:
            raise ApertureError(f"no {clock} slicer listed")
        print(f"{clock}_path_delay_s = {np.mean(delays[clock]):.6e}")
    even_delay = clock_delay(t, clk_source, clk_even, args.even_clock, args.vdd, "rise")
    print(f"even_clock_delay_s = {even_delay:.6e}")
    print(f"odd_clock_delay_s = "
          f"{clock_delay(t, clk_source, clk_odd, args.odd_clock, args.vdd, 'fall'):.6e}")

    # pad and +h1 slicer inputs against their held values around one clk_even edge
    edge = args.even_clock + even_delay
    offsets = np.arange(-100, 101) * 1e-12
    held = (args.held - 150e-12, args.held)
    names = [name for name, _ in slicers]
    if "ep" not in names:
        raise ApertureError("the +h1 slicer ep must be listed")
    first = names.index("ep")
    columns = [held_kick(t, wave, held, edge, offsets)
               for wave in (pad, values[6 + 2 * first], values[7 + 2 * first])]
    np.savetxt(args.kick, np.column_stack([offsets] + columns), fmt="%.6e",
               header="offset_s pad_v input_v threshold_side_v")


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

def sweep_offsets(edges, plan_times, path_delay):
    """Actual offset of each planned crossing from the clock edge it targets."""
    offsets, targets = [], []
    for time in plan_times:
        arrival = time + path_delay
        edge = nearest(edges, arrival, 0.25e-9)
        offsets.append(arrival - edge)
        targets.append(edge)
    return np.array(offsets), np.array(targets)


def sweep(args):
    slicers = parse_slicers(args.slicers)
    probed = ("ep", "en", "ec")
    t, values = read_wrdata(args.data, vectors=2 + len(slicers) + 2 * len(probed))
    edges = {"even": crossings(t, values[0], args.vdd / 2, "rise"),
             "odd": crossings(t, values[1], args.vdd / 2, "rise")}
    plan = [(clock, int(sense), float(time)) for clock, sense, time in read_rows(args.plan, 3)]
    table = {row[0]: (row[1], float(row[2]), float(row[3])) for row in read_rows(args.paths, 4)}
    inputs = {name: (values[2 + len(slicers) + 2 * index], values[3 + len(slicers) + 2 * index])
              for index, name in enumerate(probed)}

    record = {"aperture_s": {}, "offset_v": {}, "gain": {}, "kicked_offset_v": {}}
    for index, (name, clock) in enumerate(slicers):
        if name not in table or table[name][0] != clock:
            raise ApertureError(f"{args.paths}: no {clock} path for slicer {name}")
        _, delay, slope = table[name]
        output = values[2 + index]
        flips, ramps = {}, []
        for sense in (1, -1):
            times = [time for half, s, time in plan if half == clock and s == sense]
            if len(times) < 2:
                raise ApertureError(f"fewer than two {clock} ramps of sense {sense} planned")
            offsets, targets = sweep_offsets(edges[clock], times, delay)
            reads = targets + READ_AFTER_S
            if reads.max() > t[-1]:
                raise ApertureError("a decision is read after the end of the record")
            decisions = (np.interp(reads, t, output) > args.vdd / 2).astype(int)
            flips[sense] = flip_offset(offsets, decisions, sense)
            ramps.append((sense, offsets, targets))
        aperture, offset = aperture_and_offset(flips[1], flips[-1], slope)
        record["aperture_s"][name] = aperture
        record["offset_v"][name] = offset
        print(f"aperture_{name}_ps = {aperture * 1e12:.2f}")
        print(f"offset_{name}_mv = {offset * 1e3:.3f}")

        # kicked differential against the undisturbed ramp at the aperture
        if name in inputs:
            undisturbed, kicked = [], []
            for sense, offsets, targets in ramps:
                undisturbed.append(sense * slope * (aperture - offsets))
                signal, threshold = inputs[name]
                kicked.append(np.interp(targets + aperture, t, signal)
                              - np.interp(targets + aperture, t, threshold))
            gain, shift = input_gain(np.concatenate(undisturbed), np.concatenate(kicked))
            record["gain"][name] = gain
            record["kicked_offset_v"][name] = shift
            print(f"gain_{name} = {gain:.4f}")
            print(f"kicked_offset_{name}_mv = {shift * 1e3:.3f}")

    even = [name for name, clock in slicers if clock == "even"]
    data = [name for name in ("ep", "en") if name in record["aperture_s"]]
    if len(data) != 2 or "ec" not in record["aperture_s"]:
        raise ApertureError("the even data slicers ep and en and the centre slicer ec "
                            "must be listed")
    record["even_data_s"] = float(np.mean([record["aperture_s"][name] for name in data]))
    if args.kick:
        try:
            kicks = np.loadtxt(args.kick, ndmin=2)
        except ValueError as error:
            raise ApertureError(f"{args.kick}: {error}") from error
        if kicks.shape[1] != 4 or kicks.shape[0] < 2:
            raise ApertureError(f"{args.kick}: four columns expected")
        instant = record["aperture_s"]["ep"]
        if not kicks[0, 0] <= instant <= kicks[-1, 0]:
            raise ApertureError(f"{args.kick}: the aperture lies outside the table")
        for column, name in ((1, "pad"), (2, "input"), (3, "threshold_side")):
            moved = float(np.interp(instant, kicks[:, 0], kicks[:, column]))
            record[f"kick_{name}_v"] = moved
            print(f"kick_{name}_mv = {moved * 1e3:.2f}")
    spread = (max(record["aperture_s"][name] for name in even)
              - min(record["aperture_s"][name] for name in even))
    print(f"even_ps = {record['even_data_s'] * 1e12:.2f}")
    print(f"even_spread_ps = {spread * 1e12:.2f}")
    with open(args.out, "w", encoding="utf-8") as handle:
        json.dump(record, handle, indent=1)
        handle.write("\n")


def read_record(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return json.load(handle)
    except OSError as error:
        raise ApertureError(f"{path}: {error.strerror}") from error
    except ValueError as error:
        raise ApertureError(f"{path}: not valid JSON ({error})") from error


def load_aperture(path):
    """Even data aperture and per-slicer apertures (seconds) from aperture.json."""
    record = read_record(path)
    try:
        even = float(record["even_data_s"])
        slicers = {str(name): float(value) for name, value in record["aperture_s"].items()}
    except (KeyError, TypeError, ValueError, AttributeError):
        raise ApertureError(f"{path}: needs even_data_s and aperture_s") from None
    if not all(np.isfinite(list(slicers.values()) + [even])):
        raise ApertureError(f"{path}: an aperture is not finite")
    return even, slicers


# ------------------------------------------------------------------------------
# Decision point
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Comparator:
    """Kicked input of one comparator and its own input offset, from the sweep.

    The kicked differential is gain times the undisturbed one plus shift_v,
    and the comparator decides one where the undisturbed input plus offset_v
    is above zero. On the kicked input that is above shift_v less gain times
    offset_v, the one decision point that the lane's margin, the DR-1 check
    and the model's margin all measure from.
    """

    gain: float
    shift_v: float
    offset_v: float

    @property
    def point_v(self):
        return self.shift_v - self.gain * self.offset_v

    def kicked(self, undisturbed_v):
        """Kicked differential input for an undisturbed one."""
        return self.gain * np.asarray(undisturbed_v, dtype=float) + self.shift_v

    def distance(self, kicked_v):
        """Signed distance of a kicked input above the decision point."""
        return np.asarray(kicked_v, dtype=float) - self.point_v


def decision_margin(after_one_v, after_zero_v, bits, previous_bits, comparators):
    """Inner margin on the kicked inputs of ep (after a one) and en (after a
    zero), each measured from its own decision point. Volts in, volts out."""
    return comparator_margin(comparators["ep"].distance(after_one_v),
                             comparators["en"].distance(after_zero_v), bits, previous_bits)


def load_comparators(path, names=("ep", "en")):
    """{name: Comparator} for every name, from aperture.json."""
    record = read_record(path)
    comparators = {}
    for name in names:
        try:
            values = [float(record[key][name]) for key in ("gain", "kicked_offset_v", "offset_v")]
        except (KeyError, TypeError, ValueError):
            raise ApertureError(f"{path}: no gain, kicked offset and offset for {name}") from None
        if not (np.all(np.isfinite(values)) and values[0] > 0):
            raise ApertureError(f"{path}: gain {values[0]}, kicked offset {values[1]} or "
                                f"offset {values[2]} of {name} is not usable")
        comparators[name] = Comparator(*values)
    return comparators


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coeffshift.aperture")
    commands = parser.add_subparsers(dest="command", required=True)

    one = commands.add_parser("paths")
    one.add_argument("--data", required=True,
                     help="wrdata: ramp source, its DC, clock source, clk_even, clk_odd, "
                          "then input and threshold of each slicer")
    one.add_argument("--ramps", required=True, help="lines 'time sense', two a half")
    one.add_argument("--slicers", nargs="+", required=True, help="NAME:even or NAME:odd")
    one.add_argument("--vdd", type=float, required=True)
    one.add_argument("--even-clock", type=float, required=True,
                     help="clock source rising edge for the clk_even delay, s")
    one.add_argument("--odd-clock", type=float, required=True,
                     help="clock source falling edge for the clk_odd delay, s")
    one.add_argument("--held", type=float, required=True,
                     help="end of the still window before the first clock edge, s")
    one.add_argument("--out", required=True, help="lines 'name clock delay_s slope_v_per_s'")
    one.add_argument("--kick", required=True,
                     help="table of the pad and +h1 inputs against their held values")

    two = commands.add_parser("sweep")
    two.add_argument("--data", required=True,
                     help="wrdata: clk_even, clk_odd, each slicer's latch output, then the "
                          "input and threshold side of ep and en")
    two.add_argument("--plan", required=True, help="lines 'clock sense source_crossing_s'")
    two.add_argument("--paths", required=True, help="the paths command's output")
    two.add_argument("--slicers", nargs="+", required=True)
    two.add_argument("--vdd", type=float, required=True)
    two.add_argument("--kick", help="the paths command's kick table")
    two.add_argument("--out", required=True, help="aperture.json")

    args = parser.parse_args(argv)
    try:
        {"paths": paths, "sweep": sweep}[args.command](args)
    except (MeasurementError, OSError) as error:
        print(f"coeffshift.aperture: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
