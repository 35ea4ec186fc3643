# ------------------------------------------------------------------------------
# test_train.py : coeffshift_ctrl trained on the model of one corner
# ------------------------------------------------------------------------------

import json
import os

import cocotb

from coeffshift.inputs import load_dac, load_pulse, load_strobe
from coeffshift.pulse import Pulse
from coeffshift.tail import load_table
from coeffshift.thresholds import Dac

from lanebench import Lane
from logic_training import result_record, train


@cocotb.test()
async def train_on_model(dut):
    request = json.loads(os.environ["COEFFSHIFT_TRAIN"])
    pulse = Pulse.from_record(load_pulse(request["pulse"]))
    strobe = load_strobe(request["strobe"])
    dac = Dac.from_record(load_dac(request["dac"]))
    tail = load_table(request["tail"]) if request.get("tail") else None
    lane = Lane(pulse, strobe, dac, request["offsets_v"], request["aperture_s"], tail=tail)
    training = await train(dut, lane)
    with open(request["result"], "w", encoding="utf-8") as handle:
        json.dump(result_record(training), handle)
