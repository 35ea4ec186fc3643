#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_cases.py : synthetic block-run inputs for the model tests
# ------------------------------------------------------------------------------
"""Writes synthetic pulse, strobe and DAC files into one folder a case.

At the design phase the taps are 140 mV (cursor), 40 mV (h1) and 70 mV in
all the others, scaled with the swing. The tail cases add the tail bench's
table at tt (corner_tt/tail.json): tail_none has no post-cursor from h2 on,
and tail_full a tail a r^(k-2) whose a is beyond 127 codes of the table's
LSB at every pole code.
"""

import dataclasses
import json
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent / "model"))

from coeffshift.inputs import SLICERS, load_dac, load_pulse  # noqa: E402
from coeffshift.lane import LaneModel  # noqa: E402
from coeffshift.lms import State  # noqa: E402
from coeffshift.pulse import Pulse  # noqa: E402
from coeffshift.synthetic import pulse_from_taps, record_json  # noqa: E402
from coeffshift.thresholds import Dac  # noqa: E402
from coeffshift.training import Settings, Trace, adapt  # noqa: E402

UI = 500e-12
VDDQ = 1.8
LSB = VDDQ / 600
PEAK = 1.6e-9                   # design phase of the cursor after the bit start

# Taps from k = -2 at a 500 mV swing, V
TAPS = 1e-3 * np.array([1.0, 7.0, 140.0, 40.0, 24.0, 14.0, 9.0, 6.0, 4.0, 3.0, 1.5, 0.5])
FIRST_TAP = -2

# DAC settling as the dac bench measures it at tt
SETTLE = {"settle_tau_s": 83e-9, "settle_up_tail_tau_s": 207e-9, "settle_up_tail_fraction": 0.24,
          "settle_down_tail_tau_s": 79e-9, "settle_down_tail_fraction": 0.0,
          "settle_half_lsb_s": 855e-9}

# Strobe instants: base, step and a gentle bow so that steps differ
STROBE_BASE = PEAK - 270e-12
STROBE_STEP = 9.6e-12


def pulse_record(swing, v_ones=VDDQ):
    record = pulse_from_taps(TAPS * swing / 0.5, FIRST_TAP, UI, PEAK, v_ones, VDDQ,
                             stop=14e-9)
    return record_json(record)


def strobe_record():
    codes = np.arange(64)
    rise = STROBE_BASE + STROBE_STEP * codes + 2e-12 * np.sin(codes / 6.0)
    return {"ui_s": UI, "codes": codes.tolist(),
            "clk_even_rise_s": [round(float(value), 15) for value in rise]}


def dac_record():
    codes = np.arange(256)
    below = LSB * codes + 0.5 * LSB * np.sin(np.pi * codes / 255)
    return {"vddq": VDDQ, "codes": codes.tolist(),
            "threshold_below_vddq_v": [round(float(value), 7) for value in below], **SETTLE}


# Folder, swing and all-ones level of each case
CASES = {
    "synthetic": (0.500, VDDQ),
    "term48": (0.545, VDDQ),
    "term32": (0.444, VDDQ),
    "mid40": (0.500, VDDQ - 0.040),
}


# Tail cases: taps from k = -2 in V, and the mid level of the synthetic case
TAIL_POLE = 0.1096
TAIL_AMPLITUDE = 90e-3
TAIL_CASES = {
    "tail_none": 1e-3 * np.array([1.0, 7.0, 202.0, 40.0]),
    "tail_full": np.concatenate((1e-3 * np.array([1.0, 7.0, 180.0, 40.0]),
                                 TAIL_AMPLITUDE * TAIL_POLE ** np.arange(4))),
}
MID = VDDQ - 0.250


def tail_pulse_record(taps):
    half = float(np.sum(taps))
    return record_json(pulse_from_taps(taps, FIRST_TAP, UI, PEAK, MID + half, VDDQ, stop=14e-9))


def tail_table(name):
    record = json.loads((HERE / "corner_tt" / "tail.json").read_text(encoding="utf-8"))
    record["about"] = f"tail bench at tt, from corner_tt/tail.json, for {name} by tests/cases/make_cases.py"
    return record


# Word-by-word vectors of the update from the presets, for the logic's bench
VECTOR_WORDS = 1088
PRESET = {"h1": 12, "one": 40, "zero": 40, "vref": 83}


def vectors_record(folder):
    pulse = Pulse.from_record(load_pulse(folder / "pulse.json"))
    dac = Dac.from_record(load_dac(folder / "dac.json"))
    settings = Settings()
    state = State.preset(PRESET["h1"], PRESET["one"], PRESET["zero"], PRESET["vref"],
                         settings.registers)
    log = []
    adapt(LaneModel(pulse, dac), PEAK, state, {name: 0 for name in SLICERS}, VECTOR_WORDS,
          settings, Trace(), log=log)
    return {
        "about": "words of the synthetic case at its design phase: data holds the "
                 "decisions e0 o0 e1 o1 ... e7 o7 in time order, errors the low, centre "
                 "and high error decisions of e0 to e7, previous_odd the last odd decision "
                 "of the word before, after the accumulators h1, one, zero and vref after "
                 "the word in units of 2^-fraction_bits LSB",
        "registers": dataclasses.asdict(settings.registers),
        "latency_words": settings.latency_words,
        "preset_codes": PRESET,
        "words": log,
    }


def write(path, record):
    path.write_text(json.dumps(record, separators=(",", ":")) + "\n", encoding="utf-8")


def main():
    for name, (swing, v_ones) in CASES.items():
        folder = HERE / name
        folder.mkdir(exist_ok=True)
        write(folder / "pulse.json", pulse_record(swing, v_ones))
        write(folder / "strobe.json", strobe_record())
        write(folder / "dac.json", dac_record())
    for name, taps in TAIL_CASES.items():
        folder = HERE / name
        folder.mkdir(exist_ok=True)
        write(folder / "pulse.json", tail_pulse_record(taps))
        write(folder / "strobe.json", strobe_record())
        write(folder / "dac.json", dac_record())
        write(folder / "tail.json", tail_table(name))
    write(HERE / "lms_vectors.json", vectors_record(HERE / "synthetic"))


if __name__ == "__main__":
    main()
