# ------------------------------------------------------------------------------
# lane.py : predicted slicer decisions of one lane
# ------------------------------------------------------------------------------
"""Slicer decisions predicted from the pulse response, the codes and offsets.

A slicer decides one when its input exceeds its DAC threshold plus its own
input-referred offset. Both halves sample at the same phase of their bits,
and each data decision picks the next bit's threshold (one-tap loop-unrolled
DFE): the p slicer after a one, the n slicer after a zero.
"""

import numpy as np

from .inputs import SLICERS
from .prbs import PERIOD, prbs7

PATTERN = prbs7(PERIOD)


class LaneModel:
    def __init__(self, pulse, dac, offsets_v=None, noise_v=0.0, seed=1):
        self.pulse = pulse
        self.dac = dac
        self.offsets = {name: 0.0 for name in SLICERS}
        self.offsets.update(offsets_v or {})
        self.noise_v = noise_v
        self.random = np.random.default_rng(seed)

    def threshold(self, name, code):
        """Input level at which slicer `name` flips with threshold `code`."""
        return self.dac.volts(code) + self.offsets[name]

    def pattern_samples(self, tau):
        """y at phase tau into every bit of the repeated PRBS7 pattern."""
        return self.pulse.samples(PATTERN, tau, periodic=True)

    def noisy(self, y):
        if self.noise_v <= 0:
            return y
        return y + self.random.normal(0.0, self.noise_v, np.shape(y))

    def data_decisions(self, y, codes, previous, first_even=True):
        """DFE decisions for consecutive bits, alternating even and odd halves."""
        levels = {
            (True, True): self.threshold("ep", codes["ep"]),
            (True, False): self.threshold("en", codes["en"]),
            (False, True): self.threshold("op", codes["op"]),
            (False, False): self.threshold("on", codes["on"]),
        }
        decisions = []
        even = first_even
        for sample in self.noisy(np.asarray(y)).tolist():
            previous = int(sample > levels[(even, bool(previous))])
            decisions.append(previous)
            even = not even
        return decisions

    def error_decisions(self, y, codes):
        """(low, centre, high) of the three error slicers for each sample."""
        low = self.threshold("el", codes["el"])
        centre = self.threshold("ec", codes["ec"])
        high = self.threshold("eh", codes["eh"])
        return [(int(sample > low), int(sample > centre), int(sample > high))
                for sample in self.noisy(np.asarray(y)).tolist()]
