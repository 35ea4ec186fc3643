# ------------------------------------------------------------------------------
# logic_training.py : one training of coeffshift_ctrl on the model lane
# ------------------------------------------------------------------------------

from dataclasses import dataclass

from coeffshift.inputs import SLICERS
from coeffshift.lms import Registers

from lanebench import (ADAPT_FIRST, ADAPT_LAST, ADAPT_SECOND, ALIGN_PATTERN, ALIGN_SCANNED,
                       ALIGN_TRAINED, CALIBRATE, FAILED, RANDOM_BITS, RUN, SCAN_ADAPTED,
                       SCAN_PRESET, SEARCH, TAIL, TAIL_OFF, Bench, logic_trace)

# Register addresses
CONTROL = 0x00
START = 0x1
CLEAR_ERRORS = 0x2

TRAINING_CYCLES = 120000        # far beyond a whole training at the default registers,
                                # the search at its time-out
RESET_RELEASE_CYCLES = 4        # the reset synchroniser's release and a margin
FLUSH_CYCLES = 48
RUN_CYCLES = 256


@dataclass
class Training:
    bench: object
    ended: bool
    status: dict
    prbs_errors_run: int
    run_words: list


async def train(dut, lane, align_sent=True, cycles=TRAINING_CYCLES, until=None, writes=(),
                random_decisions=False, setup=None, in_run=True):
    """Reset, then the whole training from calibration to run.

    writes are register writes made just after reset, followed by a start,
    because the settings take effect at the next training. random_decisions
    replaces the lane's decisions by random ones during adaptation, and by
    the sent bits during the scans. setup(bench) may set the bench's lane
    options before reset. in_run adds the PRBS7 count and the random read
    data in run. A lane with no tail table trains with the tail off.
    """
    bench = Bench(dut, lane, align_sent)
    bench.random_decisions = random_decisions
    if setup is not None:
        setup(bench)
    await bench.start()
    await bench.run(RESET_RELEASE_CYCLES)
    if lane.tail is None:
        writes = ((TAIL, TAIL_OFF),) + tuple(writes)
    for address, value in writes:
        bench.write(address, value)
    if writes:
        bench.write(CONTROL, START)
        await bench.run(2 * len(writes) + 4, until=lambda b: not (b.writes or b.writing))
    stop = until or (lambda b: b.phase in (RUN, FAILED))
    ended = await bench.run(cycles, until=stop)
    prbs_errors = None
    run_words = []
    if ended and bench.phase == RUN and in_run:
        # PRBS7 after the pattern has left the checker's history
        await bench.run(FLUSH_CYCLES)
        bench.write(CONTROL, CLEAR_ERRORS)
        await bench.run(FLUSH_CYCLES)
        start = bench.prbs_errors()
        await bench.run(RUN_CYCLES)
        prbs_errors = bench.prbs_errors() - start

        # Random read data for the word boundary
        bench.run_pattern = "random"
        await bench.run(FLUSH_CYCLES)
        first = len(bench.records.output_words)
        await bench.run(RUN_CYCLES)
        run_words = [word for _, word, _ in bench.records.output_words[first:]]

    records = bench.records
    records.phase_exit[bench.phase] = bench.snapshot()
    return Training(bench, ended, bench.status(), prbs_errors, run_words)


# ------------------------------------------------------------------------------
# Word boundary
# ------------------------------------------------------------------------------

def aligned_run(words):
    """(consecutive aligned words, total) against the random read data.

    A word is aligned when it equals the sent bits at a multiple of 16, and
    each such word must follow the one before it.
    """
    period = RANDOM_BITS.size // 16
    windows = {}
    for m in range(period):
        value = sum(int(RANDOM_BITS[16 * m + i]) << i for i in range(16))
        windows.setdefault(value, []).append(m)
    good = 0
    previous = None
    for word in words:
        candidates = windows.get(word, [])
        if previous is None:
            match = candidates[0] if len(candidates) == 1 else None
        else:
            match = (previous + 1) % period if (previous + 1) % period in candidates else None
        if match is None:
            previous = None
            continue
        good += 1
        previous = match
    return good, len(words)


def align_words(records, phase, count=4):
    """The last `count` output words of an alignment phase."""
    words = [word for word_phase, word, _ in records.output_words if word_phase == phase]
    return words[-count:]


# ------------------------------------------------------------------------------
# Result for the model's figures
# ------------------------------------------------------------------------------

def result_record(training):
    """Codes, trims, windows and the per-word trace of a finished training."""
    records = training.bench.records
    exits = records.phase_exit
    calibration = exits.get(CALIBRATE)
    second_scan = exits.get(SCAN_ADAPTED)
    first_scans = exits.get(SCAN_PRESET)
    adapted = exits.get(ADAPT_LAST) or exits.get(ADAPT_SECOND)
    final = exits.get(RUN) or exits.get(ALIGN_TRAINED)
    if None in (calibration, first_scans, second_scan, adapted, final):
        missing = [name for name, value in (("calibration", calibration),
                                            ("first scan", first_scans),
                                            ("second scan", second_scan),
                                            ("second adaptation", adapted),
                                            ("run", final)) if value is None]
        raise RuntimeError(f"training did not pass {', '.join(missing)}")
    trace = logic_trace(records)
    tags = [entry[6] for entry in records.lms_words]
    if len(records.amp_after_list) == len(records.pole_after_list) == len(trace):
        trace = [tuple(entry) + (amp, pole) for entry, amp, pole
                 in zip(trace, records.amp_after_list, records.pole_after_list)]
    first_words = sum(1 for entry in records.lms_words if entry[0] == ADAPT_FIRST)
    presets = (12, 24)
    window = second_scan["window"]
    return {
        "trims": calibration["trims"],
        "cal_failed": [name for index, name in enumerate(SLICERS)
                       if calibration["cal_failed"] >> index & 1],
        "h1_preset": presets[first_scans["preset_index"]],
        "first_window": list(first_scans["window"]),
        "window": [window[0], window[0] + window[1] - 1],
        "dly_code": second_scan["dly_code"],
        "accumulators": list(trace[-1][:4]) if trace else list(adapted["accumulators"]),
        "codes": final["codes"],
        "first_words": first_words,
        "trace": [list(entry) for entry in trace],
        "status": training.status,
        "prbs_errors_run": training.prbs_errors_run,
        "registers": {"fraction_bits": Registers().fraction_bits},
        "tail_code": final["tail_code"],
        "pole_code": final["pole_code"],
        "tail_amp": final["amp"],
        "search_words": sum(1 for entry in records.lms_words if entry[0] == SEARCH),
        "search_start": tags.index(1) if 1 in tags else None,
        "last_start": tags.index(2) if 2 in tags else None,
    }
