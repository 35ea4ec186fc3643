# ------------------------------------------------------------------------------
# logic.py : training by coeffshift_ctrl in Icarus on the model lane
# ------------------------------------------------------------------------------
"""The same training as training.train, run by the RTL.

The cocotb bench in tb/ predicts every slicer decision from the codes that
coeffshift_ctrl drives, and the result comes back as a training.Result so
that every figure is computed as for the model's own training.
"""

import json
import os
import pathlib
import sys

import numpy as np

from .inputs import SLICERS
from .lms import State
from .tail_lms import TailRegisters
from .training import Result, Scan, Trace, TrainingError, instant

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent


def run(pulse_path, strobe_path, dac_path, strobe, offsets_v, build_dir, tail_path=None):
    """Runs the RTL training and returns its result record.

    With tail_path, the tail bench's tail.json, the bench trains the tail
    too and predicts every decision with it.
    """
    sys.path.insert(0, str(ROOT / "tb"))
    from simulate import simulate

    build_dir = pathlib.Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    result_path = build_dir / "training.json"
    if result_path.exists():
        result_path.unlink()
    request = {
        "pulse": str(pathlib.Path(pulse_path).resolve()),
        "strobe": str(pathlib.Path(strobe_path).resolve()),
        "dac": str(pathlib.Path(dac_path).resolve()),
        "aperture_s": strobe.aperture,
        "offsets_v": offsets_v or {},
        "result": str(result_path),
    }
    if tail_path is not None:
        request["tail"] = str(pathlib.Path(tail_path).resolve())
    try:
        tests, failed = simulate("test_train", build_dir, {"COEFFSHIFT_TRAIN": json.dumps(request)})
    except Exception as error:
        raise TrainingError(f"the logic's training did not run: {error}") from error
    if tests != 1 or failed or not result_path.exists():
        raise TrainingError(f"the logic's training did not finish (see {build_dir})")
    with open(result_path, encoding="utf-8") as handle:
        return json.load(handle)


def result(record, pulse, strobe, settings, tail=None):
    """training.Result from the logic's record.

    With `tail`, the table the logic trained on, the record must hold the
    trained tail_code and pole_code. The tail's accumulator and pole code
    after each adapted word may follow h1, one, zero and vref in each trace
    entry, or come as tail_trace, one [amp, pole] a word.
    """
    status = record["status"]
    if not status["train_done"]:
        raise TrainingError(f"the logic ended training without train_done: {status}")
    h1, one, zero, vref = record["accumulators"]
    state = State(h1, one, zero, vref, settings.registers)

    trace = Trace()
    for entry in record["trace"]:
        if len(entry) not in (4, 6):
            raise TrainingError(f"a trace entry of the logic holds {len(entry)} values")
        h1_value, one_value, zero_value, vref_value = entry[:4]
        trace.h1.append(h1_value)
        trace.one.append(one_value)
        trace.zero.append(zero_value)
        trace.vref.append(vref_value)
        trace.kept.append(0)
        if len(entry) == 6:
            trace.amp.append(entry[4])
            trace.pole.append(entry[5])
    for amp, pole in record.get("tail_trace", []):
        trace.amp.append(amp)
        trace.pole.append(pole)
    if trace.amp and len(trace.amp) != len(trace.h1):
        raise TrainingError(f"the logic's record holds {len(trace.amp)} tail entries for "
                            f"{len(trace.h1)} adapted words")
    trace.search = record.get("search_start")
    trace.last = record.get("last_start")

    code = record["dly_code"]
    when = instant(strobe, code)
    shift, tau = pulse.cursor(when)
    first = record["first_window"]
    window = tuple(record["window"])
    scans = [Scan(np.zeros(0, dtype=int), (first[0], first[0] + first[1] - 1),
                  (2 * first[0] + first[1] - 1) // 2),
             Scan(np.zeros(0, dtype=int), window, code)]
    codes = {name: record["codes"][name] for name in SLICERS}
    trained = Result(state, record["trims"], record["cal_failed"], code, when, shift, tau, scans,
                     trace, record["first_words"], record["h1_preset"], codes)
    if tail is not None:
        if "tail_code" not in record or "pole_code" not in record:
            raise TrainingError("the logic's record holds no tail_code and pole_code")
        trained.tail_code = int(record["tail_code"])
        trained.pole_code = int(record["pole_code"])
        trained.tail_table = tail
        trained.tail_registers = settings.tail or TailRegisters()
    return trained
