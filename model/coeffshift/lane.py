# ------------------------------------------------------------------------------
# lane.py : predicted slicer decisions of one lane
# ------------------------------------------------------------------------------
"""Slicer decisions predicted from the pulse response, the codes and offsets.

A slicer decides one when its input exceeds its DAC threshold plus its own
input-referred offset. Both halves sample at the same phase of their bits,
and each data decision picks the next bit's threshold (one-tap loop-unrolled
DFE): the p slicer after a one, the n slicer after a zero.

Every threshold node follows its code as the DAC run measured it after a
code step: a main time constant, and an overshoot that recovers with a
slower time constant of its own, different for steps up and down in code.
They are tracked bit by bit, so that a code change reaches the decisions
as it reaches the comparators.

With a tail table (the tail bench's tail.json), every comparator compares
y(n) - A x_t(n) with its threshold, where x_t(n) = d(n-2) + r x_t(n-1) runs
on the lane's own data decisions as +1 and -1, r is the table's pole of the
pole code in force and A = tail_code LSB_t g_t. The comparators have no
tail input yet, so g_t, the tail's weight at the comparator, is 1.
"""

import numpy as np

from .inputs import SLICERS
from .prbs import PERIOD, prbs7

PATTERN = prbs7(PERIOD)

# Tail weight at the comparators: a stand-in until they have a tail input
TAIL_WEIGHT = 1.0
TAIL_WEIGHT_NOTE = "tail weight g_t = 1 (stand-in)"


class LaneModel:
    def __init__(self, pulse, dac, offsets_v=None, noise_v=0.0, seed=1, tail=None):
        self.pulse = pulse
        self.dac = dac
        self.offsets = {name: 0.0 for name in SLICERS}
        self.offsets.update(offsets_v or {})
        self.noise_v = noise_v
        self.random = np.random.default_rng(seed)
        self.nodes = {}
        self.decay = {}
        self.tail = tail
        self.restart_tail()

    # --------------------------------------------------------------------------
    # Tail
    # --------------------------------------------------------------------------

    def restart_tail(self):
        """x_t at rest, with the two decisions before it taken as zeros."""
        self.tail_x = 0.0
        self.tail_decisions = [-1.0, -1.0]

    def tail_weight(self, tail_codes):
        """(A in V, r) of (tail_code, pole_code), or None with no table."""
        if self.tail is None:
            return None
        code, pole = tail_codes if tail_codes is not None else (0, 0)
        if not 0 <= pole < len(self.tail["r"]):
            raise ValueError(f"pole code {pole} is not in the tail table")
        return code * self.tail["lsb_v"][pole] * TAIL_WEIGHT, self.tail["r"][pole]

    def tail_level(self, weight):
        """A x_t(n) of the next bit, which d(n-2) and x_t(n-1) give."""
        if weight is None:
            return 0.0
        amplitude, r = weight
        self.tail_x = self.tail_decisions[0] + r * self.tail_x
        return amplitude * self.tail_x

    def tail_decided(self, weight, bit):
        if weight is not None:
            self.tail_decisions = [self.tail_decisions[1], 1.0 if bit else -1.0]

    def threshold(self, name, code):
        """Input level at which slicer `name` flips once `code` has settled."""
        return self.dac.volts(code) + self.offsets[name]

    # --------------------------------------------------------------------------
    # Threshold settling
    # --------------------------------------------------------------------------

    def powers(self, count):
        """exp(-t / tau) after 1 .. count bits: main, tail after a step up, down."""
        if count not in self.decay:
            bits = np.arange(1, count + 1) * self.pulse.ui
            dac = self.dac
            self.decay[count] = tuple((np.exp(-bits / tau) if tau > 0 else np.zeros(count)).tolist()
                                      for tau in (dac.settle_tau, dac.up_tail_tau,
                                                  dac.down_tail_tau))
        return self.decay[count]

    def thresholds(self, codes, count):
        """Threshold of every slicer in `codes` at each of `count` bits.

        The codes are applied at the first bit and held. The main state
        follows each code with settle_tau. A step up or down in code adds
        its fraction of the step to that direction's tail target, which a
        fast and a slow state follow with settle_tau and the tail's own time
        constant, and their difference is the overshoot. A node starts
        settled at its first code and snaps to its target once every state
        is within 0.1 uV, so that a settled node sits exactly on its DAC
        level.

        The words are short, so each level is summed in floats as numpy
        would sum it, in the same order, and only the result is an array.
        """
        dac = self.dac
        main_decay, up_decay, down_decay = self.powers(count)
        levels = {}
        for name, code in codes.items():
            target = dac.volts(code)
            node = self.nodes.get(name)
            if node is None:
                node = self.nodes[name] = [code, target, [0.0, 0.0, 0.0], [0.0, 0.0, 0.0]]
            last, main, up, down = node
            if code != last:
                tail, fraction = (up, dac.up_tail_fraction) if code > last else \
                    (down, dac.down_tail_fraction)
                tail[0] += fraction * (target - dac.volts(last))
                node[0] = code
            if main == target and up[0] == up[1] == up[2] and down[0] == down[1] == down[2]:
                levels[name] = np.full(count, target + self.offsets[name])
                continue

            step = main - target
            level = [target + step * power for power in main_decay]
            node[1] = level[-1]
            settled = abs(node[1] - target) < 1e-7
            for tail, decay in ((up, up_decay), (down, down_decay)):
                if tail[0] == tail[1] == tail[2] == 0.0:
                    continue
                start = tail[0]
                fast_step = tail[1] - start
                slow_step = tail[2] - start
                fast = [start + fast_step * power for power in main_decay]
                slow = [start + slow_step * power for power in decay]
                level = [value + rise - fall for value, rise, fall in zip(level, fast, slow)]
                tail[1], tail[2] = fast[-1], slow[-1]
                settled &= abs(tail[1] - tail[0]) < 1e-7 and abs(tail[2] - tail[0]) < 1e-7
            if settled:
                node[1] = target
                up[:] = [0.0, 0.0, 0.0]
                down[:] = [0.0, 0.0, 0.0]
            offset = self.offsets[name]
            levels[name] = np.array([value + offset for value in level])
        return levels

    def word_decisions(self, y, codes, previous, tail_codes=None):
        """DFE and error decisions of one word whose codes settle as it runs.

        y holds the word's bits, even first, and tail_codes the (tail_code,
        pole_code) in force. Returns (data, errors), the errors a (low,
        centre, high) triplet for each even bit.
        """
        y = self.noisy(np.asarray(y))
        levels = self.thresholds(codes, y.size)
        weight = self.tail_weight(tail_codes)
        data = []
        errors = []
        for index, sample in enumerate(y.tolist()):
            if weight is not None:
                sample -= self.tail_level(weight)
            if index % 2 == 0:
                level = levels["ep" if previous else "en"][index]
                errors.append((int(sample > levels["el"][index]),
                               int(sample > levels["ec"][index]),
                               int(sample > levels["eh"][index])))
            else:
                level = levels["op" if previous else "on"][index]
            previous = int(sample > level)
            self.tail_decided(weight, previous)
            data.append(previous)
        return data, errors

    def pattern_samples(self, tau):
        """y at phase tau into every bit of the repeated PRBS7 pattern."""
        return self.pulse.samples(PATTERN, tau, periodic=True)

    def noisy(self, y):
        if self.noise_v <= 0:
            return y
        return y + self.random.normal(0.0, self.noise_v, np.shape(y))

    def data_decisions(self, y, codes, previous, first_even=True, tail_codes=None):
        """DFE decisions for consecutive bits, alternating even and odd halves."""
        levels = {
            (True, True): self.threshold("ep", codes["ep"]),
            (True, False): self.threshold("en", codes["en"]),
            (False, True): self.threshold("op", codes["op"]),
            (False, False): self.threshold("on", codes["on"]),
        }
        weight = self.tail_weight(tail_codes)
        decisions = []
        even = first_even
        for sample in self.noisy(np.asarray(y)).tolist():
            if weight is not None:
                sample -= self.tail_level(weight)
            previous = int(sample > levels[(even, bool(previous))])
            self.tail_decided(weight, previous)
            decisions.append(previous)
            even = not even
        return decisions

    def error_decisions(self, y, codes, tail_v=None):
        """(low, centre, high) of the three error slicers for each sample.

        tail_v, A x_t of each sample from the data decisions, is taken off y.
        """
        low = self.threshold("el", codes["el"])
        centre = self.threshold("ec", codes["ec"])
        high = self.threshold("eh", codes["eh"])
        y = self.noisy(np.asarray(y))
        if tail_v is not None:
            y = y - np.asarray(tail_v)
        return [(int(sample > low), int(sample > centre), int(sample > high))
                for sample in y.tolist()]
