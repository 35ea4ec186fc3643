# ------------------------------------------------------------------------------
# thresholds.py : threshold codes, DAC transfer and trim
# ------------------------------------------------------------------------------
"""Threshold codes as the logic forms them, and their voltages.

Code 0 is VDDQ and a larger code is a lower threshold, so raising a
threshold by h1 subtracts h1 from its code. Every code is a saturating sum
over full-width integers, clamped once to 0..255.
"""

from dataclasses import dataclass

import numpy as np

CODE_MAX = 255
DATA_SLICERS = ("ep", "en", "op", "on")
ERROR_SLICERS = ("el", "ec", "eh")


def saturate(value, high=CODE_MAX):
    return min(max(int(value), 0), high)


@dataclass(frozen=True)
class Dac:
    """Threshold voltage of each code from the DAC run: vddq - below[code].

    After a step up or down in code the threshold follows
    1 - (1 + a) exp(-t / tau) + a exp(-t / tail_tau), with a and tail_tau
    of that direction. settle_tau = 0 is an ideal DAC.
    """

    vddq: float
    below: np.ndarray
    settle_tau: float = 0.0
    up_tail_tau: float = 0.0
    up_tail_fraction: float = 0.0
    down_tail_tau: float = 0.0
    down_tail_fraction: float = 0.0

    def __post_init__(self):
        object.__setattr__(self, "levels", [self.vddq - float(value) for value in self.below])

    @classmethod
    def from_record(cls, record):
        return cls(record.vddq, np.asarray(record.below_vddq, dtype=float), record.settle_tau,
                   record.up_tail_tau, record.up_tail_fraction, record.down_tail_tau,
                   record.down_tail_fraction)

    def volts(self, code):
        return self.levels[saturate(code)]

    @property
    def lsb(self):
        """Mean step over the whole table."""
        return float((self.below[-1] - self.below[0]) / CODE_MAX)

    def code_of(self, volts):
        """Code whose threshold lies nearest `volts`."""
        return int(np.argmin(np.abs(self.vddq - self.below - volts)))


# ------------------------------------------------------------------------------
# Code sums
# ------------------------------------------------------------------------------

def data_codes(vref, h1, trims):
    """Data slicer codes: p at Vref + h1 (after a one), n at Vref - h1."""
    return {
        "ep": saturate(vref - h1 + trims["ep"]),
        "en": saturate(vref + h1 + trims["en"]),
        "op": saturate(vref - h1 + trims["op"]),
        "on": saturate(vref + h1 + trims["on"]),
    }


def error_centre(vref, h1, one, zero, level_one, previous_one):
    """Centre code of the error slicers: the expected level L of the case.

    L = Vref + one + h1, Vref + one - h1, Vref - zero + h1 or Vref - zero - h1
    in volts, for the one or zero level after a one or a zero.
    """
    h1_term = h1 if previous_one else -h1
    level_term = one if level_one else -zero
    return vref - level_term - h1_term


def error_codes(centre, offset, trims):
    """Low, centre and high error slicers at L - off, L and L + off."""
    return {
        "el": saturate(centre + offset + trims["el"]),
        "ec": saturate(centre + trims["ec"]),
        "eh": saturate(centre - offset + trims["eh"]),
    }


# ------------------------------------------------------------------------------
# Offset calibration
# ------------------------------------------------------------------------------

def calibrate(dac, vref, offsets_v, limit=15):
    """Trim of every slicer within -+limit, and the slicers that cannot cross.

    With cal_en the slicer sees VCAL (twin DAC at the Vref code) against
    Vref + trim, and flips where thr(Vref + trim) + offset = VCAL. The trim
    is the code nearest that crossing, where the ones density of a noisy
    slicer passes one half. A crossing beyond either end is a failure, and
    the trim is left at that end.
    """
    vcal = dac.volts(vref)
    trims = {}
    failed = []
    for name, offset in offsets_v.items():
        codes = range(-limit, limit + 1)
        residual = [dac.volts(saturate(vref + trim)) + offset - vcal for trim in codes]
        best = int(np.argmin(np.abs(residual)))
        trims[name] = codes[best]
        if residual[0] < 0 or residual[-1] > 0:
            failed.append(name)
    return trims, failed
