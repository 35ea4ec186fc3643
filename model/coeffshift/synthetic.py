# ------------------------------------------------------------------------------
# synthetic.py : pulse responses with chosen taps
# ------------------------------------------------------------------------------
"""Pulse records with chosen taps, for tests and for work before block runs.

The pulse is built from a monotone step response s(t) of half the swing,
p(t) = s(t) - s(t - UI), so its taps telescope to half the swing at every
phase. At `phase` + k UI the taps are exactly the ones asked for.
"""

import numpy as np
from scipy.interpolate import PchipInterpolator

from .inputs import PulseRecord


def pulse_from_taps(taps, first=0, ui=500e-12, phase=1.6e-9, v_ones=1.8, vddq=1.8,
                    step=5e-12, stop=None, smooth=True):
    """PulseRecord whose taps at `phase` + k UI are taps[k - first], in volts."""
    taps = np.asarray(taps, dtype=float)
    k = np.arange(first - 1, first + taps.size)
    levels = np.concatenate(([0.0], np.cumsum(taps)))
    knots = phase + k * ui
    half = float(levels[-1])

    stop = knots[-1] + 2 * ui if stop is None else stop
    start = min(0.0, knots[0] - 2 * ui)
    t = np.arange(start, stop + step / 2, step)
    if smooth:
        shape = PchipInterpolator(knots, levels, extrapolate=False)
    else:
        def shape(x):
            return np.interp(x, knots, levels)

    def response(x):
        inside = np.nan_to_num(shape(np.clip(x, knots[0], knots[-1])))
        return np.where(x <= knots[0], 0.0, np.where(x >= knots[-1], half, inside))

    p = response(t) - response(t - ui)
    v_zeros = v_ones - 2 * half
    return PulseRecord(ui, t, v_zeros + 2 * p, v_zeros, v_ones, vddq, "synthetic taps")


def record_json(record):
    """The pulse.json form of a record."""
    return {
        "ui_s": record.ui,
        "t_s": [round(float(value), 15) for value in record.t],
        "v_lone_one": [round(float(value), 7) for value in record.v_lone_one],
        "v_zeros": round(record.v_zeros, 7),
        "v_ones": round(record.v_ones, 7),
        "vddq": record.vddq,
    }
