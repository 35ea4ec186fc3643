# ------------------------------------------------------------------------------
# lms.py : log-log LMS of h1, the data levels and Vref
# ------------------------------------------------------------------------------
"""Log-log LMS as the logic runs it, in integer accumulator units.

The update follows The Log-Log LMS Algorithm (Mahant-Shetti, Hosur and
Gatherer), section 2, equations (3) to (6): data and error are quantised to
powers of two. Here a datum is one bit, so Q(x) is its sign, and three
error slicers at L - off, L and L + off give the error's sign and one
exponent bit: Q(e) = sign * 2^(k+exp). Each sample's product therefore has
one set bit already.

A word updates the accumulators once, by the sum of its kept samples'
steps, S = sum of sign * 2^exp in units u = 2^k. The modified form of
section 2.1, equation (5), rounds such a sum of correction terms to a
power of two, so the word adds Q(S) with Q as in section 2.

No sample is chosen, so no bit around a chosen one is skewed. On PRBS7
(x^7 + x^6 + 1) the bits after a word's last kept sample, and the bit two
before it after a zero, lean to one value and would hold h1 about 1 LSB
low on the channel's pulse, and the first kept sample skews the bits
before it. The tail's regressor still reads the word's last kept sample.

Every accumulator holds its code in the top bits above FRACTION_BITS
fractional bits. Nothing here draws a random number, so the logic can match
these equations bit for bit on the same decisions.
"""

from dataclasses import dataclass, field, replace

from .thresholds import data_codes, error_centre, error_codes

# Case order: (level is the one level, previous bit is a one)
CASES = ((True, True), (True, False), (False, True), (False, False))


@dataclass(frozen=True)
class Registers:
    """Register defaults of the adaptation."""

    fraction_bits: int = 5          # accumulator bits below the code
    step_exponent: int = -5         # k: an update is 2^(k + exp) LSB
    error_offset: int = 8           # off: error slicers at L -+ off, LSB
    block_words: int = 256          # words a case holds, taken as at least DROP + 16
    drop_words: int = 96            # words dropped after a case switch, up to 255
    h1_max: int = 63                # 6-bit field
    level_max: int = 127            # 7-bit fields
    vref_max: int = 255

    def __post_init__(self):
        if not 0 <= self.block_words <= 1023:
            raise ValueError(f"block_words {self.block_words} is outside the BLOCK field")
        if not 0 <= self.drop_words <= 255:
            raise ValueError(f"drop_words {self.drop_words} is outside the DROP field")

        # As the logic, so that every block keeps 16 words, which see all
        # PRBS7 phases at their even bits.
        object.__setattr__(self, "block_words", max(self.block_words, self.drop_words + 16))

    @property
    def unit(self):
        """2^k in accumulator units."""
        shift = self.fraction_bits + self.step_exponent
        if shift < 0:
            raise ValueError("step exponent below the accumulator's fractional bits")
        return 1 << shift


@dataclass
class State:
    """Accumulators, in units of 2^-fraction_bits LSB."""

    h1: int
    one: int
    zero: int
    vref: int
    registers: Registers = field(default_factory=Registers)

    @classmethod
    def preset(cls, h1, one, zero, vref, registers=None):
        registers = registers or Registers()
        scale = 1 << registers.fraction_bits
        return cls(h1 * scale, one * scale, zero * scale, vref * scale, registers)

    def code(self, name):
        return getattr(self, name) >> self.registers.fraction_bits

    def copy(self):
        return replace(self)

    def codes(self, case, trims):
        """Every slicer code for a case, as the logic drives them."""
        level_one, previous_one = CASES[case]
        vref, h1 = self.code("vref"), self.code("h1")
        centre = error_centre(vref, h1, self.code("one"), self.code("zero"),
                              level_one, previous_one)
        codes = data_codes(vref, h1, trims)
        codes.update(error_codes(centre, self.registers.error_offset, trims))
        return codes


def quantised_error(low, centre, high):
    """(sign, exp) of e = y - L from the three error slicers.

    sign is +1 when y is above L. exp is 1 when |e| exceeds off, read from
    the high slicer above L and from the low slicer below it.
    """
    if centre:
        return 1, int(high)
    return -1, int(not low)


def quantised_sum(total):
    """Q(S): S rounded to the nearest signed power of two, 0 for 0.

    With m = floor(log2 |S|), the power is 2^(m+1) when m >= 1 and bit m-1
    of |S| is set, else 2^m (section 2 of the paper), so 3 gives 4, 5 gives
    4 and 6 gives 8.
    """
    if not total:
        return 0
    magnitude = abs(total)
    power = magnitude.bit_length() - 1
    if power >= 1 and magnitude >> (power - 1) & 1:
        power += 1
    return (1 if total > 0 else -1) << power


def clamp(value, top_code, registers):
    return min(max(value, 0), ((top_code + 1) << registers.fraction_bits) - 1)


def update_word(state, case, total):
    """A word's update by total steps in units u (Q(S) from adapt_word).

    h1    += s * total * u, saturated, s = +1 after a one and -1 after a zero
    one   += total * u      in the one-level cases
    zero  -= total * u      in the zero-level cases

    The levels are measured from Vref, so their midpoint is Vref - (one -
    zero) / 2 in code. With D' = (one - zero) / u after the move, Vref then
    steps by R = D' / 2, truncated toward zero, towards the midpoint, and
    both levels step with it so that neither absolute level moves. one -
    zero ends at -u, 0 or +u. The levels are not clamped, because the logic
    stops adapting them well before either end (STATUS bit 12).
    """
    registers = state.registers
    unit = registers.unit
    level_one, previous_one = CASES[case]
    s = 1 if previous_one else -1

    state.h1 = clamp(state.h1 + s * total * unit, registers.h1_max, registers)
    if level_one:
        state.one += total * unit
    else:
        state.zero -= total * unit

    difference = state.one - state.zero
    rebalance = abs(difference) // (2 * unit) * (1 if difference > 0 else -1)
    state.vref = clamp(state.vref - rebalance * unit, registers.vref_max, registers)
    state.one -= rebalance * unit
    state.zero += rebalance * unit


def update(state, case, previous_one, sign, exponent):
    """A word whose one kept sample has this error sign and exponent."""
    if previous_one != CASES[case][1]:
        raise ValueError(f"case {case} does not follow previous bit {int(previous_one)}")
    update_word(state, case, sign << exponent)


def kept_samples(case, word_in_block, data, errors, previous_odd, registers):
    """(position, sign, exp) of every kept sample of the word, in bit order.

    data holds the word's decisions e0 o0 e1 o1 ... e7 o7, errors the
    (low, centre, high) triplet of each even bit, previous_odd the last odd
    decision of the word before.
    """
    if word_in_block < registers.drop_words:
        return []
    level_one, previous_wanted = CASES[case]
    samples = []
    for index in range(8):
        bit = bool(data[2 * index])
        previous = bool(data[2 * index - 1] if index else previous_odd)
        if bit == level_one and previous == previous_wanted:
            samples.append((index,) + quantised_error(*errors[index]))
    return samples


def kept_sample(case, word_in_block, data, errors, previous_odd, registers):
    """(position, sign, exp) of the word's last kept sample, or None."""
    samples = kept_samples(case, word_in_block, data, errors, previous_odd, registers)
    return samples[-1] if samples else None


def adapt_word(state, case, word_in_block, data, errors, previous_odd, hold=False):
    """One word's update by Q(S) of its kept steps, unless held.

    S is rounded to a power of two so that every update again adds a word
    with one set bit to h1 and the active level. Returns the count of kept
    samples, 0 to 8. A held word, or one whose steps cancel, changes no
    accumulator.
    """
    samples = kept_samples(case, word_in_block, data, errors, previous_odd, state.registers)
    step = quantised_sum(sum(sign << exponent for _, sign, exponent in samples))
    if step and not hold:
        update_word(state, case, step)
    return len(samples)


def case_of(word, registers):
    """(case, word within its block) of a word counted from the start."""
    return (word // registers.block_words) % len(CASES), word % registers.block_words
