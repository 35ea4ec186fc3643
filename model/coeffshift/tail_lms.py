# ------------------------------------------------------------------------------
# tail_lms.py : tail amplitude LMS and pole search
# ------------------------------------------------------------------------------
"""The tail's amplitude LMS and its pole search, as the logic runs them.

The tail cancels a * x(n) at the comparators, with x(n) the decisions from
d(n-2) on weighted by r^(k-2). The logic forms x from a table of 15 integer
taps, c[pole][j] = round(16 r^j), and quantises it to the nearest power of
two (The Log-Log LMS Algorithm, section 2), so that every amplitude update is
a word with one set bit: 2^(step + 2 + exp + q) in the search and
2^(step + exp + q), four times finer, in the last adaptation, signed by
sign(e) sign(x).

The pole search holds h1, the levels and Vref, and gives every pole code
ADAPT kept samples to settle the amplitude and COUNT more in which the error
exponents are summed. The error slicers sit at L -+ SEARCH_OFFSET through
the search, closer than in the adaptations, so that the sums of poles that
nearly cancel the tail still differ. The pole with the least sum wins, ties
to the lower code, and its amplitude is restored for the last adaptation.
"""

from dataclasses import dataclass, field, replace

from . import lms

# Poles of the tail network at tt (tail bench, tt)
POLES_TT = (0.1096, 0.5040, 0.5771, 0.6512, 0.7417, 0.7954, 0.8381, 0.8988)
TAP_COUNT = 15
TAP_SCALE = 16
POLE_CODES = len(POLES_TT)

TAPS = tuple(tuple(round(TAP_SCALE * r ** j) for j in range(TAP_COUNT)) for r in POLES_TT)

# Tags of the words the LMS takes, from the phase they entered in
ADAPT_TAG, SEARCH_TAG, LAST_TAG = 0, 1, 2
NONE, SEARCH, LAST = "none", "search", "last"

WORD_BITS = 16


@dataclass(frozen=True)
class TailRegisters:
    """TAIL, TAIL_SEARCH, TAIL_WORDS and TAIL_TIMEOUT, and the accumulator's width.

    ADAPT and COUNT are in kept samples, multiples of 4, and a field of 0 is
    taken as 4, as the logic takes it. `poles`, the pole codes the search
    tries in order, is the model's own: the logic tries all eight.
    """

    preset: int = 24                # amplitude code at the start of every pole
    step: int = 0                   # TAIL_STEP
    search_offset: int = 4          # error slicers at L -+ this through the search, LSB
    enabled: bool = True            # TAIL bit 15
    adapt: int = 256                # kept samples that settle each pole
    count: int = 128                # kept samples whose exponents are summed
    words: int = 4096               # words of the last adaptation
    timeout_units: int = 64         # search time-out in units of 256 words
    fraction_bits: int = 9
    code_bits: int = 7
    poles: tuple = tuple(range(POLE_CODES))

    def __post_init__(self):
        if not 0 <= self.preset < 1 << self.code_bits:
            raise ValueError(f"tail preset {self.preset} is outside its {self.code_bits}-bit field")
        if not 0 <= self.step <= 3:
            raise ValueError(f"TAIL_STEP {self.step} is outside 0 to 3")
        if not 0 <= self.search_offset <= 31:
            raise ValueError(f"SEARCH_OFFSET {self.search_offset} is outside its 5-bit field")
        if any(value % 4 or not 0 <= value <= 1020 for value in (self.adapt, self.count)):
            raise ValueError(f"ADAPT {self.adapt} and COUNT {self.count} must be multiples of 4 "
                             "within their 8-bit fields")
        if not 0 <= self.words < 1 << 16:
            raise ValueError(f"TAIL_WORDS {self.words} is outside its 16 bits")
        if not 0 <= self.timeout_units <= 255:
            raise ValueError(f"TAIL_TIMEOUT {self.timeout_units} is outside its 8 bits")
        poles = tuple(self.poles)
        if not poles or len(set(poles)) < len(poles) or \
                any(not 0 <= pole < POLE_CODES for pole in poles):
            raise ValueError(f"search poles {poles} are not pole codes 0 to {POLE_CODES - 1}")
        object.__setattr__(self, "poles", poles)
        object.__setattr__(self, "adapt", max(self.adapt, 4))
        object.__setattr__(self, "count", max(self.count, 4))

    @classmethod
    def from_words(cls, tail, search, words, timeout):
        """Fields of the four register words as the logic samples them."""
        return cls(preset=tail & 0x7F, step=tail >> 8 & 3, search_offset=tail >> 10 & 0x1F,
                   enabled=bool(tail >> 15 & 1), adapt=4 * (search & 0xFF),
                   count=4 * (search >> 8 & 0xFF), words=words & 0xFFFF,
                   timeout_units=timeout & 0xFF)

    @property
    def register_words(self):
        """(TAIL, TAIL_SEARCH, TAIL_WORDS, TAIL_TIMEOUT) that hold these fields."""
        tail = self.preset | self.step << 8 | self.search_offset << 10 | int(self.enabled) << 15
        return tail, self.adapt // 4 | (self.count // 4) << 8, self.words, self.timeout_units

    @property
    def amp_max(self):
        return (1 << (self.fraction_bits + self.code_bits)) - 1

    @property
    def timeout_words(self):
        return self.timeout_units * 256

    def step_shift(self, role):
        """Power of two of an update's step before exp + q, by role."""
        return self.step + (2 if role == SEARCH else 0)


@dataclass
class TailState:
    """Amplitude accumulator, pole and the search's bookkeeping.

    The defaults are the state after a training start, which clears all of
    it. `failed` marks a search that timed out (FAILED).
    """

    amp: int = 0
    pole: int = 0
    searching: bool = False
    done: bool = False
    kept_count: int = 0
    large: int = 0
    best_large: int = 0
    best_pole: int = 0
    best_amp: int = 0
    active: bool = False
    failed: bool = False
    registers: TailRegisters = field(default_factory=TailRegisters)

    def copy(self):
        return replace(self)

    def restart(self):
        """A training start: the whole search state and the amplitude cleared."""
        for name, value in vars(TailState(registers=self.registers)).items():
            setattr(self, name, value)

    @property
    def code(self):
        """TAIL_STATE's amplitude code, amp >> fraction_bits."""
        return self.amp >> self.registers.fraction_bits

    @property
    def tail_code(self):
        """The code the comparators' tail sees: 0 before the search and in FAILED."""
        return self.code if self.active and not self.failed else 0

    def applied_code(self, cal_en):
        """tail_code, held at 0 while cal_en is high."""
        return 0 if cal_en else self.tail_code


# ------------------------------------------------------------------------------
# Regressor and its quantisation
# ------------------------------------------------------------------------------

def bits_of(word, name):
    """16 decisions as a list of 0 and 1, bit i of the word first."""
    if isinstance(word, int) and not isinstance(word, bool):
        if not 0 <= word < 1 << WORD_BITS:
            raise ValueError(f"{name} {word} is not a 16-bit word")
        return [word >> i & 1 for i in range(WORD_BITS)]
    if isinstance(word, str):
        if len(word) != WORD_BITS or set(word) - {"0", "1"}:
            raise ValueError(f"{name} {word!r} is not 16 characters of 0 and 1")
        return [int(bit) for bit in word]
    bits = list(word)
    if len(bits) != WORD_BITS or any(bit not in (0, 1, True, False) for bit in bits):
        raise ValueError(f"{name} must be 16 bits of 0 and 1")
    return [int(bit) for bit in bits]


def x_value(pole, position, data, previous_data):
    """x = sum_j c[pole][j] d(n-2-j) for the even sample at `position`.

    With V = {data, previous_data} (V[i] the previous word's bit i, V[16+i]
    this word's), d(n-2-j) is V[14 + 2 position - j] as -1 or +1.
    """
    if not 0 <= pole < POLE_CODES:
        raise ValueError(f"pole code {pole} outside 0 to {POLE_CODES - 1}")
    if not 0 <= position < WORD_BITS // 2:
        raise ValueError(f"sample position {position} outside 0 to 7")
    v = bits_of(previous_data, "previous data") + bits_of(data, "data")
    return sum(tap * (2 * v[14 + 2 * position - j] - 1) for j, tap in enumerate(TAPS[pole]))


def quantise(x):
    """Exponent q of the power of two nearest |x|, or None for x = 0.

    m = floor(log2 |x|), and q = m + 1 when bit m - 1 of |x| is set.
    """
    if isinstance(x, bool) or not isinstance(x, int):
        raise ValueError(f"x {x!r} is not an integer")
    magnitude = abs(x)
    if magnitude == 0:
        return None
    m = magnitude.bit_length() - 1
    if m >= 1 and magnitude >> (m - 1) & 1:
        return m + 1
    return m


def update(tail, role, x, sign, exponent):
    """One kept sample's amplitude step in the search or last role, saturated."""
    if role not in (SEARCH, LAST):
        raise ValueError(f"the tail does not adapt in role {role!r}")
    q = quantise(x)
    if q is None:
        return
    registers = tail.registers
    delta = 1 << (registers.step_shift(role) + exponent + q)
    tail.amp += delta if (sign > 0) == (x > 0) else -delta
    tail.amp = min(max(tail.amp, 0), registers.amp_max)


# ------------------------------------------------------------------------------
# One adapted word
# ------------------------------------------------------------------------------

def role_of(tag, tail):
    if tag == SEARCH_TAG:
        return LAST if tail.done else SEARCH
    if tag == LAST_TAG:
        return LAST
    if tag == ADAPT_TAG:
        return NONE
    raise ValueError(f"word tag {tag} is none of 0, 1 and 2")


def adapt_word_tail(state, tail, tag, case, word_in_block, data, errors, previous_odd,
                    previous_data):
    """The LMS and the tail on one adapted word. Returns the LMS's count of kept samples.

    The tail's update reads the word's last kept sample, and the LMS is held
    in the search role.
    """
    registers = tail.registers
    role = role_of(tag, tail)
    sample = lms.kept_sample(case, word_in_block, data, errors, previous_odd, state.registers)
    kept = lms.adapt_word(state, case, word_in_block, data, errors, previous_odd,
                          hold=role == SEARCH)

    # Front end
    reset_before = save_after = reset_after = restore_after = False
    poles = registers.poles
    if role == SEARCH and not tail.searching:
        tail.searching = True
        tail.active = True
        tail.pole = poles[0]
        tail.kept_count = 0
        tail.large = 0
        reset_before = True
    pole = tail.pole
    if role == SEARCH and sample is not None:
        _, _, exponent = sample
        if tail.kept_count >= registers.adapt:
            tail.large += exponent
        tail.kept_count += 1
        if tail.kept_count == registers.adapt + registers.count:
            if tail.pole == poles[0] or tail.large < tail.best_large:
                tail.best_large = tail.large
                tail.best_pole = tail.pole
                save_after = True
            if tail.pole == poles[-1]:
                tail.done = True
                tail.searching = False
                tail.pole = tail.best_pole
                restore_after = True
            else:
                tail.pole = poles[poles.index(tail.pole) + 1]
                tail.kept_count = 0
                tail.large = 0
                reset_after = True

    # Back end
    preset = registers.preset << registers.fraction_bits
    if reset_before:
        tail.amp = preset
    if sample is not None and role in (SEARCH, LAST):
        position, sign, exponent = sample
        update(tail, role, x_value(pole, position, data, previous_data), sign, exponent)
    if save_after:
        tail.best_amp = tail.amp
    if reset_after:
        tail.amp = preset
    if restore_after:
        tail.amp = tail.best_amp
    return kept
