# ------------------------------------------------------------------------------
# test_ctrl.py : self-checking cases of coeffshift_ctrl around the model
# ------------------------------------------------------------------------------

import dataclasses
import json
import os
import pathlib

import cocotb
import numpy as np

from coeffshift import logic
from coeffshift.lms import Registers, State, kept_sample
from coeffshift.lane import PATTERN
from coeffshift.prbs import prbs7
from coeffshift.tail_lms import LAST_TAG, SEARCH_TAG, TailRegisters, TailState, adapt_word_tail
from coeffshift.thresholds import calibrate
from coeffshift.training import (Settings, TrainingError, final_error, h1_error_lsb,
                                 settle_words, train as model_train)

from lanebench import (ADAPT_FIRST, ADAPT_LAST, ADAPT_SECOND, ALIGN_PATTERN, ALIGN_SCANNED,
                       ALIGN_TRAINED, CALIBRATE, FAILED, FRACTION, LMS_RUN, RUN, SCAN_ADAPTED,
                       SCAN_PRESET, SEARCH, TAIL, Lane, block_phases, case_code_words,
                       case_inputs, error_offsets, match_physical, replay)
from logic_training import TRAINING_CYCLES, aligned_run, align_words, result_record, train

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SETTINGS = Settings()
REGISTERS = Registers()
TAIL_REGISTERS = TailRegisters()

# Register defaults that the time-out checks rely on
WORD_TIMEOUT_CYCLES = 256
ALIGN_TIMEOUT_WORDS = 1024
SETTLE_WORDS = 64
CAL_SETTLE_WORDS = 256
SCAN_WORDS = 16
CAL_WORDS = 4

# ------------------------------------------------------------------------------
# Case table
# ------------------------------------------------------------------------------

TRAINED = ("corner_tt", "corner_ss_hot", "corner_ff_cold", "synthetic", "term32", "term48",
           "mid40")

OFFSET_SETS = {
    "offsets_split":   {"ep": 6e-3, "en": -6e-3, "op": 3e-3, "on": -3e-3},
    "offsets_high":    {"ep": 15e-3, "en": 15e-3, "op": 15e-3, "on": 15e-3},
    "offsets_crossed": {"ep": 15e-3, "en": -15e-3, "op": -15e-3, "on": 15e-3},
}
OFFSET_CASE = "corner_tt"
OFFSET_CORNERS = ("corner_ss_hot", "corner_ff_cold")

# op and on alone, in LSB of the case's DAC, where the settle of their code
# from its parked value counts most
PARKED_CASE = "corner_ss_hot"
PARKED_OFFSETS_LSB = {f"cal_{name}_plus{lsb}_ss_hot": (name, lsb)
                      for name in ("op", "on") for lsb in (1, 2, 3)}

# op more than a code below its crossing. Its code steps from 0 to the Vref
# preset as its trim starts, and after the ordinary settle the threshold still
# lags about 1.3 to 1.6 LSB above its code, enough to turn the first count.
PARKED_OFFSETS_LSB["cal_op_minus1p2_ss_hot"] = ("op", -1.2)

HIGH_VREF_OFFSETS_LSB = {"cal_op_minus2p3_vref200_ss_hot": ("op", -2.3, 200)}

# Beyond the trim range of +-15 codes at either end
CAL_FAIL_OFFSETS = {"ep": 60e-3, "eh": -60e-3}

# Noise that closes the eye at every delay code
CLOSED_EYE_NOISE_V = 0.3


# ------------------------------------------------------------------------------
# Check log
# ------------------------------------------------------------------------------

def log(entry):
    with open(os.environ["COEFFSHIFT_CHECKS"], "a", encoding="utf-8") as handle:
        handle.write(json.dumps(entry) + "\n")


def check(case, name, passed, detail="", miss=None):
    """One check; miss, the reason of a listed miss, expects it to fail."""
    entry = {"case": case, "check": name, "passed": bool(passed), "detail": str(detail)}
    if miss is not None:
        entry["miss"] = miss
    log(entry)
    cocotb.log.info("%s %s: %s %s", case, name, "pass" if passed else "FAIL", detail)


def figure(name, value):
    log({"figure": name, "value": value})


def trim_residual_lsb(dac, vref, trims, offsets):
    """|residual| of each trimmed slicer against VCAL, in LSB."""
    vcal = dac.volts(vref)
    return {name: abs(dac.volts(vref + trim) + offsets.get(name, 0.0) - vcal) / dac.lsb
            for name, trim in trims.items()}


# ------------------------------------------------------------------------------
# Checks shared by the cases
# ------------------------------------------------------------------------------

def stream_checks(case, training, tail_registers=TAIL_REGISTERS):
    """Words through packer and FIFO, LMS and tail against the model, latency, phases and
    the error slicers' offset."""
    records = training.bench.records
    index, reason = match_physical(records)
    check(case, "every word out of the FIFO is the next pair of rx words", index is not None,
          reason or f"{len(index)} words")
    compared, mismatches, first = replay(records, REGISTERS, tail_registers)
    check(case, "accumulators and tail equal lms.py and tail_lms.py on every adapted word",
          compared > 0 and mismatches == 0,
          f"{compared} words compared, {mismatches} mismatches" + (f", first: {first}"
                                                                  if first else ""))
    figure(f"{case}.words_compared", compared)
    if index is None:
        return

    # Kept samples carry codes of their own case (DR-1)
    switches = sorted([cycle for cycle, phase in records.phase_log
                       if phase in (ADAPT_FIRST, ADAPT_SECOND)] + records.case_switch)
    figure(f"{case}.search_words", sum(1 for entry in records.lms_words if entry[0] == SEARCH))
    stale = 0
    latency = 0
    pointer = 0
    rx = records.rx_words
    first_new = {}
    first_word = {}
    for _, _, word_in_block, _, _, _, _, cycle, physical in records.lms_words:
        if physical >= len(index) or index[physical] is None:
            continue
        while pointer + 1 < len(switches) and switches[pointer + 1] <= cycle:
            pointer += 1
        switch = switches[pointer] if switches and switches[0] <= cycle else None
        if switch is None:
            continue
        tag = min(rx[index[physical]][3], rx[index[physical] + 1][3])
        if tag >= switch and switch not in first_new:
            first_new[switch] = cycle - switch
            first_word[switch] = word_in_block
        if word_in_block >= REGISTERS.drop_words and tag < switch:
            stale += 1
    if first_new:
        latency = max(first_new.values())
    check(case, "no kept sample decided under the codes of the case before", stale == 0,
          f"{stale} stale kept words, code-to-word latency {latency} words")
    figure(f"{case}.code_latency_words", latency)
    figure(f"{case}.first_fresh_word_in_block", max(first_word.values(), default=-1))
    case_words = case_code_words(records, index)
    figure(f"{case}.case_code_word", max(case_words, default=-1))
    figure(f"{case}.case_code_word_least", min(case_words, default=-1))

    # Every PRBS7 phase in every case block (DR-9)
    blocks = block_phases(records, index)
    short = [key for key, phases in blocks.items() if len(phases) != 127]
    check(case, "every case block sees all 127 PRBS7 phases", blocks and not short,
          f"{len(blocks)} blocks, {len(short)} short")

    offset_checks(case, records, index, tail_registers or TAIL_REGISTERS)


# ------------------------------------------------------------------------------
# Error slicers through the search
# ------------------------------------------------------------------------------

def offset_checks(case, records, index, tail_registers, error_offset=REGISTERS.error_offset):
    """Error slicers at L -+ SEARCH_OFFSET exactly on the words that
    training.py gives them, the case latency after a word of the search."""
    latency = SETTINGS.case_latency_words
    words = error_offsets(records, index)
    tags = {}
    for run, count, tag, _ in words:
        tags[(run, count)] = tag
    wrong = []
    unread = 0
    searched = 0
    for run, count, _, offset in words:
        search = tags.get((run, count - latency)) == SEARCH_TAG
        expected = tail_registers.search_offset if search else error_offset
        searched += search
        if offset is None:
            unread += 1
        elif offset != expected:
            wrong.append((run, count, offset, expected))
    tagged = sum(1 for entry in words if entry[2] == SEARCH_TAG)
    check(case, "error slicers at L -+ SEARCH_OFFSET on the words 7 after a search word, "
          "at L -+ OFFSET on every other adapted word",
          words and not wrong and (tagged == 0 or searched > 0),
          f"{len(words)} words, {searched} at the search offset, {len(wrong)} wrong, "
          f"{unread} unread" + (f", first (run, word, offset, expected) {wrong[0]}"
                                if wrong else ""))
    figure(f"{case}.search_offset_words", searched)


# ------------------------------------------------------------------------------
# The tail's search
# ------------------------------------------------------------------------------

def search_samples(records, tail_registers):
    """(word number, pole used, counted) of every kept sample of the search's
    role, from tail_lms.py run on the logic's words."""
    samples = []
    state = tail = None
    current = None
    starts = 0
    previous_data = 0
    for number, entry in enumerate(records.lms_words):
        phase, case, word_in_block, previous, data, errors, tag = entry[:7]
        if LMS_RUN[phase] != current:
            current = LMS_RUN[phase]
            state = State(*records.lms_before_list[number], REGISTERS)
            amp, pole = records.tail_before_list[starts]
            tail = TailState(amp=amp, pole=pole, registers=tail_registers)
            starts += 1
        bits = [(data >> i) & 1 for i in range(16)]
        triplets = [((errors >> 3 * i) & 1, (errors >> (3 * i + 1)) & 1,
                     (errors >> (3 * i + 2)) & 1) for i in range(8)]
        searching = tag == SEARCH_TAG and not tail.done
        first = searching and not tail.searching
        if searching and kept_sample(case, word_in_block, bits, triplets, previous,
                                     REGISTERS) is not None:
            count = 0 if first else tail.kept_count
            samples.append((number, 0 if first else tail.pole, count >= tail_registers.adapt))
        adapt_word_tail(state, tail, tag, case, word_in_block, bits, triplets, previous,
                        previous_data)
        previous_data = data
    return samples


def search_checks(case, training, tail_registers=TAIL_REGISTERS, settled=True):
    """Pole changes, the codes under which counted samples were decided, and the flags.

    settled=False leaves out the codes of the counted samples, for an ADAPT
    shorter than the pole code's latency.
    """
    records = training.bench.records
    index, reason = match_physical(records)
    if index is None:
        check(case, "search samples traced to their decisions", False, reason)
        return
    rx = records.rx_words
    samples = search_samples(records, tail_registers)
    stale = []
    for number, pole, counted in samples:
        physical = records.lms_words[number][8]
        if not counted or physical >= len(index) or index[physical] is None:
            continue
        codes = {rx[index[physical] + half][5] for half in (0, 1)}
        if codes != {pole}:
            stale.append((number, pole, sorted(codes)))
    counted = sum(1 for sample in samples if sample[2])
    if settled:
        check(case, "no counted sample of the search decided under another pole code",
              counted > 0 and not stale,
              f"{counted} counted samples, {len(stale)} under another code"
              + (f", first {stale[0]}" if stale else ""))

    # Every step to the next pole code restarts the amplitude from its preset
    preset = tail_registers.preset << tail_registers.fraction_bits
    poles = records.pole_after_list
    amps = records.amp_after_list
    steps = [number for number in range(1, min(len(poles), len(amps)))
             if records.lms_words[number][6] == SEARCH_TAG and poles[number] == poles[number - 1] + 1]
    restarted = [number for number in steps if amps[number] == preset]
    check(case, "every pole step of the search restarts the amplitude from its preset",
          len(steps) == 7 and restarted == steps,
          f"{len(steps)} pole steps, {len(restarted)} at the preset amplitude")
    status = training.status
    check(case, "no search time-out", not status["search_timed_out"], status)
    figure(f"{case}.search_counted_samples", counted)


# ------------------------------------------------------------------------------
# Whole trainings
# ------------------------------------------------------------------------------

async def trained_case(dut, case):
    lane = Lane.from_case(CASES / case)
    pulse, strobe, dac = lane.pulse, lane.strobe, lane.dac
    if lane.tail is not None:
        cocotb.log.info("%s: tail weight g_t = %g (stand-in)", case, Lane.TAIL_WEIGHT)
    training = await train(dut, lane)
    status = training.status
    check(case, "training ends in run with train_done", training.ended and status["train_done"],
          status)
    check(case, "no calibration failure", not status["cal_fail"], status)
    check(case, "levels and Vref stay inside the range of exact updates",
          not status["out_of_range"], status)
    stream_checks(case, training)
    if lane.tail is not None:
        search_checks(case, training)
    figure(f"{case}.words_simulated", len(training.bench.records.physical))

    try:
        record = result_record(training)
        result = logic.result(record, pulse, strobe, SETTINGS)
    except (RuntimeError, TrainingError) as error:
        check(case, "training result readable", False, error)
        return

    # Trims with no offset, and codes as thresholds.py forms them
    residual = trim_residual_lsb(dac, SETTINGS.vref_preset, result.trims, {})
    check(case, "every trim within 1 LSB with no offset", max(residual.values()) <= 1.0,
          result.trims)
    expected = result.state.codes(0, result.trims)
    codes = {name: record["codes"][name] for name in expected}
    check(case, "run codes equal thresholds.py sums of the final accumulators",
          codes == expected and record["codes"]["vcal"] == result.state.code("vref"),
          f"logic {record['codes']}, model {expected}")

    # h1 against the first post-cursor at the trained instant (DR-1)
    error = h1_error_lsb(result, pulse, dac)
    last = final_error(error, REGISTERS)
    settle = settle_words(error, SETTINGS.settle_lsb)
    check(case, "h1 within 2 LSB of the first post-cursor over the last four cases",
          last <= SETTINGS.settle_lsb, f"{last:.2f} LSB, settled after {settle} words")
    check(case, "h1 settles within 20000 words", settle <= 20000, f"{settle} words")
    figure(f"{case}.h1_error_lsb", round(last, 3))
    figure(f"{case}.h1_settle_words", settle)

    # Vref at the eye midpoint (DR-6)
    lane_model = lane.model
    thr_one = lane_model.threshold("ep", codes["ep"])
    thr_zero = lane_model.threshold("en", codes["en"])
    vref_error = 0.5 * (thr_one + thr_zero) - pulse.mid
    check(case, "Vref within 2 LSB of the eye midpoint", abs(vref_error) <= 2 * dac.lsb,
          f"{vref_error * 1e3:.2f} mV")
    figure(f"{case}.vref_error_mv", round(vref_error * 1e3, 2))

    # Word boundary after the first scan and after training (DR-13)
    records = training.bench.records
    for phase, name in ((ALIGN_SCANNED, "the first scan"), (ALIGN_TRAINED, "training")):
        words = align_words(records, phase)
        check(case, f"words carry the alignment pattern after {name}",
              len(words) == 4 and all(word == ALIGN_PATTERN for word in words),
              [hex(word) for word in words])
    good, total = aligned_run(training.run_words)
    check(case, "read data words start on the sent word boundary in run",
          total > 0 and good == total, f"{good} of {total} words")
    check(case, "PRBS7 error-free in run", training.prbs_errors_run == 0,
          f"{training.prbs_errors_run} errors")

    if lane.tail is not None:
        figure(f"{case}.tail_code", record["tail_code"])
        figure(f"{case}.pole_code", record["pole_code"])
        figure(f"{case}.tail_amp", record["tail_amp"])

    # Windows of both scans, first and last code
    first, length = record["first_window"]
    figure(f"{case}.first_window", [first, first + length - 1])
    figure(f"{case}.window", record["window"])

    # Reference training on the model alone
    try:
        reference = model_train(pulse, strobe, dac, settings=SETTINGS)
        figure(f"{case}.dly_code", result.dly_code)
        figure(f"{case}.model_dly_code", reference.dly_code)
        figure(f"{case}.h1_code", result.state.code("h1"))
        figure(f"{case}.model_h1_code", reference.state.code("h1"))
    except TrainingError as error:
        figure(f"{case}.model_training_failed", 1)
        cocotb.log.info("%s: model training failed: %s", case, error)


def make_trained(case):
    async def run_case(dut):
        await trained_case(dut, case)
    run_case.__name__ = run_case.__qualname__ = f"trained_{case}"
    return cocotb.test()(run_case)


for _case in TRAINED:
    globals()[f"trained_{_case}"] = make_trained(_case)


# ------------------------------------------------------------------------------
# Random decisions through the LMS at the ends of h1, other steps and drops
# ------------------------------------------------------------------------------

STEP = 0x02
H1_PRESETS = 0x04
PIPELINE_CYCLES = 8             # the last word's update lands six cycles late
FIRST_WORDS = 0x0a
DROP = 0x0f
BLOCK = 0x28
RANDOM_CASES = {
    # name: (step register 5 + k, first h1 preset, words, words dropped, block)
    "lms_random_h1_floor":   (2, 0, 4096, 8, 256),
    "lms_random_h1_ceiling": (0, 63, 4096, 20, 64),
}


def make_random(case, step, preset, words, drop, block):
    async def run_case(dut):
        pulse, strobe, dac = case_inputs(CASES / "synthetic")
        lane = Lane(pulse, strobe, dac, seed=11)
        writes = ((STEP, step), (H1_PRESETS, (24 << 8) | preset), (FIRST_WORDS, words),
                  (DROP, drop), (BLOCK, block))
        training = await train(dut, lane, writes=writes, random_decisions=True,
                               until=lambda bench: bench.phase == SCAN_ADAPTED)
        await training.bench.run(PIPELINE_CYCLES)
        records = training.bench.records
        compared, mismatches, first = replay(records, Registers(step_exponent=step - 5,
                                                                drop_words=drop,
                                                                block_words=block),
                                             TAIL_REGISTERS)
        check(case, "accumulators equal lms.py on every adapted word",
              compared == words and mismatches == 0,
              f"{compared} words compared, {mismatches} mismatches" + (f", first: {first}"
                                                                      if first else ""))
        ends = sum(1 for entry in records.lms_after_list if entry[0] in (0, 2047))
        trace = records.lms_after_list
        low = min((entry[0] for entry in trace), default=None)
        high = max((entry[0] for entry in trace), default=None)
        check(case, "h1 reaches the end of its range", ends > 0,
              f"{ends} words at an end, h1 from {low} to {high}")
        check(case, "levels and Vref stay inside the range of exact updates",
              not training.status["out_of_range"], training.status)
    run_case.__name__ = run_case.__qualname__ = case
    return cocotb.test()(run_case)


for _case, (_step, _preset, _words, _drop, _block) in RANDOM_CASES.items():
    globals()[_case] = make_random(_case, _step, _preset, _words, _drop, _block)


# ------------------------------------------------------------------------------
# A level driven to its end, and a block shorter than the drop allows
# ------------------------------------------------------------------------------

CONTROL = 0x00
VREF_PRESET = 0x05
STATUS_OUT_OF_RANGE = 1 << 12
LEVEL_TOP = 4095
VREF_TOP = 8191
LEVEL_MARGIN_STEPS = 24
VREF_MARGIN_STEPS = 9            # a word moves Vref by up to 8 steps


def exact(state, case, unit):
    """True while the logic's closed-form update of a word equals lms.py."""
    _, one, zero, vref = state
    level = one if case < 2 else zero
    return (LEVEL_MARGIN_STEPS * unit <= level <= LEVEL_TOP - LEVEL_MARGIN_STEPS * unit
            and VREF_MARGIN_STEPS * unit <= vref <= VREF_TOP - VREF_MARGIN_STEPS * unit)


@cocotb.test()
async def lms_level_out_of_range(dut):
    case = "lms_level_out_of_range"
    step = 2
    registers = Registers(step_exponent=step - 5)
    pulse, strobe, dac = case_inputs(CASES / "synthetic")
    lane = Lane(pulse, strobe, dac, seed=13)
    lane.wide_eye = True
    training = await train(dut, lane, writes=((STEP, step), (FIRST_WORDS, 4096)),
                           random_decisions=True,
                           until=lambda bench: bench.phase == SCAN_ADAPTED)
    bench = training.bench
    await bench.run(PIPELINE_CYCLES)
    records = bench.records

    # Words before the one that met a level or Vref at its margin
    states = [records.lms_before_list[0]] + records.lms_after_list[:-1]
    flagged = next((number for number, (entry, state) in enumerate(zip(records.lms_words, states))
                    if not exact(state, entry[1], registers.unit)), None)
    if flagged is None:
        check(case, "a level or Vref reaches the margin of exact updates", False,
              f"{len(records.lms_words)} adapted words")
        return
    _, one, zero, vref = states[flagged]
    check(case, "a level or Vref reaches the margin of exact updates",
          max(one, zero) > LEVEL_TOP - LEVEL_MARGIN_STEPS * registers.unit
          or vref < VREF_MARGIN_STEPS * registers.unit,
          f"word {flagged}: one {one}, zero {zero}, vref {vref}")
    before = dataclasses.replace(records, lms_words=records.lms_words[:flagged],
                                 lms_before_list=records.lms_before_list[:flagged],
                                 lms_after_list=records.lms_after_list[:flagged])
    compared, mismatches, first = replay(before, registers)
    check(case, "accumulators equal lms.py on every word before the flag",
          compared == flagged and mismatches == 0,
          f"{compared} words compared, {mismatches} mismatches" + (f", first: {first}"
                                                                  if first else ""))
    held = {tuple(entry[1:]) for entry in records.lms_after_list[flagged:]}
    check(case, "levels and Vref hold from the flag on", len(held) == 1, held)

    # Sticky through the adaptation's end, cleared by the next training
    status = bench.status()
    check(case, "STATUS bit 12 set after the adaptation", status["out_of_range"], status)
    bench.write(CONTROL, 1)
    await bench.run(SETTLE_WORDS, until=lambda b: b.phase == CALIBRATE)
    await bench.run(4)
    status = bench.status()
    check(case, "STATUS bit 12 cleared by the next training",
          status["phase"] == CALIBRATE and not status["out_of_range"], status)


@cocotb.test()
async def block_below_drop(dut):
    case = "block_below_drop"
    words = 2048
    pulse, strobe, dac = case_inputs(CASES / "synthetic")
    lane = Lane(pulse, strobe, dac, seed=17)
    training = await train(dut, lane, writes=((BLOCK, 64), (FIRST_WORDS, words)),
                           random_decisions=True,
                           until=lambda bench: bench.phase == SCAN_ADAPTED)
    bench = training.bench
    bench.read(BLOCK)
    await bench.run(PIPELINE_CYCLES)
    registers = Registers(block_words=64)
    records = bench.records
    value = dict(bench.read_values).get(BLOCK)
    check(case, "BLOCK reads DROP + 16 after a write of 64",
          value == REGISTERS.drop_words + 16 == registers.block_words,
          f"BLOCK {value}, lms.py block_words {registers.block_words}")
    compared, mismatches, first = replay(records, registers, TAIL_REGISTERS)
    check(case, "accumulators equal lms.py on every adapted word",
          compared == words and mismatches == 0,
          f"{compared} words compared, {mismatches} mismatches" + (f", first: {first}"
                                                                  if first else ""))
    switches = [number for number, entry in enumerate(records.lms_words)
                if entry[2] == 0 and number > 0]
    check(case, "cases switch every DROP + 16 words",
          switches and all(number % registers.block_words == 0 for number in switches),
          f"first switches at words {switches[:4]}")
    index, reason = match_physical(records)
    if index is None:
        check(case, "every word out of the FIFO is the next pair of rx words", False, reason)
        return
    blocks = block_phases(records, index, registers)
    short = [key for key, phases in blocks.items() if len(phases) != 127]
    check(case, "every case block sees all 127 PRBS7 phases", blocks and not short,
          f"{len(blocks)} blocks, {len(short)} short")
    moved = sum(1 for entry in records.lms_after_list if entry[0] != 12 << FRACTION)
    check(case, "h1 moves off its preset", moved > 0, f"{moved} words off the preset")


# ------------------------------------------------------------------------------
# Calibration (DR-2)
# ------------------------------------------------------------------------------

def calibrated(bench):
    return bench.phase != CALIBRATE


async def calibration_case(dut, case, offsets, corner=OFFSET_CASE, vref=None):
    pulse, strobe, dac = case_inputs(CASES / corner)
    if callable(offsets):
        offsets = offsets(dac)
    lane = Lane(pulse, strobe, dac, offsets)
    writes = () if vref is None else ((VREF_PRESET, vref),)
    vref = SETTINGS.vref_preset if vref is None else vref
    training = await train(dut, lane, until=calibrated, writes=writes)
    snapshot = training.bench.records.phase_exit.get(CALIBRATE)
    if snapshot is None:
        check(case, "calibration ends", False, training.status)
        return None, lane, training
    trims = snapshot["trims"]
    failed = snapshot["cal_failed"]
    residual = trim_residual_lsb(dac, vref, trims, lane.model.offsets)
    model_trims, _ = calibrate(dac, vref, lane.model.offsets, SETTINGS.trim_limit)
    return (trims, failed, residual, model_trims), lane, training


def make_offsets(case, offsets, corner=OFFSET_CASE, vref=None):
    async def run_case(dut):
        outcome, _, _ = await calibration_case(dut, case, offsets, corner, vref)
        if outcome is None:
            return
        trims, failed, residual, model_trims = outcome
        check(case, "every trim within 1 LSB of its offset", max(residual.values()) <= 1.0,
              f"trims {trims}, calibrate() {model_trims}, residual "
              f"{ {name: round(value, 4) for name, value in residual.items()} }")
        apart = {name: trims[name] - model_trims[name] for name in model_trims}
        check(case, "every trim within 1 LSB of calibrate()'s",
              max(abs(value) for value in apart.values()) <= 1,
              f"trims {trims}, calibrate() {model_trims}")
        check(case, "no false cal_fail", failed == 0, f"mask {failed:07b}")
        for name, value in residual.items():
            figure(f"{case}.residual_{name}_lsb", round(value, 3))
    run_case.__name__ = run_case.__qualname__ = case
    return cocotb.test()(run_case)


def parked_offsets(name, lsb):
    return lambda dac: {name: lsb * dac.lsb}


for _case, _offsets in OFFSET_SETS.items():
    globals()[_case] = make_offsets(_case, _offsets)
    for _corner in OFFSET_CORNERS:
        _name = f"{_case}_{_corner[len('corner_'):]}"
        globals()[_name] = make_offsets(_name, _offsets, _corner)

for _case, (_slicer, _lsb) in PARKED_OFFSETS_LSB.items():
    globals()[_case] = make_offsets(_case, parked_offsets(_slicer, _lsb), PARKED_CASE)

# op below its crossing with a high Vref preset, so its first step from 0 is
# the largest and lags furthest above its code after the ordinary settle
for _case, (_slicer, _lsb, _vref) in HIGH_VREF_OFFSETS_LSB.items():
    globals()[_case] = make_offsets(_case, parked_offsets(_slicer, _lsb), PARKED_CASE, _vref)


@cocotb.test()
async def cal_fail_beyond_trim(dut):
    case = "cal_fail_beyond_trim"
    outcome, lane, training = await calibration_case(dut, case, CAL_FAIL_OFFSETS)
    if outcome is None:
        log({"figure": "cal_fail_flagged", "value": 0})
        return
    trims, failed, residual, _ = outcome
    expected = sum(1 << index for index, name in enumerate(("ep", "en", "op", "on", "el", "ec",
                                                            "eh")) if name in CAL_FAIL_OFFSETS)
    flagged = int(training.status["cal_fail"]) and failed == expected
    log({"figure": "cal_fail_flagged", "value": int(bool(flagged))})
    check(case, "cal_fail names exactly the slicers beyond the trim range", flagged,
          f"mask {failed:07b}, trims {trims}")
    others = {name: value for name, value in residual.items() if name not in CAL_FAIL_OFFSETS}
    check(case, "the other slicers trim within 1 LSB", max(others.values()) <= 1.0, others)

    # Time-out: every slicer ends within its first settle, 31 steps of
    # settle and count words and its recount
    records = training.bench.records
    start = next(cycle for cycle, phase in records.phase_log if phase == CALIBRATE)
    end = records.phase_exit[CALIBRATE]["cycle"]
    words = sum(1 for word in records.physical if start <= word[2] <= end)
    bound = 7 * (2 * CAL_SETTLE_WORDS + 32 * (SETTLE_WORDS + CAL_WORDS)) + SETTLE_WORDS
    check(case, "calibration with two failures ends within its time-out", words <= bound,
          f"{words} words, bound {bound}")


# ------------------------------------------------------------------------------
# Time-outs
# ------------------------------------------------------------------------------

@cocotb.test()
async def timeout_rx_clock_stops(dut):
    case = "timeout_rx_clock_stops"
    pulse, strobe, dac = case_inputs(CASES / "synthetic")
    lane = Lane(pulse, strobe, dac)
    training = await train(dut, lane, until=lambda bench: bench.phase == CALIBRATE)
    bench = training.bench
    bench.stop_rx_clock()
    stopped = bench.cycle
    limit = WORD_TIMEOUT_CYCLES + 32
    await bench.run(limit, until=lambda b: b.phase == FAILED)
    status = bench.status()
    check(case, "word time-out flagged and training stopped",
          status["timed_out"] and status["phase"] == FAILED and not status["train_done"],
          f"{status}, {bench.cycle - stopped} cycles after rx_clk stopped")


@cocotb.test()
async def timeout_alignment_pattern_missing(dut):
    case = "timeout_alignment_pattern_missing"
    pulse, strobe, dac = case_inputs(CASES / "synthetic")
    lane = Lane(pulse, strobe, dac)
    training = await train(dut, lane, align_sent=False,
                           until=lambda bench: bench.phase == ADAPT_FIRST)
    records = training.bench.records
    status = training.status
    start = next((cycle for cycle, phase in records.phase_log if phase == ALIGN_SCANNED), None)
    end = records.phase_exit.get(ALIGN_SCANNED, {"cycle": -1})["cycle"]
    words = sum(1 for word in records.physical
                if start is not None and start <= word[2] <= end)
    check(case, "alignment failure flagged and training goes on",
          status["align_flag"] and training.bench.phase == ADAPT_FIRST,
          f"{status}, {words} words")
    check(case, "alignment ends within its time-out",
          ALIGN_TIMEOUT_WORDS <= words <= ALIGN_TIMEOUT_WORDS + 16, f"{words} words")


@cocotb.test()
async def timeout_scan_finds_no_eye(dut):
    case = "timeout_scan_finds_no_eye"
    pulse, strobe, dac = case_inputs(CASES / "synthetic")
    lane = Lane(pulse, strobe, dac, noise_v=CLOSED_EYE_NOISE_V, seed=3)
    training = await train(dut, lane)
    status = training.status
    records = training.bench.records
    check(case, "scan failure flagged after both h1 presets",
          status["scan_failed"] and status["phase"] == FAILED and not status["train_done"]
          and status["cal_fail"] == 0, f"{status}")
    start = next(cycle for cycle, phase in records.phase_log if phase == SCAN_PRESET)
    words = sum(1 for word in records.physical if word[2] >= start)
    bound = 2 * 64 * (SETTLE_WORDS + SCAN_WORDS) + 8
    check(case, "both scans end within their bound", words <= bound,
          f"{words} words, bound {bound}")


# ------------------------------------------------------------------------------
# PRBS7 generator, checker and error count (DR-29, DR-33)
# ------------------------------------------------------------------------------

STATUS = 0x01
SECOND_WORDS = 0x0b
SCAN = 0x0c
ALIGN_TIMEOUT = 0x0e
DLY_CODE = 0x20
WINDOW = 0x25
CAL_SETTLE = 0x29
PRBS = 0x2a
FIRST_WINDOW = 0x2b
START = 0x1
CLEAR_ERRORS = 0x2
CLEAR_FLAGS = 0x4
CLEAR_OVERFLOW = 0x8
GENERATOR_ON = 0x8000

# train_fail bits
FAIL_ALIGN, FAIL_SCAN, FAIL_CAL, FAIL_TIMEOUT = 1, 2, 4, 8

# A short training: 8 words at each dly_code after 16 of settle, and 512
# words in each adaptation
QUICK_WRITES = ((SCAN, (16 << 8) | 8), (CAL_SETTLE, 128), (FIRST_WORDS, 512),
                (SECOND_WORDS, 512))
QUICK_CYCLES = 30000

LOOP_SEED = 0x35
LOOP_WORDS = 256
FLIP_AHEAD_BITS = 400           # flips land about 25 cycles after they are set
FLIP_CYCLES = 64
RELOCK_CYCLES = 128


def ended_in(*phases):
    return lambda bench: bench.phase in phases


def phases_seen(records):
    return {phase for _, phase in records.phase_log}


async def read_register(bench, address):
    bench.read(address)
    await bench.run(4)
    return [value for read, value in bench.read_values if read == address][-1]


def window_fields(value):
    return value & 0x3F, (value >> 8) & 0x7F


async def flip_and_count(bench, offsets):
    """Flips the decisions of DQ bits a little ahead and waits for the count."""
    base = bench.lane.slot + FLIP_AHEAD_BITS
    bench.lane.flips = {base + offset for offset in offsets}
    await bench.run(FLIP_CYCLES)
    bench.lane.flips = set()
    return bench.prbs_errors()


@cocotb.test()
async def prbs_loopback(dut):
    case = "prbs_loopback"
    pulse, strobe, dac = case_inputs(CASES / "synthetic")
    lane = Lane(pulse, strobe, dac)
    training = await train(dut, lane, writes=QUICK_WRITES, cycles=QUICK_CYCLES,
                           until=ended_in(RUN, FAILED), in_run=False)
    bench = training.bench
    if bench.phase != RUN:
        check(case, "short training reaches run", False, training.status)
        return

    # From run entry, with the alignment pattern still in the pipeline
    await bench.run(RELOCK_CYCLES)
    status = bench.status()
    check(case, "no count on the alignment pattern or the words before run",
          status["prbs_locked"] and status["prbs_errors"] == 0, status)

    # The generator's words through the lane; its phase jump loses the lock
    bench.write(PRBS, GENERATOR_ON | LOOP_SEED)
    bench.loopback = True
    bench.run_pattern = "loopback"
    await bench.run(2)
    locks = []
    for _ in range(RELOCK_CYCLES):
        await bench.run(1)
        locks.append(bench.status()["prbs_locked"])
    lost = locks.index(0) if 0 in locks else None
    relocked = lost is not None and 1 in locks[lost:]
    check(case, "the checker loses lock at the jump to the generator's words and locks again",
          relocked and locks[-1] == 1, f"lost after {lost} cycles, locked at the end {locks[-1:]}")

    bench.write(CONTROL, CLEAR_ERRORS)
    await bench.run(LOOP_WORDS)
    words = bench.pattern_words
    sent = np.array([(word >> i) & 1 for word in words for i in range(16)], dtype=np.uint8)
    expected = prbs7(sent.size, LOOP_SEED)
    check(case, "generator words equal prbs.py's PRBS7 from the seed",
          sent.size >= 16 * LOOP_WORDS and np.array_equal(sent, expected),
          f"{len(words)} words, first {[hex(word) for word in words[:4]]}")
    status = bench.status()
    check(case, "loop-back error-free", status["prbs_errors"] == 0 and status["prbs_locked"],
          status)

    # One flipped bit, then five in one rx word
    one = await flip_and_count(bench, (0,))
    check(case, "one flipped bit counts one error", one == 1, f"{one} errors")
    six = await flip_and_count(bench, (0, 1, 3, 5, 6))
    check(case, "five more flipped bits count five more", six == 6, f"{six} errors")

    # Saturation from a count set near the top, then the clear
    dut.ctrl.prbs.total.value = 0xFFFD
    await bench.run(2)
    top = await flip_and_count(bench, (0, 2, 4, 6, 7))
    status = bench.status()
    check(case, "count saturates at 0xffff with its flag",
          top == 0xFFFF and status["saturated"], status)
    bench.write(CONTROL, CLEAR_ERRORS)
    await bench.run(8)
    status = bench.status()
    check(case, "CONTROL bit 1 clears the count and its saturation flag",
          status["prbs_errors"] == 0 and not status["saturated"], status)
    figure(f"{case}.pattern_words", len(words))


# ------------------------------------------------------------------------------
# Failures that end training (DR-30, DR-32)
# ------------------------------------------------------------------------------

def failed_checks(case, training, flag_name, fail_bit):
    bench = training.bench
    status = training.status
    train_fail = bench.train_fail()
    check(case, f"{flag_name} flagged in STATUS and on train_fail",
          status[flag_name] and train_fail == fail_bit, f"train_fail {train_fail}, {status}")
    check(case, "training ends failed, never in run, with no train_done",
          status["phase"] == FAILED and not status["train_done"]
          and not status["train_done_port"] and RUN not in phases_seen(bench.records), status)


@cocotb.test()
async def fail_align_missing_trained(dut):
    case = "fail_align_missing_trained"
    pulse, strobe, dac = case_inputs(CASES / "synthetic")
    lane = Lane(pulse, strobe, dac)

    def setup(bench):
        bench.align_missing = {ALIGN_TRAINED}

    training = await train(dut, lane, writes=QUICK_WRITES + ((ALIGN_TIMEOUT, 256),),
                           cycles=QUICK_CYCLES, until=ended_in(RUN, FAILED), in_run=False,
                           setup=setup)
    check(case, "training passes phase 7 only after phase 3",
          ADAPT_SECOND in phases_seen(training.bench.records), phases_seen(training.bench.records))
    failed_checks(case, training, "align_flag", FAIL_ALIGN)


@cocotb.test()
async def fail_scan_no_window(dut):
    case = "fail_scan_no_window"
    pulse, strobe, dac = case_inputs(CASES / "synthetic")
    lane = Lane(pulse, strobe, dac, noise_v=CLOSED_EYE_NOISE_V, seed=5)
    training = await train(dut, lane, writes=QUICK_WRITES, cycles=QUICK_CYCLES,
                           until=ended_in(RUN, FAILED), in_run=False)
    failed_checks(case, training, "scan_failed", FAIL_SCAN)

    # Flags cleared by register, and the phase stays failed
    bench = training.bench
    bench.write(CONTROL, CLEAR_FLAGS)
    await bench.run(4)
    status = bench.status()
    check(case, "CONTROL bit 2 clears the failure flags",
          not status["scan_failed"] and bench.train_fail() == 0 and status["phase"] == FAILED
          and not status["train_done"], f"train_fail {bench.train_fail()}, {status}")


@cocotb.test()
async def fail_calibration(dut):
    case = "fail_calibration"
    pulse, strobe, dac = case_inputs(CASES / OFFSET_CASE)
    lane = Lane(pulse, strobe, dac, CAL_FAIL_OFFSETS)
    training = await train(dut, lane, writes=QUICK_WRITES, cycles=QUICK_CYCLES,
                           until=ended_in(RUN, FAILED), in_run=False)
    failed_checks(case, training, "cal_fail", FAIL_CAL)
    check(case, "cal_fail port raised", training.status["cal_fail_port"], training.status)


@cocotb.test()
async def scan_second_no_window(dut):
    case = "scan_second_no_window"
    pulse, strobe, dac = case_inputs(CASES / "synthetic")
    lane = Lane(pulse, strobe, dac, seed=9)

    def setup(bench):
        bench.phase_noise = {SCAN_ADAPTED: CLOSED_EYE_NOISE_V}

    training = await train(dut, lane, writes=QUICK_WRITES, cycles=QUICK_CYCLES,
                           until=ended_in(RUN, FAILED), in_run=False, setup=setup)
    failed_checks(case, training, "scan_failed", FAIL_SCAN)
    bench = training.bench
    scanned = bench.records.phase_exit.get(SCAN_PRESET)
    if scanned is None:
        check(case, "first scan ends", False, training.status)
        return
    first_start, first_codes = scanned["window"]
    centre = (2 * first_start + first_codes - 1) // 2
    dly_code = await read_register(bench, DLY_CODE)
    first_window = window_fields(await read_register(bench, FIRST_WINDOW))
    window = window_fields(await read_register(bench, WINDOW))
    check(case, "dly_code back at the first scan's centre", first_codes > 0 and dly_code == centre,
          f"dly_code {dly_code}, first window {first_start} + {first_codes}, centre {centre}")
    check(case, "both scans' windows readable",
          first_window == (first_start, first_codes) and window[1] == 0,
          f"FIRST_WINDOW {first_window}, WINDOW {window}")


# ------------------------------------------------------------------------------
# Flags cleared by register, and the word time-out on train_fail
# ------------------------------------------------------------------------------

@cocotb.test()
async def flags_cleared_by_register(dut):
    case = "flags_cleared_by_register"
    pulse, strobe, dac = case_inputs(CASES / "synthetic")
    lane = Lane(pulse, strobe, dac)
    training = await train(dut, lane, until=lambda bench: bench.phase == CALIBRATE)
    bench = training.bench
    await bench.run(16)

    # FIFO overflow, set in the rx_clk domain for the test
    dut.ctrl.fifo.overflow.value = 1
    await bench.run(8)
    raised = bench.status()["overflow"]
    bench.write(CONTROL, CLEAR_OVERFLOW)
    await bench.run(8)
    status = bench.status()
    check(case, "CONTROL bit 3 clears the FIFO overflow flag", raised and not status["overflow"],
          f"set {raised}, after the clear {status}")

    # Word time-out
    bench.stop_rx_clock()
    await bench.run(WORD_TIMEOUT_CYCLES + 32, until=lambda b: b.phase == FAILED)
    status = bench.status()
    train_fail = bench.train_fail()
    check(case, "word time-out flagged in STATUS and on train_fail",
          status["timed_out"] and train_fail == FAIL_TIMEOUT and status["phase"] == FAILED,
          f"train_fail {train_fail}, {status}")
    bench.write(CONTROL, CLEAR_FLAGS)
    await bench.run(4)
    status = bench.status()
    check(case, "CONTROL bit 2 clears the time-out flag",
          not status["timed_out"] and bench.train_fail() == 0, status)


# ------------------------------------------------------------------------------
# Settings sampled at training start (DR-31)
# ------------------------------------------------------------------------------

@cocotb.test()
async def sampled_block_drop(dut):
    case = "sampled_block_drop"
    words = 1024
    later = {"block": 64, "drop": 20, "words": 600}
    pulse, strobe, dac = case_inputs(CASES / "synthetic")
    lane = Lane(pulse, strobe, dac, seed=19)
    writes = ((FIRST_WORDS, words), (SCAN, (16 << 8) | 8), (CAL_SETTLE, 128))
    training = await train(dut, lane, writes=writes, random_decisions=True,
                           until=lambda bench: bench.phase == ADAPT_FIRST)
    bench = training.bench

    # Writes at word 110 of the first case block
    await bench.run(words, until=lambda b: len(b.records.lms_words) >= 110)
    for address, value in ((BLOCK, later["block"]), (DROP, later["drop"]),
                           (FIRST_WORDS, later["words"])):
        bench.write(address, value)
    await bench.run(3 * words, until=lambda b: b.phase == SCAN_ADAPTED)
    await bench.run(PIPELINE_CYCLES)
    block = await read_register(bench, BLOCK)
    records = bench.records
    compared, mismatches, first = replay(records, REGISTERS)
    check(case, "case sequence and adaptation length unchanged until the next training",
          compared == words and mismatches == 0,
          f"{compared} words compared, {mismatches} mismatches" + (f", first: {first}"
                                                                  if first else ""))
    check(case, "BLOCK reads the value written", block == later["block"], f"BLOCK {block}")

    # The next training takes them
    done = len(records.lms_words)
    bench.write(CONTROL, START)
    await bench.run(80000, until=lambda b: b.phase == ADAPT_FIRST)
    await bench.run(3 * words, until=lambda b: b.phase == SCAN_ADAPTED)
    await bench.run(PIPELINE_CYCLES)
    records = bench.records
    second = dataclasses.replace(records, lms_words=records.lms_words[done:],
                                 lms_before_list=records.lms_before_list[done:],
                                 lms_after_list=records.lms_after_list[done:])
    compared, mismatches, first = replay(second, Registers(drop_words=later["drop"],
                                                           block_words=later["block"]))
    check(case, "the next training takes the written BLOCK, DROP and FIRST_WORDS",
          compared == later["words"] and mismatches == 0,
          f"{compared} words compared, {mismatches} mismatches" + (f", first: {first}"
                                                                  if first else ""))


# ------------------------------------------------------------------------------
# Tail equaliser (DR-42, DR-52, DR-58)
# ------------------------------------------------------------------------------

TAIL_NONE_CASE = "tail_none"
TAIL_FULL_CASE = "tail_full"
TAIL_POLE_CASE = "corner_ss_hot"

TAIL_SEARCH = 0x2D
TAIL_WORDS = 0x2E
TAIL_TIMEOUT = 0x2F
TAIL_STATE = 0x30
FAIL_SEARCH = 16
AMP_TOP_CODE = 127
TAIL_CODE_CYCLES = 4            # a phase change to tail_code and the lane

# A short training with the tail: 2048 words in each adaptation, 64 kept
# samples of adaptation and 64 counted at each pole code
TAIL_ADAPT_UNITS = 16
TAIL_COUNT_UNITS = 16
TAIL_QUICK_WRITES = ((SCAN, (16 << 8) | 8), (CAL_SETTLE, 128), (FIRST_WORDS, 2048),
                     (SECOND_WORDS, 2048), (TAIL_SEARCH, TAIL_COUNT_UNITS << 8 | TAIL_ADAPT_UNITS),
                     (TAIL_WORDS, 2048))
TAIL_QUICK_CYCLES = 60000


def tail_registers(preset=24, **fields):
    quick = {"adapt": 4 * TAIL_ADAPT_UNITS, "count": 4 * TAIL_COUNT_UNITS, "words": 2048}
    return TailRegisters(preset=preset, **{**quick, **fields})


def tail_x(r, bits):
    """x_t of every bit of the periodic pattern, settled over three periods."""
    signs = 2 * np.asarray(bits, dtype=float) - 1
    values = np.zeros(signs.size)
    x = 0.0
    for _ in range(3):
        for n in range(signs.size):
            x = signs[n - 2] + r * x
            values[n] = x
    return values


def inner_margin_v(lane, dly_code, codes, amplitude, r):
    """Least distance of the even data slicers' input, y - A x_t, from the
    threshold that the bit before selects, over PRBS7 at dly_code."""
    _, prbs, _, _ = lane.samples(dly_code)
    y = np.asarray(prbs)
    bits = PATTERN.astype(int)
    x = tail_x(r, bits)
    one = lane.model.threshold("ep", codes["ep"])
    zero = lane.model.threshold("en", codes["en"])
    seen = y - amplitude * x
    threshold = np.where(np.roll(bits, 1) == 1, one, zero)
    return float(np.min((seen - threshold) * (2 * bits - 1)))


async def tail_training(dut, case, folder, writes=TAIL_QUICK_WRITES, registers=None,
                        setup=None, cycles=TAIL_QUICK_CYCLES):
    """A training with the tail, short unless told, and the checks that every one shares."""
    lane = Lane.from_case(CASES / folder)
    if lane.tail is None:
        check(case, "case folder holds tail.json", False, folder)
        return None
    cocotb.log.info("%s: tail weight g_t = %g (stand-in)", case, Lane.TAIL_WEIGHT)
    registers = registers or tail_registers()
    writes = tuple(writes) + ((TAIL, registers.register_words[0]),)
    training = await train(dut, lane, writes=writes, cycles=cycles,
                           until=ended_in(RUN, FAILED), setup=setup)
    if training.bench.phase == FAILED:
        await training.bench.run(PIPELINE_CYCLES)
    stream_checks(case, training, registers)
    figure(f"{case}.words_simulated", len(training.bench.records.physical))
    return training


def tail_end_checks(case, training, registers, settled=True):
    status = training.status
    check(case, "training ends in run with train_done and no flag",
          training.ended and status["phase"] == RUN and status["train_done"]
          and not any(status[name] for name in ("cal_fail", "scan_failed", "align_flag",
                                                "timed_out", "out_of_range",
                                                "search_timed_out"))
          and training.bench.train_fail() == 0, status)
    search_checks(case, training, registers, settled)
    records = training.bench.records
    check(case, "tail_code 0 on every cycle with cal_en high (DR-58)",
          records.cal_en_cycles > 0 and records.tail_in_calibration == 0,
          f"{records.tail_in_calibration} of {records.cal_en_cycles} cycles")
    search = next((cycle for cycle, phase in records.phase_log if phase == SEARCH), None)
    early = [entry[4] for entry in records.rx_words if search is not None and entry[3] < search]
    check(case, "tail_code 0 before the search", early and not any(early),
          f"{sum(1 for code in early if code)} of {len(early)} rx words before the search "
          "under a tail code")
    final = training.bench.records.phase_exit.get(RUN, {})
    figure(f"{case}.tail_code", final.get("tail_code", -1))
    figure(f"{case}.pole_code", final.get("pole_code", -1))
    return final


@cocotb.test()
async def tail_no_tail(dut):
    case = "tail_no_tail"
    registers = tail_registers(preset=8)
    training = await tail_training(dut, case, TAIL_NONE_CASE, registers=registers)
    if training is None:
        return
    final = tail_end_checks(case, training, registers)
    tail_code = final.get("tail_code", -1)
    check(case, "amplitude settles near 0", 0 <= tail_code <= 2, f"tail_code {tail_code}")
    lane = training.bench.lane
    amplitude, r = lane.tail_weights(tail_code, final.get("pole_code", 0))
    codes = final.get("codes", {})
    dly_code = final.get("dly_code", 0)
    with_tail = inner_margin_v(lane, dly_code, codes, amplitude, r)
    without = inner_margin_v(lane, dly_code, codes, 0.0, 0.0)
    check(case, "margin with the trained tail not below the margin without it",
          with_tail >= without - 0.5 * lane.dac.lsb,
          f"{with_tail * 1e3:.2f} mV with the tail, {without * 1e3:.2f} mV without")
    figure(f"{case}.margin_tail_mv", round(with_tail * 1e3, 2))
    figure(f"{case}.margin_none_mv", round(without * 1e3, 2))


@cocotb.test()
async def tail_beyond_full_scale(dut):
    case = "tail_beyond_full_scale"
    # The default ADAPT and COUNT, so that at pole code 0 the amplitude climbs
    # far enough from its preset for the search to choose that code
    registers = TailRegisters(preset=48, words=2048)
    writes = TAIL_QUICK_WRITES + ((TAIL_SEARCH, 0x2040),)
    training = await tail_training(dut, case, TAIL_FULL_CASE, writes, registers)
    if training is None:
        return
    final = tail_end_checks(case, training, registers)
    check(case, "tail_code saturates at its top", final.get("tail_code") == AMP_TOP_CODE,
          f"tail_code {final.get('tail_code')}, amplitude {final.get('amp')}",
          miss="the search keeps pole code 2, as training.py does on the same decisions: with "
               "a tail beyond full scale the pole codes' large-error counts do not single out "
               "pole code 0 (doc/model.rst, section 11)")


@cocotb.test()
async def tail_beyond_full_scale_default_adaptation(dut):
    case = "tail_beyond_full_scale_default_adaptation"
    # The same channel with both adaptations at their reset lengths, where
    # training.py on its own lane keeps pole code 0 and reaches the top code
    registers = TailRegisters(preset=48, words=2048)
    writes = ((SCAN, (16 << 8) | 8), (CAL_SETTLE, 128), (TAIL_WORDS, 2048))
    training = await tail_training(dut, case, TAIL_FULL_CASE, writes, registers,
                                   cycles=TRAINING_CYCLES)
    if training is None:
        return
    final = tail_end_checks(case, training, registers)
    check(case, "tail_code saturates at its top", final.get("tail_code") == AMP_TOP_CODE,
          f"tail_code {final.get('tail_code')}, amplitude {final.get('amp')}, "
          f"pole code {final.get('pole_code')}",
          miss="the search keeps pole code 2 here too: with a tail beyond full scale the pole "
               "codes' large-error counts do not single out pole code 0 (doc/model.rst, "
               "section 11)")


@cocotb.test()
async def tail_pole_change(dut):
    case = "tail_pole_change"
    registers = tail_registers()
    training = await tail_training(dut, case, TAIL_POLE_CASE, registers=registers)
    if training is None:
        return
    tail_end_checks(case, training, registers)
    records = training.bench.records
    changes = sum(1 for number in range(1, len(records.pole_after_list))
                  if records.pole_after_list[number] != records.pole_after_list[number - 1])
    decided = {entry[5] for entry in records.rx_words}
    check(case, "the lane decided under every pole code", decided == set(range(8)),
          sorted(decided))
    figure(f"{case}.pole_changes", changes)


@cocotb.test()
async def tail_search_timeout(dut):
    case = "tail_search_timeout"
    registers = tail_registers()
    timeout_units = 16
    writes = TAIL_QUICK_WRITES + ((TAIL_TIMEOUT, timeout_units),)

    # Every decision stuck at one from the search on: only the case of a one
    # after a one keeps samples, about a quarter of the healthy rate.
    def setup(bench):
        bench.phase_pattern = {SEARCH: "stuck"}

    training = await tail_training(dut, case, TAIL_POLE_CASE, writes, registers, setup)
    if training is None:
        return
    bench = training.bench
    status = training.status
    records = bench.records
    stuck_words = sum(1 for entry in records.lms_words if entry[0] == SEARCH)
    bound = 256 * timeout_units
    check(case, "search time-out flagged in STATUS and on train_fail alone",
          status["search_timed_out"] and bench.train_fail() == FAIL_SEARCH,
          f"train_fail {bench.train_fail()}, {status}")
    check(case, "training ends failed, never in run, with no train_done",
          status["phase"] == FAILED and not status["train_done"]
          and not status["train_done_port"] and RUN not in phases_seen(records), status)
    check(case, "the stuck search ends at its time-out", stuck_words == bound,
          f"{stuck_words} words, time-out {bound}")

    bench.write(CONTROL, CLEAR_FLAGS)
    await bench.run(4)
    status = bench.status()
    check(case, "CONTROL bit 2 clears the search time-out",
          not status["search_timed_out"] and bench.train_fail() == 0, status)

    # The comparators see no tail after the time-out, the clear included
    failed = next((cycle for cycle, phase in records.phase_log if phase == FAILED), None)
    searched = [entry[4] for entry in records.rx_words
                if failed is not None and entry[3] < failed]
    after = [entry[4] for entry in records.rx_words
             if failed is not None and entry[3] >= failed + TAIL_CODE_CYCLES]
    amp = bench.field("amp")
    check(case, "tail_code 0 after the search's time-out", after and not any(after),
          f"{sum(1 for code in after if code)} of {len(after)} rx words after it under a tail "
          f"code, tail_code up to {max(searched, default=0)} in the search, amplitude code "
          f"{amp >> registers.fraction_bits} at the end")

    # The same registers with the path healthy
    bench.phase_pattern = {}
    done = len(records.lms_words)
    bench.write(CONTROL, START)
    ended = await bench.run(TAIL_QUICK_CYCLES, until=lambda b: b.phase in (RUN, FAILED)
                            and len(b.records.lms_words) > done)
    status = bench.status()
    healthy_words = sum(1 for entry in records.lms_words[done:] if entry[0] == SEARCH)
    check(case, "a healthy search of the same registers ends within the time-out",
          ended and status["phase"] == RUN and status["train_done"]
          and 0 < healthy_words < bound, f"{healthy_words} words, time-out {bound}, {status}")
    figure(f"{case}.stuck_search_words", stuck_words)
    figure(f"{case}.healthy_search_words", healthy_words)


@cocotb.test()
async def tail_calibration_after_training(dut):
    case = "tail_calibration_after_training"
    registers = tail_registers()
    training = await tail_training(dut, case, TAIL_POLE_CASE, registers=registers)
    if training is None:
        return
    bench = training.bench
    records = bench.records
    trained = bench.field("tail_code")
    first_trims = records.phase_exit.get(CALIBRATE, {}).get("trims")
    check(case, "a trained tail code drives the comparators in run",
          bench.phase == RUN and trained > 0, f"tail_code {trained}")
    before = records.tail_in_calibration
    cal_before = records.cal_en_cycles

    # Calibration again from run, with the tail trained
    bench.write(CONTROL, START)
    await bench.run(64, until=lambda b: b.phase == CALIBRATE)
    await bench.run(TAIL_QUICK_CYCLES, until=lambda b: b.phase not in (CALIBRATE, RUN))
    leaked = records.tail_in_calibration - before
    cal_cycles = records.cal_en_cycles - cal_before
    trims = records.phase_exit.get(CALIBRATE, {}).get("trims")
    check(case, "tail_code 0 on every cycle with cal_en high",
          before == 0 and leaked == 0 and cal_cycles > 0 and bench.phase == SCAN_PRESET,
          f"{leaked} of {cal_cycles} cycles with cal_en high carry a tail code, {before} in "
          f"the first calibration")
    check(case, "trims equal those of the first calibration", trims == first_trims,
          f"first {first_trims}, again {trims}")
    figure(f"{case}.trained_tail_code", trained)


# ------------------------------------------------------------------------------
# Search offset, fields of 0 and a second training start
# ------------------------------------------------------------------------------

TAIL_SEARCH_OFFSET = 13
TAIL_NAMES = ("amp", "best_amp", "pole", "best_pole", "searching", "done", "counting",
              "kept_count", "large_errors", "best_errors", "gap", "active", "failed", "previous")


def tail_state(dut):
    """The tail's amplitude and search registers."""
    return {name: int(getattr(dut.ctrl.tail, name).value) for name in TAIL_NAMES}


async def read_tail_registers(bench):
    values = [await read_register(bench, address)
              for address in (TAIL, TAIL_SEARCH, TAIL_WORDS, TAIL_TIMEOUT)]
    return values, TailRegisters.from_words(*values)


@cocotb.test()
async def tail_search_offset(dut):
    case = "tail_search_offset"
    registers = tail_registers(search_offset=TAIL_SEARCH_OFFSET)
    training = await tail_training(dut, case, TAIL_POLE_CASE, registers=registers)
    if training is None:
        return
    tail_end_checks(case, training, registers)
    bench = training.bench
    values, read = await read_tail_registers(bench)
    check(case, "TAIL, TAIL_SEARCH, TAIL_WORDS and TAIL_TIMEOUT read the fields written",
          read == registers, f"{[hex(value) for value in values]}: {read}")

    # The first and last word at the search offset, against the tags
    records = bench.records
    index, _ = match_physical(records)
    if index is None:
        return
    words = [entry for entry in error_offsets(records, index) if entry[0] == 1]
    tags = [entry[2] for entry in words]
    moved = [count for _, count, _, offset in words if offset == TAIL_SEARCH_OFFSET]
    search = tags.index(SEARCH_TAG) if SEARCH_TAG in tags else None
    last = tags.index(LAST_TAG) if LAST_TAG in tags else None
    latency = SETTINGS.case_latency_words
    check(case, "error slicers at the search offset from word 7 of the search to word 6 of the "
          "last adaptation",
          search is not None and last is not None and moved
          and (moved[0], moved[-1], len(moved)) == (search + latency, last + latency - 1,
                                                    last - search),
          f"search from word {search}, last adaptation from word {last}, offset "
          f"{TAIL_SEARCH_OFFSET} on words {moved[:1]} to {moved[-1:]}, {len(moved)} words")


@cocotb.test()
async def tail_zero_fields(dut):
    case = "tail_zero_fields"
    # ADAPT and COUNT of 0 are taken as 1, four kept samples each, which
    # leaves the pole code's latency uncovered
    registers = tail_registers(adapt=0, count=0)
    writes = TAIL_QUICK_WRITES + ((TAIL_SEARCH, 0),)
    training = await tail_training(dut, case, TAIL_POLE_CASE, writes, registers)
    if training is None:
        return
    tail_end_checks(case, training, registers, settled=False)
    bench = training.bench
    values, read = await read_tail_registers(bench)
    check(case, "TAIL_SEARCH reads 0 as written", values[1] == 0 and read == registers,
          f"{[hex(value) for value in values]}: {read}")
    samples = search_samples(bench.records, registers)
    counts = {pole: [sum(1 for sample in samples if sample[1] == pole and sample[2] == counted)
                     for counted in (False, True)] for pole in range(8)}
    check(case, "every pole code settles on 4 kept samples and counts 4 more",
          all(count == [4, 4] for count in counts.values()) and len(samples) == 64,
          f"{len(samples)} samples, [settling, counted] by pole code {counts}")


@cocotb.test()
async def tail_second_start(dut):
    case = "tail_second_start"
    registers = tail_registers()
    training = await tail_training(dut, case, TAIL_POLE_CASE, registers=registers)
    if training is None:
        return
    bench = training.bench
    records = bench.records
    trained = tail_state(dut)
    check(case, "the first training leaves a trained tail in run",
          bench.phase == RUN and trained["done"] and trained["active"] and trained["amp"] > 0,
          trained)

    # A training start from run
    words = len(records.lms_words)
    starts = len(records.tail_before_list)
    bench.write(CONTROL, START)
    await bench.run(8, until=lambda b: b.phase == CALIBRATE)
    start = bench.cycle
    await bench.run(2)
    cleared = tail_state(dut)
    check(case, "a training start clears the amplitude and the whole search",
          not any(cleared.values()), cleared)
    ended = await bench.run(TAIL_QUICK_CYCLES, until=ended_in(RUN, FAILED))
    await bench.run(PIPELINE_CYCLES)
    status = bench.status()
    check(case, "the second training ends in run with train_done and no flag",
          ended and status["phase"] == RUN and status["train_done"]
          and bench.train_fail() == 0, status)

    search = next((cycle for cycle, phase in records.phase_log
                   if phase == SEARCH and cycle > start), None)
    early = [entry[4] for entry in records.rx_words
             if search is not None and start + TAIL_CODE_CYCLES <= entry[3] < search]
    check(case, "tail_code 0 from the start to the second search", early and not any(early),
          f"{sum(1 for code in early if code)} of {len(early)} rx words under a tail code")

    second = dataclasses.replace(records, lms_words=records.lms_words[words:],
                                 lms_before_list=records.lms_before_list[words:],
                                 lms_after_list=records.lms_after_list[words:],
                                 tail_before_list=records.tail_before_list[starts:],
                                 pole_after_list=records.pole_after_list[words:],
                                 amp_after_list=records.amp_after_list[words:])
    check(case, "the second training's adaptations start from a cleared tail",
          second.tail_before_list and set(second.tail_before_list) == {(0, 0)},
          second.tail_before_list)
    compared, mismatches, first = replay(second, REGISTERS, registers)
    check(case, "accumulators and tail of the second training equal lms.py and tail_lms.py",
          compared > 0 and mismatches == 0,
          f"{compared} words compared, {mismatches} mismatches" + (f", first: {first}"
                                                                  if first else ""))
    final = tail_state(dut)
    figure(f"{case}.first_tail_code", trained["amp"] >> registers.fraction_bits)
    figure(f"{case}.second_tail_code", final["amp"] >> registers.fraction_bits)

