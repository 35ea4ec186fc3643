# ------------------------------------------------------------------------------
# training.py : calibration, strobe scans and adaptation on the model
# ------------------------------------------------------------------------------
"""The logic's training sequence run on predicted decisions.

Calibration, a strobe scan with h1 at its preset, adaptation, a second scan
and adaptation again. With a tail table the second adaptation runs on into
the pole search, in which h1, the levels and Vref are held and the error
slicers sit at L -+ SEARCH_OFFSET, and the last adaptation of every tap,
with no restart between them. Word counts of the learning curve run on
across every adaptation.
"""

from collections import deque
from dataclasses import dataclass, field, replace

import numpy as np

from .lane import PATTERN, LaneModel
from .lms import Registers, State, adapt_word, case_of
from .prbs import PERIOD, self_check_errors
from .tail_lms import ADAPT_TAG, LAST_TAG, SEARCH_TAG, TailRegisters, TailState, adapt_word_tail
from .thresholds import calibrate

WORD_BITS = 16


class TrainingError(Exception):
    """Training that the logic would flag as failed."""


@dataclass(frozen=True)
class Settings:
    """Training's word counts and registers.

    tail None takes the tail registers at reset when a tail table is given
    and leaves the tail off without one.
    """

    h1_presets: tuple = (12, 24)
    vref_preset: int = 83
    level_preset: int = 40
    trim_limit: int = 15
    scan_words: int = 16
    first_words: int = 8192
    second_words: int = 16384
    latency_words: int = 11
    case_latency_words: int = 7
    settle_lsb: float = 2.0
    registers: Registers = field(default_factory=Registers)
    tail: TailRegisters = None


@dataclass
class Scan:
    errors: np.ndarray
    window: tuple
    centre: int


@dataclass
class Trace:
    """Accumulators after each word, in accumulator units, and the samples it kept.

    With the tail, amp and pole hold the tail's accumulator and pole code
    after each word, and search and last the first word of the pole search
    and of the last adaptation.
    """

    h1: list = field(default_factory=list)
    one: list = field(default_factory=list)
    zero: list = field(default_factory=list)
    vref: list = field(default_factory=list)
    kept: list = field(default_factory=list)
    amp: list = field(default_factory=list)
    pole: list = field(default_factory=list)
    search: int = None
    last: int = None

    def record(self, state, kept, tail=None):
        self.h1.append(state.h1)
        self.one.append(state.one)
        self.zero.append(state.zero)
        self.vref.append(state.vref)
        self.kept.append(kept)
        if tail is not None:
            self.amp.append(tail.amp)
            self.pole.append(tail.pole)


# ------------------------------------------------------------------------------
# Strobe scan
# ------------------------------------------------------------------------------

def instant(strobe, code, aperture=None):
    """Sampling instant after an even bit's start at the driver."""
    return float(strobe.clk_even_rise[code]) + (strobe.aperture if aperture is None else aperture)


def error_free_window(errors):
    """Longest run of codes with no error, the first of equal runs."""
    best = None
    start = None
    for code, count in enumerate(list(errors) + [1]):
        if count == 0 and start is None:
            start = code
        elif count != 0 and start is not None:
            if best is None or code - 1 - start > best[1] - best[0]:
                best = (start, code - 1)
            start = None
    return best


def scan(lane, strobe, codes, settings):
    """Checker errors at every dly_code with the data codes held, and the centre."""
    errors = np.zeros(len(strobe.clk_even_rise), dtype=int)
    warm = PERIOD
    count = warm + settings.scan_words * WORD_BITS
    for code in range(len(errors)):
        _, tau = lane.pulse.cursor(instant(strobe, code))
        y = lane.pattern_samples(tau)
        stream = y[np.arange(count) % PERIOD]
        decisions = lane.data_decisions(stream, codes, previous=PATTERN[-1])
        errors[code] = self_check_errors(decisions[warm - 7:])
    window = error_free_window(errors)
    if window is None:
        return Scan(errors, None, None)
    return Scan(errors, window, (window[0] + window[1]) // 2)


# ------------------------------------------------------------------------------
# Adaptation
# ------------------------------------------------------------------------------

def slicer_codes(state, case, trims, error_offset):
    """Every slicer code of a case, the error slicers at L -+ error_offset."""
    registers = replace(state.registers, error_offset=error_offset)
    return replace(state, registers=registers).codes(case, trims)


def adapt(lane, tau, state, trims, words, settings, trace, position=0, log=None, tail=None,
          search=False):
    """Runs `words` words of PRBS7 through the lane and the update.

    As in the logic, a word's update reaches the codes of the word
    `latency_words` + 1 after it, and a new case reaches the codes of word
    `case_latency_words` of its block. A new phase reaches the codes with
    the latency of a new case, so the error slicers move to L -+
    SEARCH_OFFSET on word `case_latency_words` of the search and back on the
    same word of the last adaptation. The threshold nodes start settled on
    the first codes, as after a scan. Returns the PRBS7 position after the
    last word. `log`, a list, gets every word's decisions and the
    accumulators after it.

    With `tail` (a TailState) every word goes through the tail's front and
    back end, and the tail code and pole code in force reach the lane with
    the threshold codes. With `search` the words run on into the pole
    search, until it is done or times out, and then the last adaptation.
    """
    registers = state.registers
    y = lane.pattern_samples(tau)

    def in_force():
        return state.copy(), (tail.tail_code, tail.pole) if tail is not None else None

    history = deque([in_force()] * (settings.latency_words + 1))
    lane.nodes = {}
    lane.restart_tail()
    previous = 0
    previous_data = [0] * WORD_BITS
    phases = [(ADAPT_TAG, words)]
    if search:
        phases += [(SEARCH_TAG, None), (LAST_TAG, tail.registers.words)]

    tags = []
    word = 0
    for tag, count in phases:
        if tag == SEARCH_TAG:
            trace.search = len(trace.h1)
        elif tag == LAST_TAG:
            trace.last = len(trace.h1)
        limit = count if count is not None else tail.registers.timeout_words
        for _ in range(limit):
            code_word = word - settings.case_latency_words
            code_case = case_of(max(code_word, 0), registers)[0]
            offset = registers.error_offset
            if code_word >= 0 and tags[code_word] == SEARCH_TAG:
                offset = tail.registers.search_offset
            code_state, tail_codes = history.popleft()
            codes = slicer_codes(code_state, code_case, trims, offset)
            index = (position + np.arange(WORD_BITS)) % PERIOD
            position = (position + WORD_BITS) % PERIOD
            data, errors = lane.word_decisions(y[index], codes, previous, tail_codes)
            case, word_in_block = case_of(word, registers)
            if tail is None:
                kept = adapt_word(state, case, word_in_block, data, errors, previous)
            else:
                kept = adapt_word_tail(state, tail, tag, case, word_in_block, data, errors,
                                       previous, previous_data)
            if log is not None:
                entry = {"case": case, "word_in_block": word_in_block,
                         "previous_odd": previous, "data": "".join(map(str, data)),
                         "errors": ["".join(map(str, triplet)) for triplet in errors],
                         "after": [state.h1, state.one, state.zero, state.vref]}
                if tail is not None:
                    entry.update({"tag": tag, "amp": tail.amp, "pole": tail.pole,
                                  "error_offset": offset})
                log.append(entry)
            tags.append(tag)
            previous = int(data[-1])
            previous_data = data
            trace.record(state, kept, tail)
            history.append(in_force())
            word += 1
            if tag == SEARCH_TAG and tail.done:
                break
        else:
            if tag == SEARCH_TAG:
                tail.failed = True
                raise TrainingError(f"the pole search timed out after {limit} words")
    return position


# ------------------------------------------------------------------------------
# Whole sequence
# ------------------------------------------------------------------------------

@dataclass
class Result:
    state: State
    trims: dict
    failed: list
    dly_code: int
    instant: float
    shift: int
    tau: float
    scans: list
    trace: Trace
    first_words: int
    h1_preset: int
    codes: dict
    tail_code: int = None
    pole_code: int = None
    tail_table: dict = None
    tail_registers: TailRegisters = None


def train(pulse, strobe, dac, offsets_v=None, settings=None, noise_v=0.0, seed=1, tail=None):
    """Calibration, scan, adaptation, scan, adaptation, as the logic runs them.

    With `tail`, the tail bench's table, the second adaptation runs on into
    the pole search and the last adaptation, unless settings.tail turns the
    tail off. A training start clears the tail, so its code is 0 through
    calibration, both scans and the first two adaptations. Tail registers
    that turn the tail on with no table are refused.
    """
    settings = settings or Settings()
    tail_registers = settings.tail
    if tail is None and tail_registers is not None and tail_registers.enabled:
        raise ValueError("the tail's training is on (TAIL bit 15) but no tail table was given")
    if tail is not None and tail_registers is None:
        tail_registers = TailRegisters()
    lane = LaneModel(pulse, dac, offsets_v, noise_v, seed, tail)
    tail_on = tail is not None and tail_registers.enabled
    tail_state = TailState(registers=tail_registers) if tail_on else None
    trims, failed = calibrate(dac, settings.vref_preset, lane.offsets, settings.trim_limit)

    scans = []
    for preset in settings.h1_presets:
        state = State.preset(preset, settings.level_preset, settings.level_preset,
                             settings.vref_preset, settings.registers)
        first = scan(lane, strobe, state.codes(0, trims), settings)
        scans.append(first)
        if first.window is not None:
            break
    else:
        raise TrainingError(f"no error-free window at any h1 preset {settings.h1_presets}")

    trace = Trace()
    _, tau = pulse.cursor(instant(strobe, first.centre))
    position = adapt(lane, tau, state, trims, settings.first_words, settings, trace,
                     tail=tail_state)

    second = scan(lane, strobe, state.codes(0, trims), settings)
    scans.append(second)
    if second.window is None:
        raise TrainingError("no error-free window after the first adaptation")
    code = second.centre
    shift, tau = pulse.cursor(instant(strobe, code))
    adapt(lane, tau, state, trims, settings.second_words, settings, trace, position,
          tail=tail_state, search=tail_on)

    result = Result(state, trims, failed, code, instant(strobe, code), shift, tau, scans, trace,
                    settings.first_words, preset, state.codes(0, trims))
    if tail_on:
        result.tail_code, result.pole_code = tail_state.tail_code, tail_state.pole
        result.tail_table = tail
        result.tail_registers = tail_registers
    return result


# ------------------------------------------------------------------------------
# Figures of a training run
# ------------------------------------------------------------------------------

def h1_volts(dac, vref_code, h1_code):
    """Threshold offset that an h1 code gives around Vref, from the DAC table."""
    return dac.volts(vref_code - h1_code) - dac.volts(vref_code)


def h1_error_lsb(result, pulse, dac):
    """h1 error against the first post-cursor at the trained phase, per word, in LSB."""
    fraction = result.state.registers.fraction_bits
    target = pulse.tap(result.tau, 1)
    h1 = np.array(result.trace.h1) >> fraction
    vref = np.array(result.trace.vref) >> fraction
    applied = np.array([h1_volts(dac, v, h) for v, h in zip(vref, h1)])
    return (applied - target) / dac.lsb


def settle_words(error_lsb, limit):
    """Words until |error| stays within limit, or the run's length plus one."""
    outside = np.nonzero(np.abs(error_lsb) > limit)[0]
    if outside.size == 0:
        return 0
    if outside[-1] == len(error_lsb) - 1:
        return len(error_lsb) + 1
    return int(outside[-1]) + 1


def final_error(error_lsb, registers):
    """Largest |error| over the last full cycle of the four cases."""
    cycle = registers.block_words * 4
    return float(np.max(np.abs(error_lsb[-cycle:])))
