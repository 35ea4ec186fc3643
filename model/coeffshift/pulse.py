# ------------------------------------------------------------------------------
# pulse.py : symbol pulse response and superposition
# ------------------------------------------------------------------------------
"""Pulse response of one symbol of half the swing, and the waveform it builds.

A bit sequence b_k in {-1, +1} gives y(t) = mid + sum_k b_k p(t - k UI), with
p(t) = (v_lone_one(t) - v_zeros) / 2 and mid = (v_ones + v_zeros) / 2.
"""

from dataclasses import dataclass, fields

import numpy as np

from .inputs import InputError

# Sum rule tolerance, as a fraction of half the swing
SUM_RULE_TOLERANCE = 0.03
SUM_RULE_PHASES = 64


class PulseError(InputError):
    """A pulse response that breaks the sum rule."""


@dataclass(frozen=True)
class Pulse:
    ui: float
    t: np.ndarray
    p: np.ndarray
    v_zeros: float
    v_ones: float
    vddq: float
    source: str = ""

    @classmethod
    def from_record(cls, record, tolerance=SUM_RULE_TOLERANCE):
        p = (record.v_lone_one - record.v_zeros) / 2.0
        pulse = cls(record.ui, record.t, p, record.v_zeros, record.v_ones, record.vddq,
                    record.source)
        pulse.check_sum_rule(tolerance)
        return pulse

    @property
    def mid(self):
        return 0.5 * (self.v_ones + self.v_zeros)

    @property
    def half_swing(self):
        return 0.5 * (self.v_ones - self.v_zeros)

    def at(self, t):
        """p(t), zero outside the record."""
        return np.interp(t, self.t, self.p, left=0.0, right=0.0)

    def taps(self, tau):
        """Cursor indices k and taps p(tau + k UI) over the record."""
        first = int(np.ceil((self.t[0] - tau) / self.ui - 1e-9))
        last = int(np.floor((self.t[-1] - tau) / self.ui + 1e-9))
        k = np.arange(first, last + 1)
        return k, self.at(tau + k * self.ui)

    def tap(self, tau, k):
        return float(self.at(tau + k * self.ui))

    def tap_matrix(self, taus):
        """Cursor indices k and taps p(tau + k UI), one row a phase."""
        taus = np.atleast_1d(np.asarray(taus, dtype=float))
        first = int(np.ceil((self.t[0] - taus.max()) / self.ui - 1e-9))
        last = int(np.floor((self.t[-1] - taus.min()) / self.ui + 1e-9))
        k = np.arange(first, last + 1)
        return k, self.at(taus[:, None] + k[None, :] * self.ui)

    def periodic_grid(self, bits, taus):
        """y at each phase (rows) into every bit (columns) of a repeated pattern."""
        symbols = 2.0 * np.asarray(bits, dtype=float) - 1.0
        k, taps = self.tap_matrix(taus)
        history = np.stack([np.roll(symbols, shift) for shift in k], axis=1)
        return self.mid + taps @ history.T

    # --------------------------------------------------------------------------
    # Sum rule
    # --------------------------------------------------------------------------

    def sum_rule_sums(self, phases=SUM_RULE_PHASES):
        """sum_k p(tau + k UI) for tau across one UI from the record's start."""
        taus = self.t[0] + self.ui * np.arange(phases) / phases
        return taus, np.array([self.taps(tau)[1].sum() for tau in taus])

    def sum_rule_error(self):
        return float(np.max(np.abs(self.sum_rule_sums()[1] - self.half_swing)))

    def check_sum_rule(self, tolerance=SUM_RULE_TOLERANCE):
        """Fails unless every phase sums to half the swing within tolerance.

        A short record, a wrong level or a nonlinear run all show up here.
        """
        taus, sums = self.sum_rule_sums()
        worst = int(np.argmax(np.abs(sums - self.half_swing)))
        if abs(sums[worst] - self.half_swing) > tolerance * self.half_swing:
            raise PulseError(
                f"{self.source or 'pulse'}: pulse sum rule broken: the taps at "
                f"tau = {taus[worst] * 1e12:.1f} ps sum to {sums[worst] * 1e3:.1f} mV, "
                f"half the swing is {self.half_swing * 1e3:.1f} mV "
                f"(tolerance {tolerance * 100:.0f} %)")

    # --------------------------------------------------------------------------
    # Cursor and superposition
    # --------------------------------------------------------------------------

    def cursor(self, instant):
        """(shift, tau): the bit whose pulse dominates at `instant` after a bit start.

        An instant beyond one UI samples a later bit, so the sampled bit is
        `shift` bits after the one whose start the instant counts from, and
        tau = instant - shift UI is the phase within that bit's pulse.
        """
        first = int(np.floor((instant - self.t[-1]) / self.ui))
        last = int(np.ceil((instant - self.t[0]) / self.ui))
        shifts = np.arange(first, last + 1)
        shift = int(shifts[np.argmax(self.at(instant - shifts * self.ui))])
        return shift, instant - shift * self.ui

    def peak_phase(self):
        """Phase of the largest sample in the record."""
        return float(self.t[np.argmax(self.p)])

    def samples(self, bits, tau, periodic=False):
        """y at tau into every bit of `bits` (0/1).

        A finite sequence is held at its first bit before and its last bit
        after, as a PWL source that starts and ends at those levels.
        """
        symbols = 2.0 * np.asarray(bits, dtype=float) - 1.0
        count = symbols.size
        k, h = self.taps(tau)
        y = np.full(count, self.mid)
        if periodic:
            for shift, tap in zip(k, h):
                y += tap * np.roll(symbols, shift)
            return y
        before = max(int(k.max()), 0)
        after = max(-int(k.min()), 0)
        padded = np.concatenate((np.full(before, symbols[0]), symbols,
                                 np.full(after, symbols[-1])))
        for shift, tap in zip(k, h):
            start = before - shift
            y += tap * padded[start:start + count]
        return y

    def waveform(self, bits, times, periodic=False):
        """y(t) at arbitrary times, t = 0 at the start of bit 0."""
        symbols = 2.0 * np.asarray(bits, dtype=float) - 1.0
        count = symbols.size
        y = np.full(np.shape(times), self.mid)
        first = int(np.floor((np.min(times) - self.t[-1]) / self.ui)) - 1
        last = int(np.ceil((np.max(times) - self.t[0]) / self.ui)) + 1
        for index in range(first, last + 1):
            if periodic:
                symbol = symbols[index % count]
            else:
                symbol = symbols[min(max(index, 0), count - 1)]
            y += symbol * self.at(times - index * self.ui)
        return y


@dataclass(frozen=True)
class TailedPulse(Pulse):
    """A pulse whose taps from h2 on lose a r^(k-2), as the tail cancels them.

    The tail's level is held over each bit, so the cancellation is a
    staircase: bit k after the cursor, counted from the sampling phase
    `tail_phase`, loses a r^(k-2) at every phase within half a UI of it.
    """

    tail_phase: float = 0.0
    tail_amplitude: float = 0.0
    tail_pole: float = 0.0

    @classmethod
    def of(cls, pulse, phase, amplitude, r):
        values = {item.name: getattr(pulse, item.name) for item in fields(Pulse)}
        return cls(**values, tail_phase=phase, tail_amplitude=amplitude, tail_pole=r)

    def at(self, t):
        k = np.rint((np.asarray(t, dtype=float) - self.tail_phase) / self.ui)
        tail = np.where(k >= 2, self.tail_amplitude * self.tail_pole ** np.maximum(k - 2, 0), 0.0)
        return super().at(t) - tail
