# ------------------------------------------------------------------------------
# lane_figures.py : figures of one transistor lane run
# ------------------------------------------------------------------------------
"""python3 benches/lane_figures.py --data lane.dat --sent sent.txt ...

Prints "name = number" lines for the lane bench. Every measurement goes
through coeffshift.measure, the extractors that the model shares.
"""

import argparse
import json
import sys

import numpy as np

from coeffshift.aperture import Comparator, decision_margin, load_aperture, load_comparators
from coeffshift.measure import (MeasurementError, compare_bits, energy_per_bit,
                                inner_vertical_margin, kick, read_bits, read_wrdata,
                                rising_edges, sample_at)

# wrdata vector order written by bench_lane.tcl
DATA_BITS = 8
ERROR_BITS = 12
NAMES = (["rx_clk"] + [f"rx_data{i}" for i in range(DATA_BITS)]
         + [f"rx_err{i}" for i in range(ERROR_BITS)]
         + ["clk_even", "in_p", "ref_p", "thr_p", "in_n", "ref_n", "thr_n",
            "in_c", "ref_c", "thr_c", "pad", "i_vdd", "i_vddq", "i_vtt"])

# Words this soon after the reset release still hold the pipeline's fill.
FILL_WORDS = 3

# Samples this close to the centre comparator's decision point, on the
# undisturbed input, are left out of the DR-1 check.
AMBIGUOUS_V = 2e-3


def parse(argv):
    parser = argparse.ArgumentParser(prog="lane_figures.py")
    parser.add_argument("--data", required=True)
    parser.add_argument("--sent", required=True)
    parser.add_argument("--warmup", type=int, required=True)
    parser.add_argument("--ui", type=float, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--vddq", type=float, required=True)
    parser.add_argument("--reset", type=float, required=True)
    parser.add_argument("--pulse", required=True)
    parser.add_argument("--strobe", required=True)
    parser.add_argument("--codes", required=True)
    parser.add_argument("--aperture", required=True, help="aperture.json of the aperture run")
    return parser.parse_args(argv)


def load_json(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return json.load(handle)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from error


# ------------------------------------------------------------------------------
# Words to bits
# ------------------------------------------------------------------------------

def received_words(t, waves, vdd, reset):
    """rx_data and rx_err at each rx_clk rising edge after the pipeline fill."""
    level = vdd / 2
    edges = rising_edges(t, waves["rx_clk"], level)
    edges = edges[edges > reset]
    edges = edges[FILL_WORDS:]
    if edges.size < 2:
        raise MeasurementError("fewer than two rx_clk edges after reset")
    data = np.array([sample_at(t, waves[f"rx_data{i}"], edges) > level
                     for i in range(DATA_BITS)], dtype=np.uint8).T
    errors = np.array([sample_at(t, waves[f"rx_err{i}"], edges) > level
                       for i in range(ERROR_BITS)], dtype=np.uint8).T
    return edges, data, errors


# ------------------------------------------------------------------------------
# Even samples
# ------------------------------------------------------------------------------

def even_samples(t, waves, vdd, aperture_s, pulse, ui):
    """Sampling instants of the even slicers and the sent-bit index of each.

    The sampled bit is the one whose pulse peaks nearest the instant.
    """
    instants = rising_edges(t, waves["clk_even"], vdd / 2) + aperture_s
    instants = instants[instants < t[-1]]
    p = np.asarray(pulse["v_lone_one"]) - pulse["v_zeros"]
    peak_s = float(np.asarray(pulse["t_s"])[int(np.argmax(p))])
    index = np.rint((instants - peak_s) / ui).astype(int)
    return instants, index


def clock_edge_error(instants, aperture_s, strobe, codes, ui):
    """Lane clk_even edge against the model's instant for the trained code,
    folded into one strobe period (DQS_T rises every 2 UI from t = 0)."""
    code = int(codes["dly_code"])
    table = dict(zip(strobe["codes"], strobe["clk_even_rise_s"]))
    if code not in table:
        raise MeasurementError(f"strobe table has no code {code}")
    period = 2 * ui
    offset = (instants - aperture_s - table[code]) % period
    offset = np.where(offset > period / 2, offset - period, offset)
    return float(np.median(offset))


def compared_samples(t, waves, sent, warmup, vdd, reset, aperture_s, pulse, ui):
    """Received words against the sent bits, and the even samples of the
    compared bits: (data, errors, comparison, instants, sent-bit indices)."""
    _, data, errors = received_words(t, waves, vdd, reset)
    received = data.reshape(-1)
    result = compare_bits(received, sent[warmup:])

    instants, index = even_samples(t, waves, vdd, aperture_s, pulse, ui)
    first = warmup + max(result.lag, 0)
    last = warmup + result.lag + received.size
    keep = (index >= max(first, 1)) & (index < min(last, sent.size))
    if np.count_nonzero(keep) < 32:
        raise MeasurementError(f"only {np.count_nonzero(keep)} even samples in the compared bits")
    return data, errors, result, instants[keep], index[keep]


def comparator_inputs(t, waves, times):
    """Differential input of the comparator after a one (in_p - ref_p) and
    after a zero (in_n - ref_n) at each time."""
    def at(name):
        return sample_at(t, waves[name], times)

    return at("in_p") - at("ref_p"), at("in_n") - at("ref_n")


def eye_traces(t, waves, instants, previous, offsets_s):
    """Input of the comparator that each previous bit selects, around each
    instant: one row a sample, one column an offset."""
    previous = np.asarray(previous)
    if previous.shape != np.shape(instants):
        raise MeasurementError(f"{previous.size} previous bits for {np.size(instants)} instants")
    times = np.asarray(instants, dtype=float)[:, None] + np.asarray(offsets_s, dtype=float)[None, :]
    after_one, after_zero = comparator_inputs(t, waves, times.ravel())
    selected = np.where(np.repeat(previous == 1, times.shape[1]), after_one, after_zero)
    return selected.reshape(times.shape)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(args):
    t, vectors = read_wrdata(args.data, vectors=len(NAMES))
    waves = dict(zip(NAMES, vectors))
    sent = read_bits(args.sent)
    pulse = load_json(args.pulse)
    strobe = load_json(args.strobe)
    codes = load_json(args.codes)
    aperture_s, apertures = load_aperture(args.aperture)
    if "ec" not in apertures:
        raise MeasurementError(f"{args.aperture}: no aperture for the centre error slicer")
    comparators = load_comparators(args.aperture, ("ep", "en", "ec"))
    ui = args.ui
    out = {}

    # bits against PRBS7, warm-up left out, and the compared even samples
    data, errors, result, instants, index = compared_samples(
        t, waves, sent, args.warmup, args.vdd, args.reset, aperture_s, pulse, ui)
    out["bit_errors"] = result.errors
    out["bits_compared"] = result.compared
    out["alignment_lag"] = result.lag
    out["even_odd_swapped"] = int(result.swapped)

    # margin on what each comparator sees, from its decision point
    def at(name):
        return sample_at(t, waves[name], instants)

    after_one, after_zero = comparator_inputs(t, waves, instants)
    bits, previous = sent[index], sent[index - 1]
    out["vmargin_mv"] = round(
        decision_margin(after_one, after_zero, bits, previous, comparators) * 1e3, 2)
    out["vmargin_single_ended_mv"] = round(
        inner_vertical_margin(at("in_p"), bits, previous, at("thr_p"), at("thr_n")) * 1e3, 2)
    out["even_samples"] = int(index.size)
    out["aperture_ps"] = round(aperture_s * 1e12, 2)

    # the +h1 slicer's own kick at its aperture
    typical, worst = kick(at("ref_p"), at("thr_p"))
    out["kick_mv"] = round(typical * 1e3, 2)
    out["kick_worst_mv"] = round(worst * 1e3, 2)

    # error bits beside their even bits (DR-1), at the centre slicer's aperture
    centre = instants + (apertures["ec"] - aperture_s)
    out["err_alignment_errors"] = error_alignment(t, waves, centre, index, data, errors,
                                                  result, args.warmup, comparators["ec"])

    # energy over the compared bits, vtt left out
    start, stop = float(instants[0]), float(instants[-1])
    supplies = {
        "vdd": (t, np.full_like(t, args.vdd), -waves["i_vdd"]),
        "vddq": (t, np.full_like(t, args.vddq), -waves["i_vddq"]),
    }
    out["energy_pj_per_bit"] = round(energy_per_bit(supplies, start, stop, 1 / ui) * 1e12, 3)
    out["vtt_power_mw"] = round(float(np.mean(-waves["i_vtt"] * args.vddq)) * 1e3, 3)

    out["clk_edge_error_ps"] = round(
        clock_edge_error(instants, aperture_s, strobe, codes, ui) * 1e12, 2)
    return out


def error_alignment(t, waves, instants, index, data, errors, result, warmup,
                    comparator=Comparator(1.0, 0.0, 0.0)):
    """Centre error bits that differ from the decision predicted at their
    even bit's instant, from the centre comparator's kicked differential
    input and its decision point."""
    by_index = dict(zip(index.tolist(), instants.tolist()))
    mismatches = 0
    checked = 0
    for word in range(data.shape[0]):
        for position in range(4):
            stream = 8 * word + 2 * position
            if result.swapped:
                stream += 1
            bit_index = warmup + result.lag + stream
            if bit_index not in by_index:
                continue
            instant = [by_index[bit_index]]
            kicked = float(sample_at(t, waves["in_c"], instant)[0]
                           - sample_at(t, waves["ref_c"], instant)[0])
            distance = float(comparator.distance(kicked))
            if abs(distance) < AMBIGUOUS_V * comparator.gain:
                continue
            checked += 1
            mismatches += int(errors[word, 3 * position + 1] != (distance > 0))
    if checked < 16:
        raise MeasurementError(f"only {checked} error bits could be checked")
    return mismatches


def main(argv=None):
    args = parse(argv)
    try:
        values = figures(args)
    except MeasurementError as error:
        print(f"lane_figures.py: {error}", file=sys.stderr)
        return 2
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
