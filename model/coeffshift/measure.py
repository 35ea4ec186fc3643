# ------------------------------------------------------------------------------
# measure.py : extractors shared by the model and the benches
# ------------------------------------------------------------------------------
"""Bit comparison, inner vertical margin, kick, energy per bit, settling, settling from
power-up, DAC coupling and wrdata reading.

Every extractor fails with MeasurementError rather than return a figure it
cannot stand behind: too few bits, no clear alignment, a sign that makes the
supply a sink, a missing or garbled file.
"""

import argparse
import json
import math
import sys
from dataclasses import dataclass

import numpy as np


class MeasurementError(Exception):
    """A measurement that cannot be made from its input."""


# ------------------------------------------------------------------------------
# ngspice wrdata files
# ------------------------------------------------------------------------------

def read_wrdata(path, vectors=None):
    """Time and values from an ngspice `wrdata` file.

    wrdata writes a (time, value) column pair for every vector, with an
    optional header line of names. Returns (t, values), values a list of
    arrays in file order. `vectors` is the count the caller expects.
    """
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from error
    except UnicodeDecodeError as error:
        raise MeasurementError(f"{path}: not a text file") from error

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            if not rows and number == 1:
                continue
            raise MeasurementError(f"{path}:{number}: not a row of numbers") from None
        if rows and len(row) != len(rows[0]):
            raise MeasurementError(f"{path}:{number}: {len(row)} columns, {len(rows[0])} before")
        rows.append(row)

    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows of data")
    data = np.array(rows)
    if data.shape[1] % 2:
        raise MeasurementError(f"{path}: odd column count {data.shape[1]}, wrdata writes pairs")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    t = data[:, 0]
    if np.any(data[:, 0::2] != t[:, None]):
        raise MeasurementError(f"{path}: time columns differ")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise MeasurementError(f"{path}: time is not increasing")
    values = [data[:, column] for column in range(1, data.shape[1], 2)]
    if vectors is not None and len(values) != vectors:
        raise MeasurementError(f"{path}: {len(values)} vectors, {vectors} expected")
    return t, values


# ------------------------------------------------------------------------------
# Sampling
# ------------------------------------------------------------------------------

def rising_edges(t, v, level):
    """Times where v crosses `level` upward, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    fraction = -v[index] / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def sample_at(t, v, instants):
    """v at each instant, linearly interpolated; instants must lie in the record."""
    t = np.asarray(t, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < t[0] or instants.max() > t[-1]):
        raise MeasurementError("a sampling instant lies outside the waveform")
    return np.interp(instants, t, np.asarray(v, dtype=float))


# ------------------------------------------------------------------------------
# Settling after a step
# ------------------------------------------------------------------------------

def level_wave(t, v, lsb, what):
    """t and v as float arrays, refused unless finite, of one length, in time order, with an LSB."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError(f"{what} needs finite t and v of one length")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time is not increasing")
    if not lsb > 0:
        raise MeasurementError("the LSB must be positive")
    return t, v


# Part of the step over which the time constant is fitted
FIT_FROM = 0.5
FIT_TO = 0.05
# Smallest overshoot, in LSB, that is fitted as a tail
TAIL_LSB = 0.1


@dataclass(frozen=True)
class Settling:
    """Step response 1 - (1 + a) exp(-t / tau) + a exp(-t / tail_tau)."""

    tau: float
    tail_tau: float
    tail_fraction: float
    half_lsb: float


def settling(t, v, start, stop, initial, final, lsb):
    """Settling of a step at `start` from `initial` to `final`.

    A bias that recovers slowly after the step shows as an overshoot with
    its own time constant. That tail is fitted first, from the overshoot's
    peak on, as ln of the overshoot. The main time constant is then a
    least-squares fit of ln|v - final|, with the tail taken out, over the
    part of the step between FIT_FROM and FIT_TO of its size. The half-LSB
    time is the last exit from half an LSB of `final`, and the waveform must
    be within a quarter LSB of `final` by `stop`.
    """
    t, v = level_wave(t, v, lsb, "settling")
    size = initial - final
    if abs(size) < 10 * lsb:
        raise MeasurementError(f"a step of {abs(size) / lsb:.1f} LSB is too small to fit")
    inside = (t >= start) & (t <= stop)
    if t[0] > start or t[-1] < stop or np.count_nonzero(inside) < 16:
        raise MeasurementError("the waveform does not cover the step")
    t, error = t[inside] - start, (v[inside] - final) / size
    if abs(error[-1] * size) > 0.25 * lsb:
        raise MeasurementError(f"{abs(error[-1] * size) / lsb:.2f} LSB from the final level "
                               "at the end of the step")

    # Overshoot tail and main time constant, each fitted with the other
    # taken out, three times over
    tail = np.zeros(error.size, dtype=bool)
    crossed = np.nonzero(error < 0)[0]
    if crossed.size:
        peak = crossed[0] + int(np.argmin(error[crossed[0]:]))
        tail = (np.arange(error.size) >= peak) & (-error * abs(size) > TAIL_LSB * lsb)
        if np.count_nonzero(tail) < 5 or -error[peak] * abs(size) < 2 * TAIL_LSB * lsb:
            tail[:] = False
    tau, tail_tau, fraction = None, 0.0, 0.0
    for _ in range(3):
        if tail.any():
            fast = (1 + fraction) * np.exp(-t[tail] / tau) if tau else 0.0
            overshoot = fast - error[tail]
            if np.any(overshoot <= 0):
                raise MeasurementError("the overshoot does not stay on one side")
            slope, offset = np.polyfit(t[tail], np.log(overshoot), 1)
            if not slope < 0:
                raise MeasurementError("the overshoot does not decay")
            tail_tau, fraction = -1.0 / slope, float(np.exp(offset))
        main = error + fraction * np.exp(-t / tail_tau) if fraction else error
        main = main / (1 + fraction)
        fit = (main <= FIT_FROM) & (main >= FIT_TO)
        if np.count_nonzero(fit) < 5:
            raise MeasurementError("too few samples between half and a twentieth of the step")
        slope = np.polyfit(t[fit], np.log(main[fit]), 1)[0]
        if not slope < 0:
            raise MeasurementError("the step does not decay")
        tau = -1.0 / slope
        if not fraction:
            break
    if fraction and tail_tau <= tau:
        raise MeasurementError("the overshoot decays faster than the step")

    # Last exit from the half-LSB band, interpolated
    band = 0.5 * lsb / abs(size)
    outside = np.nonzero(np.abs(error) > band)[0]
    half = 0.0
    if outside.size:
        last = outside[-1]
        high, low = abs(error[last]), abs(error[last + 1])
        half = t[last] + (high - band) / (high - low) * (t[last + 1] - t[last])
    return Settling(tau, tail_tau if fraction else tau, fraction, float(half))


# ------------------------------------------------------------------------------
# Coupling into idle DACs
# ------------------------------------------------------------------------------

# Share of each window, at its end, that must hold still as the settled level
SETTLED_SHARE = 0.1
SETTLED_LSB = 0.25


def cross_move(t, v, steps, stop, delay, lsb):
    """Largest move of an idle DAC's level after code steps on another DAC.

    Each window runs from a step to just before the next (the last to `stop`), and
    its settled level is the mean of its final SETTLED_SHARE, which must
    stay within SETTLED_LSB. The move is the largest distance from that
    level, from `delay` after the step to the window's end. Returns
    (worst, peak) in LSB with their signs, peak counting from the step itself.
    """
    t, v = level_wave(t, v, lsb, "cross_move")
    if not delay >= 0:
        raise MeasurementError("the delay must not be negative")
    steps = sorted(float(step) for step in steps)
    if not steps:
        raise MeasurementError("no step to measure after")
    ends = steps[1:] + [stop]
    if steps[0] < t[0] or stop > t[-1]:
        raise MeasurementError("the waveform does not cover the steps")

    worst, peak = 0.0, 0.0
    for start, end in zip(steps, ends):
        if end - start <= delay:
            raise MeasurementError(f"the window after {start:.4g} s is shorter than the delay")
        window = (t >= start) & ((t < end) | (end == stop) & (t <= end))
        last = window & (t >= end - SETTLED_SHARE * (end - start))
        late = window & (t >= start + delay)
        if np.count_nonzero(last) < 4 or np.count_nonzero(late) < 16:
            raise MeasurementError(f"too few samples after the step at {start:.4g} s")
        settled = float(np.mean(v[last]))
        if np.ptp(v[last]) > SETTLED_LSB * lsb:
            raise MeasurementError(f"{np.ptp(v[last]) / lsb:.2f} LSB of movement at the end "
                                   f"of the window after {start:.4g} s")
        worst = max(worst, largest(v[late] - settled) / lsb, key=abs)
        peak = max(peak, largest(v[window] - settled) / lsb, key=abs)
    return worst, peak


def largest(values):
    """The value of largest magnitude, with its sign."""
    return float(values[int(np.argmax(np.abs(values)))])


# ------------------------------------------------------------------------------
# Settling after power-up
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class PowerUp:
    """Settle time into 1 LSB, from the supplies' arrival, and the error at an instant."""

    settle: float
    error_at: float


def power_up(t, v, ready, instant, lsb):
    """Settling of a level that starts from unpowered supplies.

    `ready` is the instant the supplies reach their range. The final level
    is the mean of the record's last SETTLED_SHARE after `ready`, which must
    hold within SETTLED_LSB. The settle time is the last exit from one LSB of
    the final level, interpolated and counted from `ready`, so it is negative
    for a level already in the band when the supplies arrive. The error is
    the distance from the final level `instant` after `ready`, in LSB.
    """
    t, v = level_wave(t, v, lsb, "power_up")
    if not (t[0] <= ready < t[-1]) or not (0 <= instant and ready + instant <= t[-1]):
        raise MeasurementError("the waveform does not cover the supplies' arrival and the instant")
    last = t >= t[-1] - SETTLED_SHARE * (t[-1] - ready)
    if np.count_nonzero(last) < 4:
        raise MeasurementError("too few samples at the end of the record")
    if np.ptp(v[last]) > SETTLED_LSB * lsb:
        raise MeasurementError(f"{np.ptp(v[last]) / lsb:.2f} LSB of movement at the end "
                               "of the record")
    final = float(np.mean(v[last]))

    error = np.abs(v - final) / lsb
    outside = np.nonzero(error > 1.0)[0]
    if not outside.size:
        settle = t[0]
    else:
        index = outside[-1]
        high, low = error[index], error[index + 1]
        settle = t[index] + (high - 1.0) / (high - low) * (t[index + 1] - t[index])
    at = float(np.interp(ready + instant, t, v) - final) / lsb
    return PowerUp(float(settle - ready), at)


# ------------------------------------------------------------------------------
# Bit comparison against PRBS7
# ------------------------------------------------------------------------------

# A lag is accepted when its error fraction is below this, and no second lag is.
ALIGN_FRACTION = 0.2
PRBS7_PERIOD = 127


@dataclass(frozen=True)
class BitCompare:
    errors: int
    compared: int
    lag: int
    swapped: bool


def swap_pairs(bits):
    """e0 o0 e1 o1 ... read as o0 e0 o1 e1 ...; a trailing odd bit is dropped."""
    bits = np.asarray(bits)
    even = bits.size - bits.size % 2
    return bits[:even].reshape(-1, 2)[:, ::-1].reshape(-1)


def compare_bits(received, sent, min_bits=127):
    """Errors of `received` against `sent` at the one alignment that fits.

    received[i] is compared with sent[lag + i] where both exist. The received
    list may start anywhere in the sent one, and its even/odd pairs may come
    in either order, so both orders and every lag are tried. Fails when fewer
    than `min_bits` would be compared, or when no lag, or more than one, is
    credible.
    """
    received = check_bits(received, "received")
    sent = check_bits(sent, "sent")
    if received.size < min_bits:
        raise MeasurementError(f"{received.size} bits received, at least {min_bits} needed")

    candidates = []
    for swapped, stream in ((False, received), (True, swap_pairs(received))):
        for lag in range(-(stream.size - min_bits), sent.size - min_bits + 1):
            first = max(0, -lag)
            last = min(stream.size, sent.size - lag)
            compared = last - first
            if compared < min_bits:
                continue
            errors = int(np.count_nonzero(stream[first:last] != sent[first + lag:last + lag]))
            candidates.append((errors / compared, errors, compared, lag, swapped))
    if not candidates:
        raise MeasurementError(f"no alignment compares {min_bits} bits")

    credible = sorted(item for item in candidates if item[0] < ALIGN_FRACTION)
    if not credible:
        best = min(candidates)
        raise MeasurementError(
            f"no alignment found: the best lag {best[3]} has {best[1]} errors in {best[2]} bits")

    # Lags a whole PRBS7 period apart compare the same bits, so they agree.
    _, errors, compared, lag, swapped = credible[0]
    others = [item for item in credible[1:]
              if item[4] != swapped or (item[3] - lag) % PRBS7_PERIOD]
    if others:
        lags = ", ".join(f"{item[3]}{' swapped' if item[4] else ''}"
                         for item in [credible[0]] + others[:3])
        raise MeasurementError(f"alignment ambiguous: lags {lags} all fit")
    return BitCompare(errors, compared, lag, swapped)


def check_bits(bits, name):
    bits = np.asarray(list(bits) if not isinstance(bits, np.ndarray) else bits)
    if bits.ndim != 1 or bits.size == 0:
        raise MeasurementError(f"{name} bits are empty")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError(f"{name} bits hold a value other than 0 and 1")
    return bits.astype(np.uint8)


def read_bits(path):
    """Bits from a text file of 0 and 1 characters; white space is ignored."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = "".join(handle.read().split())
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from error
    if not text or set(text) - {"0", "1"}:
        raise MeasurementError(f"{path}: not a string of 0 and 1")
    return np.array([int(char) for char in text], dtype=np.uint8)


# ------------------------------------------------------------------------------
# Inner vertical margin
# ------------------------------------------------------------------------------

def bit_margins(samples_v, bits, previous_bits, thr_after_one_v, thr_after_zero_v):
    """Signed distance of each sample to the threshold its previous bit selects.

    Positive when the sample lies on its bit's side of that threshold. The
    thresholds may be scalars or one value a sample.
    """
    samples = np.asarray(samples_v, dtype=float)
    bits = check_bits(bits, "sent")
    previous = check_bits(previous_bits, "previous")
    if not (samples.ndim == 1 and samples.size == bits.size == previous.size):
        raise MeasurementError(
            f"{samples.size} samples, {bits.size} bits and {previous.size} previous bits differ")
    after_one = np.broadcast_to(np.asarray(thr_after_one_v, dtype=float), samples.shape)
    after_zero = np.broadcast_to(np.asarray(thr_after_zero_v, dtype=float), samples.shape)
    if not (np.all(np.isfinite(samples)) and np.all(np.isfinite(after_one))
            and np.all(np.isfinite(after_zero))):
        raise MeasurementError("a sample or threshold is not finite")
    threshold = np.where(previous == 1, after_one, after_zero)
    return np.where(bits == 1, samples - threshold, threshold - samples)


def inner_vertical_margin(samples_v, bits, previous_bits, thr_after_one_v, thr_after_zero_v):
    """Least signed distance, over the bits compared, from the sampled voltage
    to the threshold that the previous bit selects (negative where a decision
    is wrong). Volts in, volts out.
    """
    return float(np.min(bit_margins(samples_v, bits, previous_bits,
                                    thr_after_one_v, thr_after_zero_v)))


def comparator_margin(after_one_v, after_zero_v, bits, previous_bits):
    """Inner vertical margin on the comparators' differential inputs.

    after_one_v and after_zero_v hold, for every bit, the differential input
    (signal side less threshold side) of the slicer that a previous one and a
    previous zero select, measured from that slicer's decision point. Each
    bit is judged on the one that its previous bit selects, against zero.
    """
    previous = check_bits(previous_bits, "previous")
    after_one = np.asarray(after_one_v, dtype=float)
    after_zero = np.asarray(after_zero_v, dtype=float)
    if not after_one.shape == after_zero.shape == previous.shape:
        raise MeasurementError(
            f"{after_one.size} samples after a one, {after_zero.size} after a zero "
            f"and {previous.size} previous bits differ")
    selected = np.where(previous == 1, after_one, after_zero)
    return inner_vertical_margin(selected, bits, previous, 0.0, 0.0)


def kick(threshold_side_v, dac_v):
    """(median, worst) of a comparator's threshold-side input less its DAC node.

    The threshold side carries no signal, so at a sampling instant it stands
    where the DAC holds it but for the comparator's own kick, which its
    signal side shares through a matched cal mux. The worst is the value of
    largest magnitude, sign kept. Volts in, volts out.
    """
    moved = np.asarray(threshold_side_v, dtype=float) - np.asarray(dac_v, dtype=float)
    if moved.ndim != 1 or moved.size == 0:
        raise MeasurementError("no samples for the kick")
    if not np.all(np.isfinite(moved)):
        raise MeasurementError("a kick sample is not finite")
    return float(np.median(moved)), float(moved[np.argmax(np.abs(moved))])


# ------------------------------------------------------------------------------
# Energy per bit
# ------------------------------------------------------------------------------

# Only these supplies count; the termination supply vtt never does.
COUNTED_SUPPLIES = ("vdd", "vddq")


def average_power(t, v, i, start, stop):
    """Mean of v * i over [start, stop], trapezoidal on the record's own grid."""
    t = np.asarray(t, dtype=float)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasurementError(
            f"window {start}..{stop} s lies outside the record {t[0]}..{t[-1]} s")
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    power = np.interp(grid, t, np.asarray(v, dtype=float) * np.asarray(i, dtype=float))
    return float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid)) / (stop - start))


def energy_per_bit(supplies, start, stop, bit_rate):
    """Joules a bit drawn from vdd and vddq over [start, stop].

    `supplies` maps a supply name to (t, v, i), i the current that the supply
    delivers into the circuit (-i(vsource) in ngspice). vtt is ignored even if
    given. A supply whose mean power is negative has its sign wrong, so it fails.
    """
    if bit_rate <= 0:
        raise MeasurementError("bit rate must be positive")
    missing = [name for name in COUNTED_SUPPLIES if name not in supplies]
    if missing:
        raise MeasurementError(f"no waveform for {', '.join(missing)}")
    total = 0.0
    for name in COUNTED_SUPPLIES:
        t, v, i = supplies[name]
        power = average_power(t, v, i, start, stop)
        if power < 0:
            raise MeasurementError(
                f"{name} delivers negative power {power:.3e} W: current sign wrong")
        total += power
    return total / bit_rate


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coeffshift.measure")
    commands = parser.add_subparsers(dest="command", required=True)

    bits = commands.add_parser("bits", help="received bits against the sent PRBS7")
    bits.add_argument("--sent", required=True)
    bits.add_argument("--received", required=True)
    bits.add_argument("--min-bits", type=int, default=127)

    vmargin = commands.add_parser("vmargin", help="inner vertical margin of sampled voltages")
    vmargin.add_argument("--samples", required=True,
                         help="JSON: samples_v, bits, previous_bits, thr_after_one_v, "
                              "thr_after_zero_v")

    energy = commands.add_parser("energy", help="energy per bit from vdd and vddq")
    energy.add_argument("--vdd", required=True,
                        help="wrdata of v(vdd) and the current it delivers")
    energy.add_argument("--vddq", required=True,
                        help="wrdata of v(vddq) and the current it delivers")
    energy.add_argument("--start", type=float, required=True)
    energy.add_argument("--stop", type=float, required=True)
    energy.add_argument("--bit-rate", type=float, default=2e9)

    settle = commands.add_parser("settle", help="DAC settling after a code step and back")
    settle.add_argument("--data", required=True, help="wrdata of the threshold below VDDQ")
    settle.add_argument("--up", type=float, required=True, help="instant of the code step up")
    settle.add_argument("--down", type=float, required=True, help="instant of the step back")
    settle.add_argument("--low", type=float, required=True, help="level of the low code, V")
    settle.add_argument("--high", type=float, required=True, help="level of the high code, V")
    settle.add_argument("--lsb", type=float, required=True, help="DAC LSB, V")

    cross = commands.add_parser("cross", help="moves of idle DACs after code steps on another")
    cross.add_argument("--data", required=True, help="wrdata of the idle levels below VDDQ")
    cross.add_argument("--names", required=True, help="comma-separated name of each vector")
    cross.add_argument("--steps", required=True, help="comma-separated instants of the steps")
    cross.add_argument("--stop", type=float, required=True, help="end of the last window, s")
    cross.add_argument("--delay", type=float, required=True, help="time after a step, s")
    cross.add_argument("--lsb", type=float, required=True, help="DAC LSB, V")

    powerup = commands.add_parser("powerup", help="levels settling after the supplies ramp up")
    powerup.add_argument("--data", required=True, help="wrdata of the levels")
    powerup.add_argument("--names", required=True, help="comma-separated name of each vector")
    powerup.add_argument("--ready", type=float, required=True,
                         help="instant the supplies reach their range, s")
    powerup.add_argument("--at", type=float, required=True,
                         help="time after --ready at which the error is read, s")
    powerup.add_argument("--lsb", type=float, required=True, help="DAC LSB, V")

    args = parser.parse_args(argv)
    try:
        if args.command == "settle":
            t, (v,) = read_wrdata(args.data, vectors=1)
            up = settling(t, v, args.up, args.down, args.low, args.high, args.lsb)
            down = settling(t, v, args.down, t[-1], args.high, args.low, args.lsb)
            for name, step in (("up", up), ("down", down)):
                print(f"settle_{name}_tau_s = {step.tau:.6e}")
                print(f"settle_{name}_tail_tau_s = {step.tail_tau:.6e}")
                print(f"settle_{name}_tail_fraction = {step.tail_fraction:.6e}")
                print(f"settle_{name}_half_lsb_s = {step.half_lsb:.6e}")
            print(f"settle_tau_s = {max(up.tau, down.tau):.6e}")
            print(f"settle_half_lsb_s = {max(up.half_lsb, down.half_lsb):.6e}")
        elif args.command == "cross":
            names = [name for name in args.names.split(",") if name]
            try:
                steps = [float(step) for step in args.steps.split(",")]
            except ValueError:
                raise MeasurementError(f"steps {args.steps!r} are not numbers") from None
            t, values = read_wrdata(args.data, vectors=len(names))
            moves = {}
            for name, v in zip(names, values):
                moves[name] = cross_move(t, v, steps, args.stop, args.delay, args.lsb)
                print(f"cross_{name}_lsb = {abs(moves[name][0]):.4f}")
                print(f"cross_{name}_peak_lsb = {abs(moves[name][1]):.4f}")
            print(f"cross_lsb = {max(abs(move[0]) for move in moves.values()):.4f}")
        elif args.command == "powerup":
            names = [name for name in args.names.split(",") if name]
            t, values = read_wrdata(args.data, vectors=len(names))
            levels = {name: power_up(t, v, args.ready, args.at, args.lsb)
                      for name, v in zip(names, values)}
            for name, level in levels.items():
                print(f"powerup_{name}_settle_s = {level.settle:.6e}")
                print(f"powerup_{name}_error_lsb = {level.error_at:.4f}")
            print(f"powerup_settle_s = {max(level.settle for level in levels.values()):.6e}")
            worst = max(abs(level.error_at) for level in levels.values())
            print(f"powerup_error_lsb = {worst:.4f}")
        elif args.command == "bits":
            result = compare_bits(read_bits(args.received), read_bits(args.sent), args.min_bits)
            print(f"bit_errors = {result.errors}")
            print(f"bits_compared = {result.compared}")
            print(f"bit_lag = {result.lag}")
            print(f"bit_pairs_swapped = {int(result.swapped)}")
        elif args.command == "vmargin":
            record = read_samples(args.samples)
            margin = inner_vertical_margin(*record)
            print(f"vmargin_mv = {margin * 1e3:.3f}")
        else:
            supplies = {}
            for name in COUNTED_SUPPLIES:
                t, (v, i) = read_wrdata(getattr(args, name), vectors=2)
                supplies[name] = (t, v, i)
            joules = energy_per_bit(supplies, args.start, args.stop, args.bit_rate)
            print(f"energy_pj_per_bit = {joules * 1e12:.4f}")
    except MeasurementError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


def read_json(path, keys):
    """A JSON object that holds every one of `keys`."""
    try:
        with open(path, encoding="utf-8") as handle:
            record = json.load(handle)
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not valid JSON ({error})") from error
    if not isinstance(record, dict) or any(key not in record for key in keys):
        raise MeasurementError(f"{path}: needs keys {', '.join(keys)}")
    return record


def read_samples(path):
    keys = ("samples_v", "bits", "previous_bits", "thr_after_one_v", "thr_after_zero_v")
    record = read_json(path, keys)
    values = [record[key] for key in keys]
    for key, value in zip(keys, values):
        flat = value if isinstance(value, list) else [value]
        if not flat or any(isinstance(item, bool) or not isinstance(item, (int, float))
                           or not math.isfinite(item) for item in flat):
            raise MeasurementError(f"{path}: {key} is not numeric")
    return values


if __name__ == "__main__":
    sys.exit(main())
