# ------------------------------------------------------------------------------
# tail.py : tail equaliser figures from the tail bench
# ------------------------------------------------------------------------------
"""python3 -m coeffshift.tail {response,levels,table} ...

response  one pole code's run: tail samples at each half's sampling instants,
          the kernel against a r^(k-2), and the instants at which d(n-1) enters
levels    settled tail levels over the tail codes: LSB, steps, top, full scale
table     tail.json for the model, LSB_t and r per pole code
"""

import argparse
import json
import math
import sys

import numpy as np

from .measure import MeasurementError, read_wrdata, rising_edges, sample_at

# Kernel taps fitted one by one; beyond them the fitted pole carries the tail.
TAPS = 8
# Samples of a half left out at the start, where the latches' and the RC's
# states still come from the operating point.
SKIP = 3
POLE_CODES = 8
TAIL_CODES = 64


# ------------------------------------------------------------------------------
# Decisions
# ------------------------------------------------------------------------------

def read_bits(path):
    """One line of 0 and 1, the decisions in bit order."""
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read().strip()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from error
    if not text or set(text) - {"0", "1"}:
        raise MeasurementError(f"{path}: not a line of 0 and 1")
    return np.array([int(bit) for bit in text])


def regressors(signs, n, r):
    """Columns of the kernel model for bit n: d(n-1) .. d(n-TAPS), then the
    geometric remainder sum over k > TAPS of r^(k-TAPS-1) d(n-k)."""
    taps = [signs[n - k] if n - k >= 0 else signs[0] for k in range(1, TAPS + 1)]
    remainder = 0.0
    weight = 1.0
    for k in range(TAPS + 1, n + 1):
        remainder += weight * signs[n - k]
        weight *= r
    # bits before the record held the first decision
    remainder += signs[0] * weight / (1.0 - r)
    return taps + [remainder]


def fit_kernel(levels, indices, signs, r):
    """Least-squares kernel h_1..h_TAPS, remainder weight and offset at pole r.
    A column r^n takes the RC's state at the start, which the operating point
    sets and no decision explains."""
    rows = [regressors(signs, n, r) + [1.0, r ** n] for n in indices]
    matrix = np.array(rows)
    solution, _, rank, _ = np.linalg.lstsq(matrix, levels, rcond=None)
    if rank < matrix.shape[1]:
        raise MeasurementError("the decisions do not determine the kernel")
    residual = levels - matrix @ solution
    return solution[:TAPS], solution[TAPS], float(np.sqrt(np.mean(residual ** 2)))


def weighted_median(values, weights):
    order = np.argsort(values)
    values, weights = values[order], weights[order]
    cumulative = np.cumsum(weights)
    return float(values[np.searchsorted(cumulative, 0.5 * cumulative[-1])])


def geometric(kernel):
    """(a, r) of a r^(k-2) with the least sum of absolute distances from the
    taps k = 2..TAPS, the sum that the error figure reports. For a given r
    the best a is the median of h_k / r^(k-2) weighted by r^(k-2)."""
    taps = np.asarray(kernel[1:], dtype=float)
    if taps[0] == 0 or not np.all(np.isfinite(taps)):
        raise MeasurementError("no h2 to fit a pole to")
    def trial(r):
        powers = r ** np.arange(taps.size)
        keep = powers > 0
        a = weighted_median(taps[keep] / powers[keep], powers[keep])
        return float(np.sum(np.abs(taps - a * powers))), a, r

    best = min(trial(r) for r in np.linspace(0.0, 0.995, 996))
    fine = np.linspace(max(best[2] - 0.001, 0.0), min(best[2] + 0.001, 0.995), 201)
    best = min([best] + [trial(r) for r in fine])
    return best[1], best[2]


def kernel_response(levels, indices, signs):
    """(a, r, error, kernel) of one set of samples. The pole of the remainder
    column and the pole fitted to the kernel are iterated to agree."""
    r = 0.5
    for _ in range(50):
        kernel, _, _ = fit_kernel(levels, indices, signs, r)
        a, fitted = geometric(kernel)
        if abs(fitted - r) < 1e-4:
            break
        r = fitted
    return a, r, kernel_error(kernel, a, r), kernel


def kernel_error(kernel, a, r):
    ideal = np.concatenate(([0.0], a * r ** np.arange(TAPS - 1)))
    return float(np.sum(np.abs(np.asarray(kernel) - ideal)))


def amplitude_at(kernel, r):
    """a of a r^(k-2) at a given pole with the least sum of absolute distances."""
    taps = np.asarray(kernel[1:], dtype=float)
    powers = r ** np.arange(taps.size)
    keep = powers > 0
    return weighted_median(taps[keep] / powers[keep], powers[keep])


def shared_pole(halves, signs):
    """The pole r with the least sum, over the halves, of each kernel's
    distance from a r^(k-2) at its own best a; each kernel is fitted at the
    pole of the step before until the pole stays put."""
    r = 0.5
    for _ in range(50):
        kernels = [fit_kernel(levels, indices, signs, r)[0] for levels, indices in halves]

        def cost(trial):
            return sum(kernel_error(kernel, amplitude_at(kernel, trial), trial) for kernel in kernels)

        best = min(np.linspace(0.0, 0.995, 996), key=cost)
        fine = np.linspace(max(best - 0.001, 0.0), min(best + 0.001, 0.995), 201)
        fitted = float(min(fine, key=cost))
        if abs(fitted - r) < 1e-4:
            return fitted
        r = fitted
    return r


def half_response(levels, indices, signs, r):
    """(a, error, kernel) of one half at the pole that both halves share."""
    kernel, _, _ = fit_kernel(levels, indices, signs, r)
    a = amplitude_at(kernel, r)
    return a, kernel_error(kernel, a, r), kernel


# ------------------------------------------------------------------------------
# One pole code
# ------------------------------------------------------------------------------

def half_samples(t, tail, edges, aperture, count):
    """Tail samples at the first `count` sampling instants of one half."""
    if edges.size < count:
        raise MeasurementError(f"{edges.size} clock edges for {count} bits")
    return sample_at(t, tail, edges[:count] + aperture)


def response(t, waves, bits, aperture, vdd):
    """Figures of one run: waves are clk_even, clk_odd, te_p, te_n, to_p,
    to_n and the two branch clocks ck_e and ck_o. Bit 2k is sampled at
    clk_even's k-th rising crossing and bit 2k+1 at clk_odd's, each plus the
    aperture."""
    clk_even, clk_odd, te_p, te_n, to_p, to_n, gate_n, gate_p = waves
    signs = 2.0 * np.asarray(bits, dtype=float) - 1.0
    half = vdd / 2.0
    even_edges = rising_edges(t, clk_even, half)
    odd_edges = rising_edges(t, clk_odd, half)
    count = signs.size // 2
    if count - SKIP < TAPS + 4:
        raise MeasurementError(f"{signs.size} bits leave too few samples for {TAPS} taps")

    # Both halves follow the one RC, so they share the pole: a half alone has
    # 30 samples for 11 unknowns, too few to hold a pole near 1 apart from
    # the RC's starting state.
    halves = []
    for name, edges, p, n, first in (("even", even_edges, te_p, te_n, 0),
                                     ("odd", odd_edges, to_p, to_n, 1)):
        samples = half_samples(t, p - n, edges, aperture, count)
        halves.append((name, samples[SKIP:], [2 * k + first for k in range(SKIP, count)]))
    r = shared_pole([(samples, indices) for _, samples, indices in halves], signs)

    figures = {}
    for name, samples, indices in halves:
        a, error, kernel = half_response(samples, indices, signs, r)
        figures[f"a_{name}_mv"] = 1e3 * a
        figures[f"r_{name}"] = r
        figures[f"error_{name}_mv"] = 1e3 * error
        figures[f"h1_{name}_mv"] = 1e3 * kernel[0]

    # d(n-1) starts to enter when one branch clock rises through mid-rail
    # and has entered when the other has fallen through it
    instants = np.sort(np.concatenate((even_edges, odd_edges))) + aperture
    starts = np.concatenate([rising_edges(t, gate, half) for gate in (gate_n, gate_p)])
    ends = np.concatenate([rising_edges(t, -np.asarray(gate), -half) for gate in (gate_n, gate_p)])
    starts = starts[starts > instants[0] - 0.2e-9]
    ends = ends[ends > instants[0] - 0.2e-9]
    if starts.size < 4 or ends.size < 4:
        raise MeasurementError("the branch clocks moved fewer than four times")

    def nearest(events):
        return np.array([event - instants[np.argmin(np.abs(instants - event))] for event in events])

    figures["entry_min_ps"] = 1e12 * float(nearest(starts).min())
    figures["entry_max_ps"] = 1e12 * float(nearest(ends).max())
    return figures


# ------------------------------------------------------------------------------
# Levels over tail codes
# ------------------------------------------------------------------------------

def read_levels(path, poles):
    """Lines "pole code high_v low_v", tail codes 0..63 for each listed pole."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from error
    table = {}
    for number, fields in enumerate(lines, start=1):
        try:
            pole, code, high, low = int(fields[0]), int(fields[1]), float(fields[2]), float(fields[3])
        except (ValueError, IndexError):
            raise MeasurementError(f"{path}:{number}: not 'pole code high low'") from None
        if len(fields) != 4 or not (math.isfinite(high) and math.isfinite(low)):
            raise MeasurementError(f"{path}:{number}: garbled line")
        if pole not in poles or not 0 <= code < TAIL_CODES or (pole, code) in table:
            raise MeasurementError(f"{path}:{number}: pole {pole} code {code} unexpected or repeated")
        table[(pole, code)] = 0.5 * (high - low)
    for pole in poles:
        if any((pole, code) not in table for code in range(TAIL_CODES)):
            raise MeasurementError(f"{path}: pole code {pole} lacks some tail codes")
    return {pole: np.array([table[(pole, code)] for code in range(TAIL_CODES)]) for pole in poles}


def amplitudes(settled, r):
    """Amplitude a = (1 - r) times the settled level a/(1-r), for every tail code."""
    if not 0.0 <= r < 1.0:
        raise MeasurementError(f"pole {r} outside 0 to 1")
    return (1.0 - r) * np.asarray(settled, dtype=float)


def level_figures(settled_by_pole, poles_r):
    """Worst figures over the poles swept: the amplitude at code 63 (least),
    the largest and least step, the largest settled level (full scale)."""
    figures = {"top_mv": math.inf, "step_max_mv": -math.inf, "step_min_mv": math.inf,
               "zero_mv": 0.0, "full_scale_mv": 0.0}
    for pole, settled in settled_by_pole.items():
        a = amplitudes(settled, poles_r[pole])
        steps = np.diff(a)
        figures["top_mv"] = min(figures["top_mv"], 1e3 * a[-1])
        figures["step_max_mv"] = max(figures["step_max_mv"], 1e3 * steps.max())
        figures["step_min_mv"] = min(figures["step_min_mv"], 1e3 * steps.min())
        figures["zero_mv"] = max(figures["zero_mv"], abs(1e3 * a[0]), key=abs)
        figures["full_scale_mv"] = max(figures["full_scale_mv"], 1e3 * settled[-1])
    return figures


# ------------------------------------------------------------------------------
# Model table
# ------------------------------------------------------------------------------

def write_table(path, corner, lsb_v, poles, vddq):
    if len(lsb_v) != POLE_CODES or len(poles) != POLE_CODES:
        raise MeasurementError(f"{len(lsb_v)} LSBs and {len(poles)} poles, {POLE_CODES} each expected")
    if not all(0.0 < value < 0.01 for value in lsb_v) or not all(0.0 < r < 1.0 for r in poles):
        raise MeasurementError("an LSB or pole out of range")
    record = {"corner": corner, "vddq": vddq, "pole_codes": list(range(POLE_CODES)),
              "lsb_v": [float(value) for value in lsb_v], "r": [float(r) for r in poles]}
    with open(path, "w", encoding="utf-8") as handle:
        json.dump(record, handle)
        handle.write("\n")


def load_table(path):
    try:
        with open(path, encoding="utf-8") as handle:
            record = json.load(handle)
    except (OSError, json.JSONDecodeError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: {error}") from error
    if not isinstance(record, dict):
        raise MeasurementError(f"{path}: not a JSON object")
    for key in ("lsb_v", "r", "pole_codes"):
        if not isinstance(record.get(key), list) or len(record[key]) != POLE_CODES:
            raise MeasurementError(f"{path}: no {key} of {POLE_CODES} entries")
    if record["pole_codes"] != list(range(POLE_CODES)):
        raise MeasurementError(f"{path}: pole_codes must be 0..{POLE_CODES - 1} in order")
    for key, low, high in (("lsb_v", 0.0, 0.01), ("r", 0.0, 1.0)):
        for value in record[key]:
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not low < value < high:
                raise MeasurementError(f"{path}: {key} holds {value!r}, outside {low} to {high}")
    return record


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def print_figures(figures, prefix=""):
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coeffshift.tail")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("response")
    run.add_argument("--data", required=True, help="wrdata of tail.sp")
    run.add_argument("--bits", required=True, help="decisions in bit order")
    run.add_argument("--aperture", type=float, required=True, help="sampling instant after the clock crossing, s")
    run.add_argument("--vdd", type=float, required=True)

    levels = commands.add_parser("levels")
    levels.add_argument("--levels", required=True, help="lines 'pole code high_v low_v'")
    levels.add_argument("--pole", action="append", required=True, metavar="CODE:R",
                        help="a pole code swept and its measured r")

    table = commands.add_parser("table")
    table.add_argument("--corner", required=True)
    table.add_argument("--vddq", type=float, required=True)
    table.add_argument("--lsb", type=float, nargs=POLE_CODES, required=True, help="LSB_t per pole code, V")
    table.add_argument("--r", type=float, nargs=POLE_CODES, required=True, help="r per pole code")
    table.add_argument("--out", required=True)

    args = parser.parse_args(argv)
    try:
        if args.command == "response":
            t, waves = read_wrdata(args.data, vectors=8)
            print_figures(response(t, waves, read_bits(args.bits), args.aperture, args.vdd))
        elif args.command == "levels":
            poles = {}
            for item in args.pole:
                code, _, r = item.partition(":")
                try:
                    poles[int(code)] = float(r)
                except ValueError:
                    raise MeasurementError(f"--pole {item}: not CODE:R") from None
            print_figures(level_figures(read_levels(args.levels, poles), poles))
        else:
            write_table(args.out, args.corner, args.lsb, args.r, args.vddq)
            load_table(args.out)
    except MeasurementError as error:
        print(f"coeffshift.tail: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
