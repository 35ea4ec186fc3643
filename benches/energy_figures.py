# ------------------------------------------------------------------------------
# energy_figures.py : receive energy of each block feed
# ------------------------------------------------------------------------------
"""python3 benches/energy_figures.py --data energy.dat --feeds energy_feeds.txt ...

Prints "name = number" lines for the energy bench and writes the table of
blocks as CSV. The window is the lane's: from the first to the last even
sample of the compared bits.
"""

import argparse
import csv
import sys
from dataclasses import dataclass

import numpy as np

from coeffshift.aperture import load_aperture
from coeffshift.measure import MeasurementError, average_power, read_bits, read_wrdata
from lane_figures import DATA_BITS, ERROR_BITS, compared_samples, load_json

# wrdata vectors ahead of the feed currents, as bench_energy.tcl writes them
NAMES = (["rx_clk"] + [f"rx_data{i}" for i in range(DATA_BITS)]
         + [f"rx_err{i}" for i in range(ERROR_BITS)] + ["clk_even"])

SUPPLIES = ("vdd", "vddq")

# A feed that takes back more than this part of the sum has its current sign
# wrong, or a current loop between feeds spoils the breakdown. Static ties,
# such as the cal_en inverter, return a few microwatts of coupled charge.
RETURN_LIMIT = 0.01


@dataclass(frozen=True)
class Feed:
    path: str
    cell: str
    supply: str
    source: str


def parse(argv):
    parser = argparse.ArgumentParser(prog="energy_figures.py")
    parser.add_argument("--data", required=True)
    parser.add_argument("--feeds", required=True, help="path cell supply source, a feed a line")
    parser.add_argument("--sent", required=True)
    parser.add_argument("--warmup", type=int, required=True)
    parser.add_argument("--ui", type=float, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--vddq", type=float, required=True)
    parser.add_argument("--reset", type=float, required=True)
    parser.add_argument("--pulse", required=True)
    parser.add_argument("--aperture", required=True)
    parser.add_argument("--lane-energy", type=float, required=True,
                        help="energy_pj_per_bit of the lane run with the same codes and bits")
    parser.add_argument("--table", required=True, help="CSV output")
    return parser.parse_args(argv)


# ------------------------------------------------------------------------------
# Feeds
# ------------------------------------------------------------------------------

def read_feeds(path):
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: {error}") from error
    feeds = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4 or fields[2] not in SUPPLIES:
            raise MeasurementError(f"{path}:{number}: not 'path cell vdd|vddq source'")
        feeds.append(Feed(*fields))
    if not feeds:
        raise MeasurementError(f"{path}: no feeds")
    keys = [(feed.path, feed.supply) for feed in feeds]
    if len(set(keys)) != len(keys):
        raise MeasurementError(f"{path}: a block's supply is listed twice")
    return feeds


def feed_energies(t, currents, feeds, volts, start, stop, bit_rate):
    """Joules a bit that each feed delivers over [start, stop]. `currents` are
    the sources' own currents, i(vsource), negative when they deliver."""
    if len(currents) != len(feeds):
        raise MeasurementError(f"{len(currents)} currents for {len(feeds)} feeds")
    if bit_rate <= 0:
        raise MeasurementError("bit rate must be positive")
    powers = []
    for feed, current in zip(feeds, currents):
        level = np.full_like(np.asarray(t, dtype=float), volts[feed.supply])
        powers.append(average_power(t, level, -np.asarray(current, dtype=float), start, stop))
    total = sum(powers)
    if total <= 0:
        raise MeasurementError(f"the feeds deliver {total:.3e} W: current sign wrong")
    for feed, power in zip(feeds, powers):
        if power < -RETURN_LIMIT * total:
            raise MeasurementError(
                f"{feed.path} takes back {-power:.3e} W on {feed.supply}: current sign wrong")
    return [power / bit_rate for power in powers]


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def block_rows(feeds, energies):
    """One row a block in feed order: (path, cell, vdd J, vddq J), None for a
    supply the block does not take."""
    rows = {}
    for feed, energy in zip(feeds, energies):
        row = rows.setdefault(feed.path, {"cell": feed.cell, "vdd": None, "vddq": None})
        row[feed.supply] = energy
    return [(path, row["cell"], row["vdd"], row["vddq"]) for path, row in rows.items()]


def row_total(row):
    return sum(value for value in row[2:] if value is not None)


def group_totals(rows):
    """Sums of the blocks under each instance that holds more than one."""
    groups = {}
    for row in rows:
        if "." in row[0]:
            group = row[0].split(".")[0]
            groups[group] = groups.get(group, 0.0) + row_total(row)
    return groups


def figure_name(path):
    return path.replace(".", "_")


def picojoules(value):
    # adding 0.0 turns a rounded -0.0 into 0.0
    return round(value * 1e12, 4) + 0.0


def share(row, total):
    return round(100 * row_total(row) / total, 2) + 0.0


def write_table(path, rows, total):
    try:
        with open(path, "w", encoding="utf-8", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["block", "cell", "vdd_pj_per_bit", "vddq_pj_per_bit",
                             "total_pj_per_bit", "share_pct"])
            for row in rows:
                writer.writerow([row[0], row[1]]
                                + ["" if value is None else f"{picojoules(value):.4f}" for value in row[2:]]
                                + [f"{picojoules(row_total(row)):.4f}", f"{share(row, total):.2f}"])
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from error


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def breakdown(feeds, energies, lane_energy_j):
    """Figures of the table: each block's supplies, the groups, the sum and its
    error against the lane's own figure."""
    rows = block_rows(feeds, energies)
    total = sum(energies)
    if total <= 0:
        raise MeasurementError("the feeds deliver no energy")
    if lane_energy_j <= 0:
        raise MeasurementError("the lane's energy must be positive")
    out = {}
    for row in rows:
        name = figure_name(row[0])
        for supply, value in zip(SUPPLIES, row[2:]):
            if value is not None:
                out[f"{name}_{supply}_pj_per_bit"] = picojoules(value)
        out[f"{name}_share_pct"] = share(row, total)
    for group, value in group_totals(rows).items():
        out[f"{group}_total_pj_per_bit"] = picojoules(value)
    for supply in SUPPLIES:
        out[f"sum_{supply}_pj_per_bit"] = picojoules(
            sum(e for feed, e in zip(feeds, energies) if feed.supply == supply))
    out["sum_pj_per_bit"] = picojoules(total)
    out["sum_error_pct"] = round(100 * (total - lane_energy_j) / lane_energy_j, 3)
    return rows, total, out


def split_vectors(vectors, feeds):
    """Lane signals by name, and the feed currents in feed order."""
    if len(vectors) != len(NAMES) + len(feeds):
        raise MeasurementError(
            f"{len(vectors)} vectors for {len(NAMES)} signals and {len(feeds)} feeds")
    return dict(zip(NAMES, vectors)), list(vectors[len(NAMES):])


def figures(args):
    feeds = read_feeds(args.feeds)
    t, vectors = read_wrdata(args.data, vectors=len(NAMES) + len(feeds))
    waves, currents = split_vectors(vectors, feeds)
    sent = read_bits(args.sent)
    pulse = load_json(args.pulse)
    aperture_s, _ = load_aperture(args.aperture)

    # the lane's window on this run's own bits
    _, _, result, instants, _ = compared_samples(
        t, waves, sent, args.warmup, args.vdd, args.reset, aperture_s, pulse, args.ui)
    start, stop = float(instants[0]), float(instants[-1])

    volts = {"vdd": args.vdd, "vddq": args.vddq}
    energies = feed_energies(t, currents, feeds, volts, start, stop, 1 / args.ui)
    rows, total, out = breakdown(feeds, energies, args.lane_energy * 1e-12)
    write_table(args.table, rows, total)

    out = {"split_bit_errors": result.errors, "split_bits_compared": result.compared,
           "window_bits": round((stop - start) / args.ui, 1), **out}
    return out


def main(argv=None):
    args = parse(argv)
    try:
        values = figures(args)
    except MeasurementError as error:
        print(f"energy_figures.py: {error}", file=sys.stderr)
        return 2
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
