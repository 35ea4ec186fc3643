# ------------------------------------------------------------------------------
# test_logic_bench.py : checks of the logic bench on known records
# ------------------------------------------------------------------------------

import json
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tb"))

from lanebench import (ADAPT_FIRST, ADAPT_LAST, ADAPT_SECOND, RANDOM_BITS, SEARCH,  # noqa: E402
                       TAIL_OFF, Lane, Records, block_phases, case_code_words, error_offsets,
                       match_physical, replay)
from logic_training import aligned_run  # noqa: E402
from coeffshift.lms import Registers, State, case_of  # noqa: E402
from coeffshift.tail_lms import TailRegisters, TailState, adapt_word_tail  # noqa: E402

VECTORS = ROOT / "tests" / "cases" / "lms_vectors.json"


def vector_records(corrupt=None):
    """Records of the logic as lms_vectors.json has them, one adaptation."""
    record = json.loads(VECTORS.read_text(encoding="utf-8"))
    preset = record["preset_codes"]
    start = tuple(preset[name] * 32 for name in ("h1", "one", "zero", "vref"))
    records = Records()
    previous = start
    for number, word in enumerate(record["words"]):
        data = sum(int(bit) << i for i, bit in enumerate(word["data"]))
        errors = sum(int(bit) << (3 * i + j) for i, triplet in enumerate(word["errors"])
                     for j, bit in enumerate(triplet))
        records.lms_words.append((ADAPT_FIRST, word["case"], word["word_in_block"],
                                  word["previous_odd"], data, errors, 0, number, number))
        records.lms_before_list.append(previous if number == 0 else None)
        after = tuple(word["after"])
        if number == corrupt:
            after = (after[0] + 1,) + after[1:]
        records.lms_after_list.append(after)
        previous = after
    return records


# ------------------------------------------------------------------------------
# Replay through lms.py
# ------------------------------------------------------------------------------

def test_replay_of_the_model_vectors_finds_no_mismatch():
    compared, mismatches, first = replay(vector_records())
    assert compared == 1088
    assert mismatches == 0 and first is None


def test_replay_finds_one_wrong_accumulator():
    # The replay takes the logic's state after a mismatch, so the word after
    # the wrong one differs too.
    compared, mismatches, first = replay(vector_records(corrupt=100))
    assert compared == 1088
    assert mismatches == 2
    assert first.startswith("word 100 ")


def test_replay_fails_on_a_missing_update():
    records = vector_records()
    records.lms_after_list.pop()
    compared, mismatches, first = replay(records)
    assert mismatches >= 1 and "1088 adapted words" in first


def test_replay_fails_on_a_wrong_case_order():
    records = vector_records()
    entry = list(records.lms_words[70])
    entry[1] = 2
    records.lms_words[70] = tuple(entry)
    _, mismatches, first = replay(records)
    assert mismatches >= 1 and "case 2" in first


# ------------------------------------------------------------------------------
# Replay of the tail through tail_lms.py
# ------------------------------------------------------------------------------

TAIL_REGISTERS = TailRegisters(adapt=4, count=4)
PHASE_OF_TAG = {0: ADAPT_SECOND, 1: SEARCH, 2: ADAPT_LAST}


def tail_records(words=1200, search_from=300, corrupt=None):
    """Random words through lms.py and tail_lms.py, recorded as the logic's bench
    records them, the search from word search_from and the last adaptation
    once the search is done."""
    random = np.random.default_rng(5)
    registers = Registers()
    state = State.preset(12, 40, 40, 83, registers)
    tail = TailState(amp=3000, pole=5, registers=TAIL_REGISTERS)
    records = Records()
    records.lms_before_list.append((state.h1, state.one, state.zero, state.vref))
    records.tail_before_list.append((tail.amp, tail.pole))
    previous_odd = 0
    previous_data = 0
    for number in range(words):
        tag = 0 if number < search_from else (2 if tail.done else 1)
        case, word_in_block = case_of(number, registers)
        data = int(random.integers(0, 1 << 16))
        errors = int(random.integers(0, 1 << 24))
        bits = [(data >> i) & 1 for i in range(16)]
        triplets = [((errors >> 3 * i) & 1, (errors >> (3 * i + 1)) & 1,
                     (errors >> (3 * i + 2)) & 1) for i in range(8)]
        adapt_word_tail(state, tail, tag, case, word_in_block, bits, triplets, previous_odd,
                        previous_data)
        records.lms_words.append((PHASE_OF_TAG[tag], case, word_in_block, previous_odd, data,
                                  errors, tag, number, number))
        if number:
            records.lms_before_list.append(None)
        records.lms_after_list.append((state.h1, state.one, state.zero, state.vref))
        records.pole_after_list.append(tail.pole)
        records.amp_after_list.append(tail.amp + (1 if number == corrupt else 0))
        previous_odd = data >> 15
        previous_data = data
    return records, tail


def test_replay_of_the_tail_finds_no_mismatch_through_the_search():
    records, tail = tail_records()
    assert tail.done and len({entry[0] for entry in records.lms_words}) == 3
    compared, mismatches, first = replay(records, Registers(), TAIL_REGISTERS)
    assert compared == 1200 and mismatches == 0 and first is None


def test_replay_finds_one_wrong_amplitude():
    records, _ = tail_records(corrupt=380)
    compared, mismatches, first = replay(records, Registers(), TAIL_REGISTERS)
    assert compared == 1200 and mismatches >= 1
    assert first.startswith("word 380 of pole search")


def test_replay_fails_when_the_tail_misses_a_word():
    records, _ = tail_records()
    records.amp_after_list.pop()
    compared, mismatches, first = replay(records, Registers(), TAIL_REGISTERS)
    assert compared == 0 and mismatches == 1 and "1199 amplitude updates" in first


def test_replay_finds_a_wrong_pole():
    records, _ = tail_records()
    records.pole_after_list[700] ^= 1
    _, mismatches, first = replay(records, Registers(), TAIL_REGISTERS)
    assert mismatches >= 1 and first.startswith("word 700 ")


# ------------------------------------------------------------------------------
# The tail in the bench's lane
# ------------------------------------------------------------------------------

TAIL_NONE = ROOT / "tests" / "cases" / "tail_none"


def test_tail_recursion_of_the_lane():
    lane = Lane.from_case(TAIL_NONE)
    values = []
    for bit in (1, 0, 1, 1, 0):
        values.append(lane.tail_step(0.5))
        lane.decided(bit)
    # x(n) = d(n-2) + r x(n-1), no decision before the first
    assert values == [0.0, 0.0, 1.0, -0.5, 0.75]


def test_tail_weights_follow_the_table():
    lane = Lane.from_case(TAIL_NONE)
    amplitude, r = lane.tail_weights(40, 3)
    assert amplitude == pytest.approx(40 * lane.tail["lsb_v"][3])
    assert r == lane.tail["r"][3]
    assert Lane.from_case(ROOT / "tests" / "cases" / "synthetic").tail_weights(40, 3) == (0.0, 0.0)


def decided_words(lane, tail_code, pole_code, count=40):
    codes = {"ep": 120, "en": 60, "op": 120, "on": 60, "el": 70, "ec": 90, "eh": 110,
             "vcal": 90}
    return [lane.word(codes, 30, 0, tail_code, pole_code)[:2] for _ in range(count)]


def test_a_zero_tail_code_leaves_the_decisions_as_without_a_table():
    with_table = decided_words(Lane.from_case(TAIL_NONE), 0, 7)
    without = Lane.from_case(TAIL_NONE)
    without.tail = None
    assert with_table == decided_words(without, 0, 7)


def test_a_full_tail_code_moves_decisions():
    assert decided_words(Lane.from_case(TAIL_NONE), 127, 7) != \
        decided_words(Lane.from_case(TAIL_NONE), 0, 7)


# ------------------------------------------------------------------------------
# Words through the FIFO
# ------------------------------------------------------------------------------

def fifo_records(count=40, skip=3, start=5):
    records = Records()
    records.rx_words = [(index % 251, (7 * index) % 4093, 8 * index, index)
                        for index in range(2 * count + 16)]
    rx = records.rx_words
    records.physical = [(0, 0, 0)] * skip + [
        (rx[start + 2 * k][0] | rx[start + 2 * k + 1][0] << 8,
         rx[start + 2 * k][1] | rx[start + 2 * k + 1][1] << 12, k) for k in range(count)]
    return records


def test_fifo_words_map_to_their_rx_pairs():
    index, reason = match_physical(fifo_records())
    assert reason is None
    assert index[:3] == [None, None, None]
    assert index[3:6] == [5, 7, 9]


def test_a_lost_fifo_word_fails():
    records = fifo_records()
    del records.physical[20]
    index, reason = match_physical(records)
    assert index is None and "word 20" in reason


def test_too_few_fifo_words_fail():
    records = fifo_records(count=10, skip=0)
    index, reason = match_physical(records)
    assert index is None and "only 10 words" in reason


# ------------------------------------------------------------------------------
# Error codes of the adapted words
# ------------------------------------------------------------------------------

TRIMS = {"ep": 0, "en": 0, "op": 0, "on": 0, "el": -2, "ec": 1, "eh": 3}


def offset_records(offsets, centres=None, tags=None):
    """One adaptation whose word n was decided under el and eh at centres[n] -+
    offsets[n], both rx words of a word under the same codes."""
    count = len(offsets)
    centres = centres or [100] * count
    tags = tags or [0] * count
    records = Records()
    records.run_trims = [(0, TRIMS)]
    for word, (centre, offset) in enumerate(zip(centres, offsets)):
        codes = (centre + offset + TRIMS["el"], centre - offset + TRIMS["eh"])
        for half in (0, 1):
            records.rx_words.append((0, 0, 16 * word + 8 * half, word, 0, 0, codes))
    records.lms_words = [(ADAPT_SECOND, 0, word, 0, 0, 0, tag, word + 1, word)
                         for word, tag in enumerate(tags)]
    return records, [2 * word for word in range(count)]


def test_error_offsets_take_the_trims_out():
    records, index = offset_records([8] * 10 + [4] * 10, tags=[0] * 3 + [1] * 10 + [2] * 7)
    words = error_offsets(records, index)
    assert [entry[3] for entry in words] == [8] * 10 + [4] * 10
    assert [entry[:3] for entry in words[2:4]] == [(0, 2, 0), (0, 3, 1)]


def test_error_offsets_leave_out_saturated_codes_and_mark_mixed_words():
    records, index = offset_records([8] * 6, centres=[100, 100, 250, 100, 100, 100])
    data, errors, first, cycle, tail_code, pole_code, _ = records.rx_words[9]
    records.rx_words[9] = (data, errors, first, cycle, tail_code, pole_code, (104, 95))
    offsets = [entry[3] for entry in error_offsets(records, index)]
    assert offsets == [8, 8, None, 8, "mixed", 8]


def test_case_code_words_find_the_first_word_of_the_new_case():
    centres = [100 if (word - 7) // 256 % 2 == 0 else 140 for word in range(1024)]
    records, index = offset_records([8] * 1024, centres=centres)
    records.lms_words = [(ADAPT_SECOND, 0, word % 256, 0, 0, 0, 0, word + 1, word)
                         for word in range(1024)]
    assert case_code_words(records, index) == [7, 7, 7]


def test_tail_off_keeps_the_other_fields_at_reset():
    assert TailRegisters.from_words(TAIL_OFF, 0x2040, 4096, 64) == \
        TailRegisters(enabled=False)


# ------------------------------------------------------------------------------
# Phases of a case block and the word boundary
# ------------------------------------------------------------------------------

def block_records(words, rx_words):
    records = Records()
    records.rx_words = [(0, 0, 8 * index + 3, index) for index in range(rx_words)]
    records.lms_words = [(ADAPT_FIRST, 0, word, 0, 0, 0, 0, word, word)
                         for word in range(words)]
    return records, [2 * word for word in range(words)]


def test_the_kept_words_of_a_block_see_every_phase():
    records, index = block_records(256, 520)
    blocks = block_phases(records, index)
    assert list(blocks) == [(ADAPT_FIRST, 0)]
    assert len(blocks[(ADAPT_FIRST, 0)]) == 127


def test_sixteen_kept_words_see_every_phase_and_fifteen_do_not():
    records, index = block_records(256, 520)
    blocks = block_phases(records, index, Registers(drop_words=240))
    assert len(blocks[(ADAPT_FIRST, 0)]) == 127

    # The last kept word never reached the logic.
    index[255] = None
    blocks = block_phases(records, index, Registers(drop_words=240))
    assert len(blocks[(ADAPT_FIRST, 0)]) < 127


def test_a_partial_block_is_left_out():
    records = Records()
    records.rx_words = [(0, 0, 8 * index, index) for index in range(200)]
    records.lms_words = [(ADAPT_FIRST, 0, word, 0, 0, 0, 0, word, word)
                         for word in range(40)]
    assert block_phases(records, [2 * word for word in range(40)]) == {}


def words_at(first_bit, count):
    size = RANDOM_BITS.size
    return [sum(int(RANDOM_BITS[(first_bit + 16 * k + i) % size]) << i for i in range(16))
            for k in range(count)]


def test_aligned_words_all_count():
    assert aligned_run(words_at(16 * 5, 30)) == (30, 30)


@pytest.mark.parametrize("slip", [1, 8, 15])
def test_a_slipped_boundary_counts_no_word(slip):
    good, total = aligned_run(words_at(16 * 5 + slip, 30))
    assert total == 30 and good <= 1


def test_no_words_give_no_aligned_word():
    assert aligned_run([]) == (0, 0)


# ------------------------------------------------------------------------------
# Training by the logic from the command line
# ------------------------------------------------------------------------------

SYNTHETIC = ROOT / "tests" / "cases" / "synthetic"


def train_logic(tmp_path, pulse):
    import os
    import subprocess
    env = dict(os.environ, PYTHONPATH=str(ROOT / "model"))
    return subprocess.run(
        [sys.executable, "-m", "coeffshift.train", "--pulse", str(pulse),
         "--strobe", str(SYNTHETIC / "strobe.json"), "--dac", str(SYNTHETIC / "dac.json"),
         "--out", str(tmp_path / "codes.json"), "--logic",
         "--logic-build", str(tmp_path / "logic_build")],
        capture_output=True, text=True, env=env, timeout=600, cwd=tmp_path)


def test_logic_training_writes_the_codes_it_found(tmp_path):
    run = train_logic(tmp_path, SYNTHETIC / "pulse.json")
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert figures["trained_by_logic"] == "1"
    codes = json.loads((tmp_path / "codes.json").read_text(encoding="utf-8"))
    result = json.loads((tmp_path / "logic_build" / "training.json").read_text(encoding="utf-8"))
    assert codes["dly_code"] == result["dly_code"] == int(figures["model_dly_code"])
    for name in ("ep", "en", "op", "on", "el", "ec", "eh"):
        assert codes[f"thr_code_{name}"] == result["codes"][name]
    assert codes["vcal_code"] == result["codes"]["vcal"]
    assert abs(float(figures["model_h1_error_lsb"])) <= 2.0


def test_logic_training_fails_on_a_garbled_pulse(tmp_path):
    garbled = tmp_path / "pulse.json"
    garbled.write_text("{\"ui_s\": 5e-10", encoding="utf-8")
    run = train_logic(tmp_path, garbled)
    assert run.returncode == 2
    assert not (tmp_path / "codes.json").exists()


# ------------------------------------------------------------------------------
# Thresholds of the lane
# ------------------------------------------------------------------------------

def test_lane_levels_equal_the_model_thresholds_word_by_word():
    import numpy as np
    from lanebench import Lane, case_inputs
    from coeffshift.inputs import SLICERS
    from coeffshift.lane import LaneModel

    pulse, strobe, dac = case_inputs(ROOT / "tests" / "cases" / "corner_tt")
    offsets = {"ep": 3e-3, "on": -2e-3}
    lane = Lane(pulse, strobe, dac, offsets)
    model = LaneModel(pulse, dac, offsets)

    # Nodes that Lane.levels passes on to the model
    passed = []
    thresholds = lane.model.thresholds

    def counted(codes, count):
        passed.append(len(codes))
        return thresholds(codes, count)

    lane.model.thresholds = counted
    random = np.random.default_rng(5)
    codes = {name: 128 for name in SLICERS}
    for _ in range(3000):
        # Small and large code steps with long holds between
        if random.random() < 0.02:
            name = SLICERS[random.integers(len(SLICERS))]
            step = int(random.choice([-40, -3, -1, 1, 2, 60]))
            codes[name] = int(np.clip(codes[name] + step, 0, 255))
        expected = {name: value.tolist()
                    for name, value in model.thresholds(dict(codes), 8).items()}
        assert lane.levels(dict(codes)) == expected
        assert lane.model.nodes == model.nodes
    assert 0 < sum(passed) < 3000 * len(SLICERS)
    assert max(passed) > 1


# ------------------------------------------------------------------------------
# Loop-back of the generator's words through the lane
# ------------------------------------------------------------------------------

def loop_lane():
    from lanebench import LAG_BITS, LOOP_AHEAD_BITS, Lane, case_inputs
    from coeffshift.lane import PATTERN
    from coeffshift.prbs import PERIOD

    lane = Lane(*case_inputs(ROOT / "tests" / "cases" / "synthetic"))
    origin = LAG_BITS + LOOP_AHEAD_BITS
    for start in range(origin, origin + 64 * 16, 16):
        lane.feed(sum(int(PATTERN[(start + i) % PERIOD]) << i for i in range(16)))
    return lane


def test_loop_back_of_the_sent_prbs7_equals_the_periodic_samples():
    import numpy as np

    from coeffshift.prbs import PERIOD

    lane = loop_lane()
    for code in (0, 30, 63):
        _, prbs, _, _ = lane.samples(code)
        for first in (3, 200, 517):
            expected = [prbs[(first + j) % PERIOD] for j in range(8)]
            assert np.allclose(lane.loop_samples(code, first), expected, atol=1e-12)


def test_loop_back_decisions_and_one_flip():
    from lanebench import LAG_BITS

    lane = loop_lane()
    lane.pattern = "loopback"
    codes = {name: 128 for name in ("ep", "en", "op", "on", "el", "ec", "eh")}
    clean = [lane.word(codes, 30, 0)[0] for _ in range(40)]

    lane = loop_lane()
    lane.pattern = "loopback"
    shift = lane.samples(30)[0]
    lane.flips = {8 * 21 + LAG_BITS + shift + 5}
    flipped = [lane.word(codes, 30, 0)[0] for _ in range(40)]
    differences = [bin(a ^ b).count("1") for a, b in zip(clean, flipped)]
    assert sum(differences) == 1 and differences[21] == 1


def test_loop_back_past_the_sent_bits_fails():
    lane = loop_lane()
    with pytest.raises(RuntimeError):
        lane.loop_samples(30, lane.loop_origin + len(lane.loop_bits))


# ------------------------------------------------------------------------------
# Counts of run_rtl.py
# ------------------------------------------------------------------------------

def run_rtl_counts(monkeypatch, tmp_path, capsys, entries, tests=None, crashed=0):
    """run_rtl.py's figures and error lines on a checks file of known entries.

    tests counts the cases that ran, every expected one unless told.
    """
    import run_rtl

    tests = run_rtl.EXPECTED_CASES if tests is None else tests

    def simulate(_module, build_dir, environment, testcase=None):
        with open(environment["COEFFSHIFT_CHECKS"], "w", encoding="utf-8") as handle:
            for entry in entries:
                handle.write(json.dumps(entry) + "\n")
        return tests, crashed

    monkeypatch.setattr(run_rtl, "simulate", simulate)
    assert run_rtl.main([str(tmp_path)]) == 0
    output = capsys.readouterr()
    figures = dict(line.split(" = ") for line in output.out.splitlines())
    return {name: float(value) for name, value in figures.items()}, output.err


def check_entry(passed, miss=None):
    entry = {"case": "case", "check": "check", "passed": passed, "detail": ""}
    if miss is not None:
        entry["miss"] = miss
    return entry


def test_run_rtl_counts_a_failing_listed_miss_apart(monkeypatch, tmp_path, capsys):
    entries = [check_entry(True), check_entry(False), check_entry(False, "known"),
               check_entry(True)]
    figures, errors = run_rtl_counts(monkeypatch, tmp_path, capsys, entries)
    assert (figures["failures"], figures["listed_misses"], figures["checks"]) == (1, 1, 4)
    assert "LISTED MISS case: check" in errors


def test_run_rtl_fails_a_listed_miss_that_passes(monkeypatch, tmp_path, capsys):
    entries = [check_entry(True, "known"), check_entry(True)]
    figures, errors = run_rtl_counts(monkeypatch, tmp_path, capsys, entries)
    assert (figures["failures"], figures["listed_misses"]) == (1, 0)
    assert "still listed as a miss" in errors


def test_run_rtl_counts_missing_cases_as_failures(monkeypatch, tmp_path, capsys):
    import run_rtl

    figures, _ = run_rtl_counts(monkeypatch, tmp_path, capsys, [check_entry(True)],
                                tests=run_rtl.EXPECTED_CASES - 2, crashed=1)
    assert figures["failures"] == 3
