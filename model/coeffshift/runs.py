# ------------------------------------------------------------------------------
# runs.py : figures and learning curves from bench run folders
# ------------------------------------------------------------------------------
"""Readers of what a bench leaves in its run folder.

A run folder of `signoff sim ... --out OUT` holds OUT/spec/BENCH/CORNER, with
the bench's "name = number" figures in command.log and, for the blocks and
lane benches, trace.json of the logic's training.
"""

import math
import pathlib
import re
from dataclasses import dataclass

import numpy as np

from . import eye
from .measure import MeasurementError, read_json
from .training import h1_volts, settle_words

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")

# Figures that the blocks bench gives when it measures them
SLICER_NOISE = "slicer_noise_mv"
CLOCK_JITTER = "clock_jitter_ps"


def bench_folder(out, bench, corner):
    """OUT/spec/BENCH/CORNER of one signoff sim run; it must hold command.log."""
    folder = pathlib.Path(out) / "spec" / bench / corner
    if not (folder / "command.log").is_file():
        raise MeasurementError(f"{folder}: no command.log, so no {bench} run at {corner}")
    return folder


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def read_figures(path):
    """{name: value} of a command.log. Every non-empty line must be a figure."""
    try:
        text = pathlib.Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from error
    except UnicodeDecodeError as error:
        raise MeasurementError(f"{path}: not a text file") from error

    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise MeasurementError(f"{path}:{number}: not a 'name = number' line: {line!r}")
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {field!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: {name} is {field}")
        if name in figures:
            raise MeasurementError(f"{path}:{number}: {name} given twice")
        figures[name] = value
    if not figures:
        raise MeasurementError(f"{path}: no figures")
    return figures


def figure(figures, name, where="the run"):
    try:
        return figures[name]
    except KeyError:
        raise MeasurementError(f"{where} has no figure {name}") from None


def noise_and_jitter(figures):
    """(noise_v, jitter_s, source) for the error-rate estimate.

    A measured slicer noise and a measured clock jitter replace the model's
    defaults, as the blocks bench passes them to the model (--noise-mv and
    --jitter-ps). Each one missing keeps the model's default, and `source`
    says which is which.
    """
    noise_v, jitter_s = eye.NOISE_V, eye.JITTER_S
    measured, defaults = [], []
    if SLICER_NOISE in figures:
        slicer = figures[SLICER_NOISE] * 1e-3
        if slicer < 0:
            raise MeasurementError(f"{SLICER_NOISE} is negative: {figures[SLICER_NOISE]}")
        noise_v = slicer
        measured.append(f"slicer noise {slicer * 1e3:.2f} mV")
    else:
        defaults.append("noise")
    if CLOCK_JITTER in figures:
        jitter_s = figures[CLOCK_JITTER] * 1e-12
        if jitter_s <= 0:
            raise MeasurementError(f"{CLOCK_JITTER} is not positive: {figures[CLOCK_JITTER]}")
        measured.append("jitter")
    else:
        defaults.append("jitter")

    parts = []
    if measured:
        parts.append(f"{' and '.join(measured)} measured by blocks")
    if defaults:
        plural = "s" if len(defaults) > 1 else ""
        parts.append(f"{' and '.join(defaults)} the model's default{plural}, not measured")
    return noise_v, jitter_s, "; ".join(parts)


# ------------------------------------------------------------------------------
# Learning curves
# ------------------------------------------------------------------------------

@dataclass
class Curves:
    h1: np.ndarray              # accumulator over its fraction, LSB
    dlev_mv: np.ndarray
    vref: np.ndarray            # accumulator over its fraction, code
    h1_target_lsb: float
    first_words: int
    tail_code: np.ndarray = None    # tail accumulator over its fraction, code
    pole_code: np.ndarray = None
    tail_mv: np.ndarray = None      # tail_code x LSB_t of the pole code, g_t = 1
    search_start: int = None
    last_start: int = None

    @property
    def words(self):
        return np.arange(1, self.h1.size + 1)

    def h1_codes(self):
        return np.floor(self.h1).astype(int)

    def vref_codes(self):
        return np.floor(self.vref).astype(int)


def read_trace(path):
    """Curves of a trace.json that `coeffshift.train --trace` wrote."""
    record = read_json(path, ())
    try:
        h1 = np.asarray(record["h1_lsb"], dtype=float)
        dlev = np.asarray(record["dlev_mv"], dtype=float)
        vref = np.asarray(record["vref_code"], dtype=float)
        target = float(record["h1_target_lsb"])
        first = record["first_words"]
    except (KeyError, TypeError, ValueError):
        raise MeasurementError(f"{path}: needs h1_lsb, dlev_mv, vref_code, h1_target_lsb "
                               f"and first_words") from None
    if not (h1.ndim == 1 and h1.size > 0 and h1.shape == dlev.shape == vref.shape):
        raise MeasurementError(f"{path}: curves of {h1.size}, {dlev.size} and {vref.size} words")
    if not (np.isfinite(h1).all() and np.isfinite(dlev).all() and np.isfinite(vref).all()
            and math.isfinite(target)):
        raise MeasurementError(f"{path}: a value is not finite")
    if not (isinstance(first, int) and 0 < first < h1.size):
        raise MeasurementError(f"{path}: first_words {first!r} is not inside {h1.size} words")
    curves = Curves(h1, dlev, vref, target, first)
    if "tail_code" in record:
        read_tail(record, curves, path)
    return curves


def read_tail(record, curves, path):
    """The tail's curves of a trace.json, each as long as h1's."""
    try:
        curves.tail_code = np.asarray(record["tail_code"], dtype=float)
        curves.pole_code = np.asarray(record["pole_code"], dtype=float)
        curves.tail_mv = np.asarray(record["tail_mv"], dtype=float)
        starts = [record.get("search_start"), record.get("last_start")]
    except (KeyError, TypeError, ValueError):
        raise MeasurementError(f"{path}: needs tail_code, pole_code and tail_mv") from None
    size = curves.h1.size
    for name in ("tail_code", "pole_code", "tail_mv"):
        values = getattr(curves, name)
        if values.shape != (size,) or not np.isfinite(values).all():
            raise MeasurementError(f"{path}: {name} is not {size} finite values")
    if not np.all((curves.pole_code >= 0) & (curves.pole_code <= 7)
                  & (curves.pole_code == np.round(curves.pole_code))):
        raise MeasurementError(f"{path}: pole_code holds a value that is no pole code")
    for start in starts:
        if start is not None and not (isinstance(start, int) and 0 < start < size):
            raise MeasurementError(f"{path}: search or last start {start!r} is not inside "
                                   f"{size} words")
    curves.search_start, curves.last_start = starts


def applied_h1_lsb(curves, dac):
    """Threshold offset that each word's h1 and Vref codes give, from the DAC table, in LSB."""
    volts = [h1_volts(dac, vref, h1) for vref, h1 in zip(curves.vref_codes(), curves.h1_codes())]
    return np.asarray(volts) / dac.lsb


def settling_word(curves, dac, limit_lsb=2.0):
    """Words until the applied h1 stays within limit of the first post-cursor,
    as model_h1_settle_words counts them."""
    return settle_words(applied_h1_lsb(curves, dac) - curves.h1_target_lsb, limit_lsb)


# ------------------------------------------------------------------------------
# Supplies and trained codes
# ------------------------------------------------------------------------------

SUPPLY_LINE = re.compile(r"^\.param\s+(vdd|vddq)\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
CODE_KEYS = ("thr_code_ep", "thr_code_en", "thr_code_op", "thr_code_on", "thr_code_el",
             "thr_code_ec", "thr_code_eh", "vcal_code", "dly_code", "h1_code", "vref_code")


def read_supplies(path):
    """(vdd, vddq) of a run from the .param lines of its header.spice."""
    try:
        text = pathlib.Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from error
    found = {}
    for name, field in SUPPLY_LINE.findall(text):
        name = name.lower()
        try:
            value = float(field)
        except ValueError:
            raise MeasurementError(f"{path}: {name} = {field!r} is not a number") from None
        if name in found and found[name] != value:
            raise MeasurementError(f"{path}: {name} given as {found[name]} and {value}")
        found[name] = value
    if set(found) != {"vdd", "vddq"} or min(found.values()) <= 0:
        raise MeasurementError(f"{path}: needs positive .param vdd and vddq, has {found}")
    return found["vdd"], found["vddq"]


@dataclass
class Codes:
    codes: dict                 # register name: integer code
    after_one_v: float
    after_zero_v: float
    instant_s: float
    phase_s: float
    scan_mv: dict               # "pattern", "peak_distortion": margin per dly_code


def read_codes(path):
    """Trained codes, applied thresholds, sampling instant and margin scan of a codes.json."""
    record = read_json(path, ())
    try:
        codes = {key: record[key] for key in CODE_KEYS}
        thresholds = record["thresholds_v"]
        values = [float(thresholds["after_one_v"]), float(thresholds["after_zero_v"]),
                  float(record["sample_instant_s"]), float(record["sample_phase_s"])]
        scan = {name: np.asarray(record["margin_scan_mv"][name], dtype=float)
                for name in ("pattern", "peak_distortion")}
    except (KeyError, TypeError, ValueError):
        raise MeasurementError(f"{path}: needs the codes, thresholds_v, sample_instant_s, "
                               f"sample_phase_s and margin_scan_mv") from None
    if not all(isinstance(value, int) and not isinstance(value, bool) and 0 <= value <= 255
               for value in codes.values()):
        raise MeasurementError(f"{path}: a code is not an integer in 0..255: {codes}")
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"{path}: a threshold or instant is not finite")
    lengths = {array.size for array in scan.values()}
    if len(lengths) != 1 or not all(np.isfinite(array).all() for array in scan.values()):
        raise MeasurementError(f"{path}: the margin scan is ragged or not finite")
    if not codes["dly_code"] < lengths.pop():
        raise MeasurementError(f"{path}: dly_code {codes['dly_code']} lies outside the scan")
    if values[0] <= values[1]:
        raise MeasurementError(f"{path}: threshold after a one {values[0]} V is not above "
                               f"that after a zero {values[1]} V")
    return Codes(codes, *values, scan)
