# ------------------------------------------------------------------------------
# eye.py : peak-distortion eye, statistical eye and bathtub
# ------------------------------------------------------------------------------
"""Inner-eye margins against sampling phase, and the error-rate estimate.

The inner eye is the one-tap DFE eye: a bit is compared with the threshold
that the previous bit selects. Error propagation is left out, because the
estimate assumes the previous decision right.
"""

import numpy as np
from scipy.special import ndtr

from .measure import bit_margins
from .prbs import PERIOD, prbs7

PATTERN = prbs7(PERIOD)
PREVIOUS = np.roll(PATTERN, 1)

TARGET_RATE = 1e-12
NOISE_V = 1e-3                  # rms at the slicer input
JITTER_S = 3e-12                # rms random at the slicer clock
PHASE_STEP_S = 0.5e-12


def peak_distortion_margin(pulse, taus, thr_after_one, thr_after_zero):
    """Worst-case inner margin at each phase, every tap beyond h1 at its worst.

    The four (bit, previous bit) cases give
    min(mid - thr_1 + p0 + p1, mid - thr_0 + p0 - p1,
        thr_1 - mid + p0 - p1, thr_0 - mid + p0 + p1) - sum |others|.
    """
    k, taps = pulse.tap_matrix(taus)
    cursor = taps[:, k == 0][:, 0]
    post = taps[:, k == 1][:, 0]
    others = np.abs(taps[:, (k != 0) & (k != 1)]).sum(axis=1)
    mid = pulse.mid
    cases = np.stack((
        mid - thr_after_one + cursor + post,
        mid - thr_after_zero + cursor - post,
        thr_after_one - mid + cursor - post,
        thr_after_zero - mid + cursor + post,
    ))
    return cases.min(axis=0) - others


def pattern_margins(pulse, taus, thr_after_one, thr_after_zero):
    """Signed margin of every PRBS7 bit (columns) at each phase (rows)."""
    samples = pulse.periodic_grid(PATTERN, taus)
    return np.stack([bit_margins(row, PATTERN, PREVIOUS, thr_after_one, thr_after_zero)
                     for row in samples])


def pattern_margin(pulse, taus, thr_after_one, thr_after_zero):
    """Noiseless inner margin over the PRBS7 pattern at each phase."""
    return pattern_margins(pulse, taus, thr_after_one, thr_after_zero).min(axis=1)


# ------------------------------------------------------------------------------
# Statistical eye
# ------------------------------------------------------------------------------

def bathtub(pulse, tau, thr_after_one, thr_after_zero, noise_v=NOISE_V, jitter_s=JITTER_S,
            span_ui=1.0, step_s=PHASE_STEP_S):
    """Estimated error rate against phase over tau -+ span_ui UI.

    Gaussian noise gives each PRBS7 bit Q(margin / noise) at every phase.
    Random jitter moves the sampling phase, so the rate against phase is
    convolved with the jitter's Gaussian density.
    """
    count = int(round(span_ui * pulse.ui / step_s))
    taus = tau + step_s * np.arange(-count, count + 1)
    margins = pattern_margins(pulse, taus, thr_after_one, thr_after_zero)
    rate = ndtr(-margins / noise_v).mean(axis=1)
    if jitter_s > 0:
        reach = int(np.ceil(8 * jitter_s / step_s))
        offsets = step_s * np.arange(-reach, reach + 1)
        weights = np.exp(-0.5 * (offsets / jitter_s) ** 2)
        weights /= weights.sum()
        padded = np.concatenate((np.full(reach, rate[0]), rate, np.full(reach, rate[-1])))
        rate = np.convolve(padded, weights, mode="valid")
    return taus, rate


def opening(taus, rate, tau, target=TARGET_RATE):
    """(left, right) phases of the region around tau where rate <= target.

    Returns None when tau itself misses the target.
    """
    centre = int(np.argmin(np.abs(taus - tau)))
    if rate[centre] > target:
        return None
    left = centre
    while left > 0 and rate[left - 1] <= target:
        left -= 1
    right = centre
    while right < len(rate) - 1 and rate[right + 1] <= target:
        right += 1
    return taus[left], taus[right]


def timing_margin(pulse, tau, thr_after_one, thr_after_zero, noise_v=NOISE_V,
                  jitter_s=JITTER_S, target=TARGET_RATE):
    """Estimated eye width at the target rate around tau, in UI, and the rate at tau."""
    taus, rate = bathtub(pulse, tau, thr_after_one, thr_after_zero, noise_v, jitter_s)
    centre = float(np.interp(tau, taus, rate))
    edges = opening(taus, rate, tau, target)
    if edges is None:
        return 0.0, centre
    return (edges[1] - edges[0]) / pulse.ui, centre
