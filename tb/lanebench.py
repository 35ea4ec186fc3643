# ------------------------------------------------------------------------------
# lanebench.py : the model lane around coeffshift_ctrl in cocotb
# ------------------------------------------------------------------------------
"""Slicer decisions predicted from the codes that the logic drives.

Every rx word is decided in Python from the thr codes, vcal_code, cal_en
and dly_code of the clk cycle in which its rx_clk edge falls, delayed by
the deserialisers' pipeline of two rx words, so every loop closes through
the real rx_clk domain, packer and FIFO. The codes change only on clk, so
both rx words of a cycle are decided at once, and the Verilog wrapper puts
them out on their own rx_clk edges. The threshold nodes settle after every
code change as the DAC run measured.
"""

import collections
import pathlib
from dataclasses import dataclass, field

import numpy as np
from cocotb.handle import Immediate
from cocotb.triggers import FallingEdge, RisingEdge

from coeffshift.inputs import SLICERS, load_dac, load_pulse, load_strobe
from coeffshift.lane import PATTERN, LaneModel
from coeffshift.lms import Registers, State, adapt_word, case_of
from coeffshift.prbs import PERIOD
from coeffshift.pulse import Pulse
from coeffshift.tail import load_table
from coeffshift.tail_lms import TailRegisters, TailState, adapt_word_tail
from coeffshift.thresholds import Dac
from coeffshift.training import instant

# ------------------------------------------------------------------------------
# Clocks, phases and patterns
# ------------------------------------------------------------------------------

LAG_BITS = 3                    # receiver slot 0 samples DQ bit 3 at shift 0

IDLE, CALIBRATE, SCAN_PRESET, ALIGN_SCANNED, ADAPT_FIRST = 0, 1, 2, 3, 4
SCAN_ADAPTED, ADAPT_SECOND, ALIGN_TRAINED, RUN, FAILED = 5, 6, 7, 8, 9
SEARCH, ADAPT_LAST = 10, 11
PHASE_NAMES = ("idle", "calibrate", "scan at preset", "align after scan", "first adaptation",
               "scan after adaptation", "second adaptation", "align after training", "run",
               "failed", "pole search", "last adaptation")
ADAPTING = (ADAPT_FIRST, ADAPT_SECOND, SEARCH, ADAPT_LAST)

# The second adaptation, the search and the last adaptation are one run of
# the LMS, with no restart between them.
LMS_RUN = {ADAPT_FIRST: ADAPT_FIRST, ADAPT_SECOND: ADAPT_SECOND, SEARCH: ADAPT_SECOND,
           ADAPT_LAST: ADAPT_SECOND}

# TAIL register with the tail training off and its other fields at reset
TAIL = 0x2C
TAIL_OFF = TailRegisters(enabled=False).register_words[0]

ALIGN_PATTERN = 0x00FF
ALIGN_BITS = np.array([(ALIGN_PATTERN >> i) & 1 for i in range(16)], dtype=np.uint8)
RANDOM_BITS = np.random.default_rng(7).integers(0, 2, 2048).astype(np.uint8)
FRACTION = Registers().fraction_bits

# STATUS register and its fields
STATUS = 0x01
STATUS_FIELDS = (("phase", 0, 4), ("train_done", 4, 1), ("cal_fail", 5, 1),
                 ("scan_failed", 6, 1), ("align_flag", 7, 1), ("timed_out", 8, 1),
                 ("align_locked", 9, 1), ("preset_index", 10, 1), ("overflow", 11, 1),
                 ("out_of_range", 12, 1), ("saturated", 13, 1), ("prbs_locked", 14, 1),
                 ("search_timed_out", 15, 1))

# Second monitor word, fields from the top bit down
PATTERN_FIELDS = (("train_fail", 5), ("pattern_valid", 1), ("pattern", 16))


# Monitor word of coeffshift_ctrl_bench.sv, fields from the top bit down
PROBE_FIELDS = (("phase", 4), ("valid", 1), ("word_valid", 1), ("lms_enable", 1), ("apply", 1),
                ("case_index", 2), ("word_in_block", 10), ("previous_odd", 1), ("h1", 11),
                ("one", 14), ("zero", 14), ("vref", 13), ("errors", 24), ("data", 16),
                ("word", 16), ("cal_en", 1), ("dly_code", 6), ("codes", 64), ("reg_addr", 6),
                ("reg_rdata", 16), ("train_done", 1), ("cal_fail", 1), ("prbs_errors", 16),
                ("tail_code", 7), ("pole_code", 3), ("tag", 2), ("front_valid", 1),
                ("tail_applied", 1), ("pole", 3), ("amp", 16))


def probe_slices(fields):
    slices = {}
    position = 0
    for name, width in fields:
        slices[name] = slice(position, position + width)
        position += width
    return slices, position


PROBE, PROBE_BITS = probe_slices(PROBE_FIELDS)
PATTERN_PROBE, _ = probe_slices(PATTERN_FIELDS)

# Sent bits a loop-back keeps ahead of the lane's decisions
LOOP_AHEAD_BITS = 96


def case_inputs(folder):
    folder = pathlib.Path(folder)
    return (Pulse.from_record(load_pulse(folder / "pulse.json")),
            load_strobe(folder / "strobe.json"),
            Dac.from_record(load_dac(folder / "dac.json")))


def signed(value, bits):
    return value - (1 << bits) if value >> (bits - 1) else value


def unpack_trims(value):
    return {name: signed((value >> (5 * index)) & 0x1F, 5) for index, name in enumerate(SLICERS)}


def unpack_codes(value):
    codes = {name: (value >> (8 * index)) & 0xFF for index, name in enumerate(SLICERS)}
    codes["vcal"] = (value >> 56) & 0xFF
    return codes


# ------------------------------------------------------------------------------
# Lane
# ------------------------------------------------------------------------------

class Lane:
    """Decisions of the seven slicers for consecutive rx words.

    With a tail table (tail.json of the tail bench) every comparator sees
    y(n) - A x_t(n), x_t(n) = d(n-2) + r x_t(n-1) over the lane's own data
    decisions, A = tail_code LSB_t[pole] g_t and r = r[pole]. g_t is 1 until
    the comparators' tail pair is measured.
    """

    TAIL_WEIGHT = 1.0

    def __init__(self, pulse, strobe, dac, offsets_v=None, aperture=None, noise_v=0.0, seed=1,
                 tail=None):
        self.pulse = pulse
        self.strobe = strobe
        self.dac = dac
        self.model = LaneModel(pulse, dac, offsets_v)
        self.aperture = strobe.aperture if aperture is None else aperture
        self.vcal = [dac.volts(code) for code in range(256)]
        self.noise_v = noise_v
        self.random = np.random.default_rng(seed)
        self.wide_eye = False
        self.timing = {}
        self.pattern = "prbs"
        self.previous = 0
        self.slot = 0
        self.ties = {name: False for name in SLICERS}
        self.loop_bits = []
        self.loop_origin = None
        self.taps = {}
        self.flips = set()
        self.tail = tail
        self.tail_x = 0.0
        self.tail_decisions = [0, 0]        # d(n-2), d(n-1)

    @classmethod
    def from_case(cls, folder, *args, **options):
        """A lane on a case folder's inputs, with its tail.json if it holds one."""
        folder = pathlib.Path(folder)
        pulse, strobe, dac = case_inputs(folder)
        table = folder / "tail.json"
        tail = load_table(table) if table.exists() else None
        return cls(pulse, strobe, dac, *args, tail=tail, **options)

    def tail_weights(self, tail_code, pole_code):
        """(A in volts, r) of the tail at the comparators."""
        if self.tail is None:
            return 0.0, 0.0
        return (tail_code * self.tail["lsb_v"][pole_code] * self.TAIL_WEIGHT,
                self.tail["r"][pole_code])

    def tail_step(self, r):
        """x_t of the next bit, from the decisions before it."""
        self.tail_x = self.tail_decisions[0] + r * self.tail_x
        return self.tail_x

    def decided(self, bit):
        self.tail_decisions = [self.tail_decisions[1], 1 if bit else -1]

    def levels(self, codes):
        """Threshold of every slicer at each bit of the next word, as lists.

        LaneModel.thresholds leaves a settled node that keeps its code
        untouched and returns its DAC level plus offset at every bit, so such
        nodes are taken here and only the others go through it.
        """
        nodes = self.model.nodes
        offsets = self.model.offsets
        levels = {}
        moving = {}
        for name in SLICERS:
            code = codes[name]
            node = nodes.get(name)
            if node is not None and node[0] == code:
                _, main, up, down = node
                target = self.vcal[code]
                if (main == target and up[0] == up[1] == up[2]
                        and down[0] == down[1] == down[2]):
                    levels[name] = [float(target + offsets[name])] * 8
                    continue
            moving[name] = code
        if moving:
            for name, level in self.model.thresholds(moving, 8).items():
                levels[name] = level.tolist()
        return levels

    def samples(self, code):
        """(shift, y of PRBS7, y of the alignment pattern, y of random data) at dly_code."""
        if code not in self.timing:
            shift, tau = self.pulse.cursor(instant(self.strobe, code, self.aperture))
            self.timing[code] = (
                shift,
                self.pulse.samples(PATTERN, tau, periodic=True).tolist(),
                self.pulse.samples(ALIGN_BITS, tau, periodic=True).tolist(),
                self.pulse.samples(RANDOM_BITS, tau, periodic=True).tolist(),
            )
        return self.timing[code]

    def word(self, codes, dly_code, cal_en, tail_code=0, pole_code=0):
        """(rx_data, rx_err, DQ index of bit 0) of the next rx word."""
        shift, prbs, align, random = self.samples(dly_code)
        first = self.slot + LAG_BITS + shift
        levels = self.levels(codes)
        amplitude, r = self.tail_weights(tail_code, pole_code)
        if cal_en:
            return self.calibration_word(codes, levels, first, amplitude, r)
        if self.pattern == "decisions":
            return self.random_word(first)
        if self.pattern == "ideal":
            return self.ideal_word(first)
        if self.pattern == "stuck":
            return self.stuck_word(first)
        if self.pattern == "loopback":
            inputs = self.loop_samples(dly_code, first)
        elif self.pattern == "align":
            inputs = [align[(first + j) % 16] for j in range(8)]
        elif self.pattern == "random":
            inputs = [random[(first + j) % RANDOM_BITS.size] for j in range(8)]
        else:
            inputs = [prbs[(first + j) % PERIOD] for j in range(8)]
        if self.noise_v > 0:
            inputs = (np.asarray(inputs) + self.random.normal(0, self.noise_v, 8)).tolist()

        ep, en, op, on = (levels[name] for name in ("ep", "en", "op", "on"))
        low, centre, high = (levels[name] for name in ("el", "ec", "eh"))
        data = 0
        errors = 0
        previous = self.previous
        for j, y in enumerate(inputs):
            if self.tail is not None:
                y -= amplitude * self.tail_step(r)
            if j % 2 == 0:
                bit = y > (ep[j] if previous else en[j])
                triplet = (y > low[j]) | (y > centre[j]) << 1 | (y > high[j]) << 2
                errors |= triplet << (3 * (j // 2))
            else:
                bit = y > (op[j] if previous else on[j])
            previous = int(bit)
            self.decided(previous)
            data |= previous << j
        self.previous = previous
        self.slot += 8
        for j in range(8):
            if first + j in self.flips:
                data ^= 1 << j
        return data, errors, first

    # --------------------------------------------------------------------------
    # Loop-back of the logic's generator
    # --------------------------------------------------------------------------

    def feed(self, word):
        """Appends a 16-bit word of the generator, bit 0 first, to the sent bits.

        The first word fed is sent from LOOP_AHEAD_BITS past the next
        decided bit, so the decisions never run past the sent bits.
        """
        if self.loop_origin is None:
            self.loop_origin = self.slot + LAG_BITS + LOOP_AHEAD_BITS
        self.loop_bits.extend((word >> i) & 1 for i in range(16))

    def loop_bit(self, index):
        """Sent bit at DQ index `index`: PRBS7 before the loop-back starts."""
        if self.loop_origin is None or index < self.loop_origin:
            return int(PATTERN[index % PERIOD])
        position = index - self.loop_origin
        if position >= len(self.loop_bits):
            raise RuntimeError(f"loop-back bit {position} decided before the logic sent it")
        return self.loop_bits[position]

    def loop_samples(self, dly_code, first):
        """y at the eight bits from DQ index `first`, over every cursor of the pulse."""
        if dly_code not in self.taps:
            _, tau = self.pulse.cursor(instant(self.strobe, dly_code, self.aperture))
            self.taps[dly_code] = self.pulse.taps(tau)
        cursors, taps = self.taps[dly_code]
        inputs = []
        for j in range(8):
            symbols = np.array([2 * self.loop_bit(first + j - k) - 1 for k in cursors.tolist()])
            inputs.append(float(self.pulse.mid + np.dot(taps, symbols)))
        return inputs

    def random_word(self, first):
        """Random decisions, each error triplet ordered as the three slicers are.

        With wide_eye every even one lies above all three error slicers and
        every even zero below them, as for a swing beyond the levels' range.
        """
        data = int(self.random.integers(0, 256))
        triplets = self.random.integers(0, 4, 4)
        if self.wide_eye:
            triplets = np.array([0 if data >> (2 * i) & 1 else 3 for i in range(4)])
        errors = 0
        for i, level in enumerate(triplets.tolist()):
            errors |= (0b111, 0b011, 0b001, 0b000)[level] << (3 * i)
        return self.given_word(data, errors, first)

    def stuck_word(self, first):
        """Every decision of every slicer at one, as from a stuck path."""
        return self.given_word(0xFF, 0xFFF, first)

    def given_word(self, data, errors, first):
        for j in range(8):
            self.decided(data >> j & 1)
        self.previous = data >> 7
        self.slot += 8
        return data, errors, first

    def ideal_word(self, first):
        """The sent PRBS7 bits as decisions, whatever the codes."""
        data = 0
        for j in range(8):
            data |= int(PATTERN[(first + j) % PERIOD]) << j
        return self.given_word(data, 0, first)

    def calibration_word(self, codes, levels, first, amplitude=0.0, r=0.0):
        """Every slicer on VCAL, which holds its code through calibration. A
        slicer exactly at its threshold alternates its decisions, as a real
        one at that tie reads ones half the time. A tail code left on would
        move every comparator's input by A x_t."""
        vcal = self.vcal[codes["vcal"]]
        seen = vcal

        def decide(name, j):
            level = levels[name][j]
            if seen == level:
                self.ties[name] = not self.ties[name]
                return int(self.ties[name])
            return int(seen > level)

        data = 0
        errors = 0
        previous = self.previous
        for j in range(8):
            if self.tail is not None:
                seen = vcal - amplitude * self.tail_step(r)
            if j % 2 == 0:
                previous = decide("ep" if previous else "en", j)
                errors |= (decide("el", j) | decide("ec", j) << 1
                           | decide("eh", j) << 2) << (3 * (j // 2))
            else:
                previous = decide("op" if previous else "on", j)
            self.decided(previous)
            data |= previous << j
        self.previous = previous
        self.slot += 8
        return data, errors, first

    def sent_bit(self, index):
        if self.pattern == "loopback":
            return self.loop_bit(index)
        if self.pattern == "random":
            return int(RANDOM_BITS[index % RANDOM_BITS.size])
        if self.pattern == "align":
            return int(ALIGN_BITS[index % 16])
        return int(PATTERN[index % PERIOD])


# ------------------------------------------------------------------------------
# Records of one run
# ------------------------------------------------------------------------------

@dataclass
class Records:
    rx_words: list = field(default_factory=list)        # (data, errors, first, cycle,
                                                        #  tail_code, pole_code, (el, eh))
    physical: list = field(default_factory=list)        # (data, errors, cycle)
    lms_words: list = field(default_factory=list)       # (phase, case, word, previous, data,
                                                        #  errors, tag, cycle, physical index)
    lms_before_list: list = field(default_factory=list) # accumulators before each update
    lms_after_list: list = field(default_factory=list)  # and after it
    tail_before_list: list = field(default_factory=list)  # (amp, pole) at each LMS start
    pole_after_list: list = field(default_factory=list)   # pole after each word's front end
    amp_after_list: list = field(default_factory=list)    # amplitude after each word
    run_trims: list = field(default_factory=list)       # (cycle, trims) at each adaptation
    tail_in_calibration: int = 0                        # cycles with cal_en and a tail code
    cal_en_cycles: int = 0                              # cycles with cal_en
    case_switch: list = field(default_factory=list)     # cycles of case changes
    output_words: list = field(default_factory=list)    # (phase, word, cycle)
    phase_log: list = field(default_factory=list)       # (cycle, phase)
    phase_exit: dict = field(default_factory=dict)      # phase -> snapshot at its end


class Bench:
    """Clocks, reset, the lane and the monitors around one DUT.

    The clocks run in coeffshift_ctrl_bench.sv, and Python acts once a clk
    cycle, at the falling edge of clk: it reads the monitor word, drives the
    register port and writes the next two rx words.
    """

    def __init__(self, top, lane, align_sent=True):
        self.top = top
        self.dut = top.ctrl
        self.lane = lane
        self.align_sent = align_sent
        self.records = Records()
        self.cycle = 0
        self.phase = IDLE
        self.run_pattern = "prbs"
        self.rx_running = True
        self.probe = ""
        self.writes = collections.deque()
        self.writing = False
        self.reads = collections.deque()
        self.reading = None
        self.read_values = []
        self.last_case = 0
        self.update_pending = False
        self.pole_pending = False
        self.amp_pending = False
        self.random_decisions = False
        self.first_update = True
        self.falling = FallingEdge(top.clk)
        self.align_missing = set()
        self.phase_noise = {}
        self.noise_v = lane.noise_v
        self.loopback = False
        self.pattern_words = []
        self.phase_pattern = {}

    # --------------------------------------------------------------------------
    # Start-up
    # --------------------------------------------------------------------------

    async def start(self, reset_cycles=8):
        """Reset from the next rising edge of clk for `reset_cycles` cycles."""
        top = self.top
        top.rst_n.value = Immediate(0)
        top.rx_next.value = Immediate(0)
        top.rx_run.value = Immediate(1)
        top.reg_addr.value = Immediate(STATUS)
        top.reg_wdata.value = Immediate(0)
        top.reg_we.value = Immediate(0)
        await self.falling
        rising = RisingEdge(top.clk)
        for _ in range(reset_cycles + 1):
            await rising
        top.rst_n.value = 1

    def write(self, address, value):
        """Queues a register write, made on the next clk cycles of run()."""
        self.writes.append((address, value))

    def read(self, address):
        """Queues a register read, whose value run() appends to read_values."""
        self.reads.append(address)

    def stop_rx_clock(self):
        """Stops rx_clk after its next rising edge."""
        self.top.rx_run.value = Immediate(0)
        self.rx_running = False

    # --------------------------------------------------------------------------
    # The monitors and the lane, once a clk cycle
    # --------------------------------------------------------------------------

    async def run(self, cycles, until=None):
        """Runs up to `cycles` clk cycles, or until `until(bench)` is true."""
        top = self.top
        probe = top.probe
        rx_next = top.rx_next
        lane = self.lane
        rx_words = self.records.rx_words
        falling = self.falling
        codes_field, cal_field, dly_field = PROBE["codes"], PROBE["cal_en"], PROBE["dly_code"]
        tail_field, pole_field = PROBE["tail_code"], PROBE["pole_code"]
        end = self.cycle + cycles
        while self.cycle < end:
            await falling
            text = self.probe = str(probe.value)
            self.monitor(text)
            if self.loopback:
                self.take_pattern()

            # Lane: the codes of this cycle decide the two rx words that the
            # packer takes on the third and fourth rx_clk edges from now
            if self.rx_running:
                codes = unpack_codes(int(text[codes_field], 2))
                cal_en = int(text[cal_field])
                dly_code = int(text[dly_field], 2)
                tail_code = int(text[tail_field], 2)
                pole_code = int(text[pole_field], 2)
                tag = self.cycle - 1
                first = lane.word(codes, dly_code, cal_en, tail_code, pole_code)
                second = lane.word(codes, dly_code, cal_en, tail_code, pole_code)
                error_codes = (codes["el"], codes["eh"])
                rx_words.append(first + (tag, tail_code, pole_code, error_codes))
                rx_words.append(second + (tag, tail_code, pole_code, error_codes))
                rx_next.value = Immediate(first[0] | first[1] << 8
                                          | second[0] << 20 | second[1] << 28)
            if until is not None and until(self):
                return True
        return False

    def field(self, name):
        """Unsigned value of a field of the monitor word."""
        return int(self.probe[PROBE[name]], 2)

    def pattern_field(self, name):
        """Unsigned value of a field of the second monitor word, None if undriven."""
        text = str(self.top.probe_pattern.value)[PATTERN_PROBE[name]]
        return int(text, 2) if set(text) <= {"0", "1"} else None

    def take_pattern(self):
        """The generator's word of this cycle, to the lane and the record."""
        text = str(self.top.probe_pattern.value)
        if text[PATTERN_PROBE["pattern_valid"]] != "1":
            return
        word = int(text[PATTERN_PROBE["pattern"]], 2)
        self.pattern_words.append(word)
        self.lane.feed(word)

    def monitor(self, text):
        top = self.top
        records = self.records
        self.cycle += 1

        # Register writes and reads, one a cycle. reg_addr rests on STATUS.
        if self.writing:
            top.reg_we.value = Immediate(0)
            top.reg_addr.value = Immediate(STATUS)
            self.writing = False
        elif self.reading is not None:
            self.read_values.append((self.reading, self.field("reg_rdata")))
            top.reg_addr.value = Immediate(STATUS)
            self.reading = None
        elif self.writes:
            address, value = self.writes.popleft()
            top.reg_addr.value = Immediate(address)
            top.reg_wdata.value = Immediate(value)
            top.reg_we.value = Immediate(1)
            self.writing = True
        elif self.reads:
            self.reading = self.reads.popleft()
            top.reg_addr.value = Immediate(self.reading)

        phase = int(text[PROBE["phase"]], 2)
        if phase != self.phase:
            records.phase_exit[self.phase] = self.snapshot()
            records.phase_log.append((self.cycle, phase))
            self.phase = phase
            if phase in (ADAPT_FIRST, ADAPT_SECOND):
                self.last_case = 0
                self.first_update = True
                records.run_trims.append((self.cycle,
                                          unpack_trims(self.dut.train.trims.value.to_unsigned())))
            self.lane.noise_v = self.phase_noise.get(phase, self.noise_v)
        if phase in self.phase_pattern:
            self.lane.pattern = self.phase_pattern[phase]
        elif phase in ADAPTING and self.random_decisions:
            self.lane.pattern = "decisions"
        elif phase in (SCAN_PRESET, SCAN_ADAPTED) and self.random_decisions:
            self.lane.pattern = "ideal"
        elif phase in (ALIGN_SCANNED, ALIGN_TRAINED):
            sent = self.align_sent and phase not in self.align_missing
            self.lane.pattern = "align" if sent else "prbs"
        elif phase == RUN:
            self.lane.pattern = self.run_pattern
        else:
            self.lane.pattern = "prbs"

        if text[PROBE["word_valid"]] == "1":
            records.output_words.append((phase, self.field("word"), self.cycle))

        if text[PROBE["cal_en"]] == "1":
            records.cal_en_cycles += 1
            if self.field("tail_code") != 0:
                records.tail_in_calibration += 1

        self.watch_updates(text)
        if text[PROBE["valid"]] != "1":
            return
        data = self.field("data")
        errors = self.field("errors")
        records.physical.append((data, errors, self.cycle))
        if text[PROBE["lms_enable"]] == "1":
            case = self.field("case_index")
            if case != self.last_case:
                records.case_switch.append(self.cycle)
                self.last_case = case
            records.lms_words.append((phase, case, self.field("word_in_block"),
                                      int(text[PROBE["previous_odd"]]), data, errors,
                                      self.field("tag"), self.cycle,
                                      len(records.physical) - 1))

    def accumulators(self):
        return (self.field("h1"), signed(self.field("one"), 14), signed(self.field("zero"), 14),
                self.field("vref"))

    def watch_updates(self, text):
        """Accumulators before and after each word's update, which lands
        at the end of the cycle in which apply is high, the pole after the
        tail's front end and the amplitude after its last stage."""
        records = self.records
        if self.update_pending:
            records.lms_after_list.append(self.accumulators())
            self.update_pending = False
        if self.pole_pending:
            records.pole_after_list.append(self.field("pole"))
            self.pole_pending = False
        if self.amp_pending:
            records.amp_after_list.append(self.field("amp"))
            self.amp_pending = False
        if text[PROBE["apply"]] == "1":
            # A word starts from the state the word before left, so the state
            # is read before an update only at the start of an adaptation.
            if self.first_update:
                records.lms_before_list.append(self.accumulators())
                records.tail_before_list.append((self.field("amp"), self.field("pole")))
                self.first_update = False
            else:
                records.lms_before_list.append(None)
            self.update_pending = True
        self.pole_pending = text[PROBE["front_valid"]] == "1"
        self.amp_pending = text[PROBE["tail_applied"]] == "1"

    def snapshot(self):
        train = self.dut.train
        return {
            "cycle": self.cycle,
            "accumulators": self.accumulators(),
            "trims": unpack_trims(train.trims.value.to_unsigned()),
            "cal_failed": train.cal_failed.value.to_unsigned(),
            "dly_code": train.dly_code.value.to_unsigned(),
            "window": (train.window_start.value.to_unsigned(),
                       train.window_codes.value.to_unsigned()),
            "preset_index": int(train.preset_index.value),
            "codes": unpack_codes(self.field("codes")),
            "tail_code": self.field("tail_code"),
            "pole_code": self.field("pole_code"),
            "amp": self.field("amp"),
        }

    def prbs_errors(self):
        return self.field("prbs_errors")

    def status(self):
        """The fields of the STATUS register, read on reg_rdata, and the ports."""
        if self.writing or self.reading is not None or self.writes or self.reads:
            raise RuntimeError("STATUS read while a register access is under way")
        if self.field("reg_addr") != STATUS:
            raise RuntimeError("reg_addr is off STATUS")
        value = self.field("reg_rdata")
        fields = {name: (value >> low) & ((1 << width) - 1) for name, low, width in STATUS_FIELDS}
        fields["train_done_port"] = self.field("train_done")
        fields["cal_fail_port"] = self.field("cal_fail")
        fields["prbs_errors"] = self.field("prbs_errors")
        return fields

    def train_fail(self):
        """The train_fail port: alignment, scan, calibration, word time-out from bit 0."""
        return self.pattern_field("train_fail")


# ------------------------------------------------------------------------------
# Checks on the records
# ------------------------------------------------------------------------------

def pair(first, second):
    return (first[0] | second[0] << 8, first[1] | second[1] << 12)


def match_physical(records):
    """Position in rx_words of the first rx word of each physical word, or a reason.

    Words that left the FIFO before the first recorded rx word get None. The
    packer's pairing is found from sixteen words in a row, and every later
    word must be the next pair in order.
    """
    rx = records.rx_words
    physical = records.physical
    if len(physical) < 32:
        return None, f"only {len(physical)} words reached the logic"
    found = None
    for skip in range(8):
        for start in range(min(len(rx) - 32, 64)):
            if all(pair(rx[start + 2 * k], rx[start + 2 * k + 1]) == physical[skip + k][:2]
                   for k in range(16)):
                found = (skip, start)
                break
        if found:
            break
    if found is None:
        return None, "no run of rx words matches the first words out of the FIFO"
    skip, start = found
    index = [None] * skip
    for k, word in enumerate(physical[skip:]):
        position = start + 2 * k
        if position + 1 >= len(rx):
            break
        if pair(rx[position], rx[position + 1]) != word[:2]:
            return None, f"word {skip + k} out of the FIFO is not the next rx pair"
        index.append(position)
    return index, None


def replay(records, registers=None, tail_registers=None):
    """Accumulators of lms.py and tail_lms.py after each word that the logic adapted on.

    Returns (words compared, mismatches, first mismatch text). The Python
    state starts from the logic's own state at each start of the LMS and
    takes the logic's state again after a mismatch. With tail_registers the
    tail's amplitude and pole are compared too, each word with the data of
    the adapted word before it.
    """
    registers = registers or Registers()
    words = records.lms_words
    before = records.lms_before_list
    after = records.lms_after_list
    if not (len(words) == len(before) == len(after)):
        return 0, 1, (f"{len(words)} adapted words, {len(before)} updates started and "
                      f"{len(after)} ended")
    tail_before = records.tail_before_list
    poles = records.pole_after_list
    amps = records.amp_after_list
    if tail_registers is not None and not (len(words) == len(poles) == len(amps)):
        return 0, 1, (f"{len(words)} adapted words, {len(poles)} tail front-end words and "
                      f"{len(amps)} amplitude updates")
    compared = 0
    mismatches = 0
    first = None
    state = None
    tail = None
    current = None
    count = 0
    starts = 0
    previous_data = 0
    for number, entry in enumerate(words):
        phase, case, word_in_block, previous, data, errors, tag = entry[:7]
        if LMS_RUN[phase] != current:
            current = LMS_RUN[phase]
            if before[number] is None:
                return compared, mismatches + 1, f"no state read before {PHASE_NAMES[phase]}"
            state = State(*before[number], registers)
            if tail_registers is not None:
                amp, pole = tail_before[starts]
                tail = TailState(amp=amp, pole=pole, registers=tail_registers)
            starts += 1
            count = 0
        expected = case_of(count, registers)
        if (case, word_in_block) != expected:
            mismatches += 1
            if first is None:
                first = (f"word {count} of {PHASE_NAMES[phase]}: case {case} word "
                         f"{word_in_block}, lms.py has case {expected[0]} word {expected[1]}")
        bits = [(data >> i) & 1 for i in range(16)]
        triplets = [((errors >> 3 * i) & 1, (errors >> (3 * i + 1)) & 1,
                     (errors >> (3 * i + 2)) & 1) for i in range(8)]
        if tail_registers is None:
            adapt_word(state, case, word_in_block, bits, triplets, previous)
            model = (state.h1, state.one, state.zero, state.vref)
            logic = tuple(after[number])
        else:
            adapt_word_tail(state, tail, tag, case, word_in_block, bits, triplets, previous,
                            previous_data)
            model = (state.h1, state.one, state.zero, state.vref, tail.amp, tail.pole)
            logic = tuple(after[number]) + (amps[number], poles[number])
        previous_data = data
        compared += 1
        if logic != model:
            mismatches += 1
            if first is None:
                first = (f"word {count} of {PHASE_NAMES[phase]}: logic {logic}, "
                         f"model {model}")
            state = State(*logic[:4], registers)
            if tail is not None:
                tail.amp, tail.pole = logic[4:]
        count += 1
    return compared, mismatches, first


def block_phases(records, index, registers=None):
    """PRBS7 phases of the even bits kept in each case block of the adaptations."""
    registers = registers or Registers()
    rx = records.rx_words
    blocks = collections.defaultdict(set)
    counts = collections.Counter()
    for phase, _, word_in_block, _, _, _, _, _, physical in records.lms_words:
        run = LMS_RUN[phase]
        block = counts[run] // registers.block_words
        counts[run] += 1
        if (word_in_block < registers.drop_words or physical >= len(index)
                or index[physical] is None):
            continue
        position = index[physical]
        for half in (0, 1):
            first = rx[position + half][2]
            for j in range(0, 8, 2):
                blocks[(run, block)].add((first + j) % PERIOD)
    full = {key: value for key, value in blocks.items()
            if counts[key[0]] >= (key[1] + 1) * registers.block_words}
    return full


def error_offsets(records, index):
    """(run, word of the run, tag, offset) of every adapted word, the offset
    in force read from its el and eh codes less their trims, None where a
    code saturates or the word is not traced, and "mixed" where its two rx
    words saw different offsets."""
    rx = records.rx_words
    words = []
    current = None
    run = -1
    count = 0
    for phase, _, _, _, _, _, tag, cycle, physical in records.lms_words:
        if LMS_RUN[phase] != current:
            current = LMS_RUN[phase]
            run += 1
            count = 0
            trims = [entry for entry in records.run_trims if entry[0] <= cycle][-1][1]
        offset = None
        if physical < len(index) and index[physical] is not None:
            halves = [rx[index[physical] + half][6] for half in (0, 1)]
            if all(0 < code < 255 for codes in halves for code in codes):
                seen = {(el - eh - trims["el"] + trims["eh"]) / 2 for el, eh in halves}
                offset = seen.pop() if len(seen) == 1 else "mixed"
        words.append((run, count, tag, offset))
        count += 1
    return words


def case_code_words(records, index, registers=None, step=16):
    """Word of each case block from which both rx words see the block's own el
    code, found as the first that moved more than `step` codes from the last
    word of the block before. One value a block after the first of each
    adaptation."""
    registers = registers or Registers()
    rx = records.rx_words
    words = records.lms_words
    found = []
    for number, entry in enumerate(words):
        if entry[2] != 0 or number == 0 or LMS_RUN[words[number - 1][0]] != LMS_RUN[entry[0]]:
            continue
        before = words[number - 1][8]
        if before >= len(index) or index[before] is None:
            continue
        old = rx[index[before] + 1][6][0]
        for offset in range(min(registers.drop_words, len(words) - number)):
            physical = words[number + offset][8]
            if physical >= len(index) or index[physical] is None:
                break
            if all(abs(rx[index[physical] + half][6][0] - old) > step for half in (0, 1)):
                found.append(offset)
                break
    return found


def logic_trace(records):
    """The logic's accumulators after each adapted word."""
    return list(records.lms_after_list)
