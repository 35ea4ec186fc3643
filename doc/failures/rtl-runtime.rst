Logic bench: Python at every clock edge
=======================================

The logic bench took 603 CPU-s for its 31 cases on a loaded host and 325 on a quiet one, 71 % of
it in seven trained cases of about 40,000 clk cycles each. A cProfile run of trained_corner_tt
showed both clocks as cocotb coroutines (239,000 toggles from Python), the bench awaiting every
rx_clk edge to read and write the ports (318,000 task resumes in 39,761 clk cycles), and every rx
word calling ``LaneModel.thresholds`` on all seven slicers. Icarus alone ran 40,000 cycles of the
same RTL from a Verilog stimulus in 14.5 CPU-s.

The bench now runs on tb/coeffshift_ctrl_bench.sv, which holds both clocks (rx_clk 1.5 ns after
clk) and puts out the rx words. Python acts once a clk cycle, at clk's falling edge, where it
reads one 240-bit monitor word, drives the register port and writes the next two rx words. A threshold node
that has settled and keeps its code is taken as its DAC level plus offset without calling the
model, which returns exactly that value (a unit test compares both over 3,000 words with code
steps).

Run side by side with ``python3 tb/run_rtl.py`` (load 12 to 15 on 8 cores), the bench took 603.5
CPU-s and 793 s before and 354.2 CPU-s and 514 s after, with 0 failures in 184 checks, 278,318
words, a code latency of 7 words and checks.jsonl identical byte for byte. The training through
``coeffshift.train --logic`` at ss_hot took 59.4 CPU-s before and 43.4 after, with identical
outputs. Both planted faults still fail the bench (lms_zero_level_sign 37 failures in 176 checks,
cal_first_settle one, cal_op_minus1p2_ss_hot at 1.2 LSB against 1).
