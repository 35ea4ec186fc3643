# ------------------------------------------------------------------------------
# test_train.py : coeffshift_ctrl trained on the model of one corner
# ------------------------------------------------------------------------------

import json
import os

import cocotb

from lanebench import Lane, case_inputs
from logic_training import result_record, train


@cocotb.test()
async def train_on_model(dut):
    request = json.loads(os.environ["COEFFSHIFT_TRAIN"])
    pulse, strobe, dac = case_inputs(request["folder"]) if "folder" in request else (None,) * 3
    if "folder" not in request:
        from coeffshift.inputs import load_dac, load_pulse, load_strobe
        from coeffshift.pulse import Pulse
        from coeffshift.thresholds import Dac
        pulse = Pulse.from_record(load_pulse(request["pulse"]))
        strobe = load_strobe(request["strobe"])
        dac = Dac.from_record(load_dac(request["dac"]))
    offsets = request.get("offsets_v") or {}
    lane = Lane(pulse, strobe, dac, offsets, request.get("aperture_s"))
    training = await train(dut, lane)
    record = result_record(training)
    with open(request["result"], "w", encoding="utf-8") as handle:
        json.dump(record, handle)
