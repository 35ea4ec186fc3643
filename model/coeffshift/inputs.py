# ------------------------------------------------------------------------------
# inputs.py : readers of the block-run files
# ------------------------------------------------------------------------------
"""Readers of pulse.json, strobe.json, dac.json and slicers.json.

Every reader fails with InputError on a missing file, bad JSON, a missing
key, a wrong length or a value that is not a finite number.
"""

import json
import math
from dataclasses import dataclass, field

import numpy as np

SLICERS = ("ep", "en", "op", "on", "el", "ec", "eh")


class InputError(Exception):
    """A block-run file that is missing or garbled."""


def read_json(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return json.load(handle)
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from error
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: not valid JSON ({error})") from error


def number(record, key, path, positive=False):
    if not isinstance(record, dict) or key not in record:
        raise InputError(f"{path}: no key {key}")
    value = record[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise InputError(f"{path}: {key} is not a finite number")
    if positive and value <= 0:
        raise InputError(f"{path}: {key} must be positive")
    return float(value)


def array(record, key, path, length=None, minimum=2):
    if not isinstance(record, dict) or key not in record:
        raise InputError(f"{path}: no key {key}")
    value = record[key]
    if not isinstance(value, list) or any(
            isinstance(item, bool) or not isinstance(item, (int, float)) for item in value):
        raise InputError(f"{path}: {key} is not a list of numbers")
    values = np.asarray(value, dtype=float)
    if not np.all(np.isfinite(values)):
        raise InputError(f"{path}: {key} holds a value that is not finite")
    if length is not None and values.size != length:
        raise InputError(f"{path}: {key} has {values.size} values, {length} expected")
    if values.size < minimum:
        raise InputError(f"{path}: {key} has {values.size} values, at least {minimum} expected")
    return values


def check_codes(codes, path, count):
    if not np.array_equal(codes, np.arange(count)):
        raise InputError(f"{path}: codes must be 0..{count - 1} in order")


# ------------------------------------------------------------------------------
# Block-run records
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class PulseRecord:
    ui: float
    t: np.ndarray
    v_lone_one: np.ndarray
    v_zeros: float
    v_ones: float
    vddq: float
    source: str = ""


@dataclass(frozen=True)
class StrobeRecord:
    ui: float
    clk_even_rise: np.ndarray
    aperture: float = 0.0
    source: str = ""


@dataclass(frozen=True)
class DacRecord:
    vddq: float
    below_vddq: np.ndarray
    settle_tau: float = 0.0
    up_tail_tau: float = 0.0
    up_tail_fraction: float = 0.0
    down_tail_tau: float = 0.0
    down_tail_fraction: float = 0.0
    settle_half_lsb: float = 0.0
    source: str = ""


@dataclass(frozen=True)
class SlicerRecord:
    offset_mv: dict = field(default_factory=lambda: {name: 0.0 for name in SLICERS})
    noise_mv: float = 0.0
    source: str = ""


def load_pulse(path):
    record = read_json(path)
    ui = number(record, "ui_s", path, positive=True)
    t = array(record, "t_s", path, minimum=16)
    v = array(record, "v_lone_one", path, length=t.size)
    if np.any(np.diff(t) <= 0):
        raise InputError(f"{path}: t_s is not strictly increasing")
    v_zeros = number(record, "v_zeros", path)
    v_ones = number(record, "v_ones", path)
    vddq = number(record, "vddq", path, positive=True)
    if v_ones <= v_zeros:
        raise InputError(f"{path}: v_ones {v_ones} is not above v_zeros {v_zeros}")
    return PulseRecord(ui, t, v, v_zeros, v_ones, vddq, str(path))


def load_strobe(path):
    record = read_json(path)
    ui = number(record, "ui_s", path, positive=True)
    codes = array(record, "codes", path)
    check_codes(codes, path, codes.size)
    rise = array(record, "clk_even_rise_s", path, length=codes.size)
    aperture = number(record, "aperture_s", path) if "aperture_s" in record else 0.0
    return StrobeRecord(ui, rise, aperture, str(path))


def load_dac(path):
    record = read_json(path)
    vddq = number(record, "vddq", path, positive=True)
    codes = array(record, "codes", path)
    check_codes(codes, path, 256)
    below = array(record, "threshold_below_vddq_v", path, length=256)
    tau = number(record, "settle_tau_s", path, positive=True)
    tails = []
    for side in ("up", "down"):
        tails.append(number(record, f"settle_{side}_tail_tau_s", path, positive=True))
        fraction = number(record, f"settle_{side}_tail_fraction", path)
        if not 0 <= fraction < 1:
            raise InputError(f"{path}: settle_{side}_tail_fraction {fraction} is outside 0 to 1")
        tails.append(fraction)
    half_lsb = number(record, "settle_half_lsb_s", path)
    if half_lsb < 0:
        raise InputError(f"{path}: settle_half_lsb_s is negative")
    return DacRecord(vddq, below, tau, *tails, half_lsb, str(path))


def load_slicers(path):
    """Optional slicer file: {"offset_mv": {"ep": .., ...}, "noise_mv": ..}."""
    record = read_json(path)
    if not isinstance(record, dict):
        raise InputError(f"{path}: not a JSON object")
    offsets = record.get("offset_mv", {})
    if not isinstance(offsets, dict):
        raise InputError(f"{path}: offset_mv must map slicer names to mV")
    unknown = set(offsets) - set(SLICERS)
    if unknown:
        raise InputError(f"{path}: unknown slicers {sorted(unknown)}")
    values = {name: number(offsets, name, path) if name in offsets else 0.0 for name in SLICERS}
    noise = number(record, "noise_mv", path) if "noise_mv" in record else 0.0
    if noise < 0:
        raise InputError(f"{path}: noise_mv is negative")
    return SlicerRecord(values, noise, str(path))
