Logic bench: CPU time
=====================

The logic bench took 603 CPU seconds for its 31 cases on a loaded machine, and 325 on a quiet one.
Seven trained cases of about 40,000 clk cycles each took 71 % of it. A cProfile run of
trained_corner_tt showed where the Python side went. Both clocks were cocotb coroutines (239,000
toggles from Python), the bench awaited every rising edge of rx_clk and read and wrote the ports
there (318,000 task resumes and 636,000 trigger registrations in 39,761 clk cycles), and every
rx word called ``LaneModel.thresholds`` on all seven slicers. Icarus alone, running 40,000 cycles
of the same RTL with a Verilog stimulus and no Python, took 14.5 CPU seconds. perf puts 35 % of
that in ``dynamic_cast`` under the vvp opcodes that load and store vectors in the ``always_comb``
blocks of coeffshift_lms, coeffshift_train, coeffshift_codes and coeffshift_regs.

The bench now runs on tb/coeffshift_ctrl_bench.sv, which holds both clocks, rx_clk 1.5 ns after clk
as before, and puts out the rx words. Python acts once a clk cycle, at the falling edge of clk. It
reads one 240-bit monitor word, drives the register port and writes the next two rx words, which
the wrapper sends on the two rx_clk edges of the cycle after. The codes change only on clk, so
both words of a cycle were decided from the same codes before, and the wrapper keeps the pipeline
of two rx words. Writes go without delay, because nothing samples them before the next edge. A
threshold node that has settled and keeps its code is taken as its DAC level plus offset without
calling the model, which returns exactly that value for it. A unit test compares the two word by
word over 3,000 words with code steps. A stopped rx_clk now stops after its next rising edge, as
the killed clock coroutine did.

The table gives the whole bench before and after, started together with ``python3 tb/run_rtl.py``
on the same machine (load 12 to 15 on 8 cores).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - Before
     - After
   * - CPU seconds
     - 603.5
     - 354.2
   * - wall seconds
     - 793
     - 514
   * - failures
     - 0
     - 0
   * - checks
     - 184
     - 184
   * - cases
     - 31
     - 31
   * - cal_fail_flagged
     - 1
     - 1
   * - words_simulated
     - 278,318
     - 278,318
   * - code_latency_words
     - 7
     - 7

The check log (checks.jsonl, 276 lines with every check's detail and every per-case figure) is
identical byte for byte. The logic's training through ``coeffshift.train --logic`` on the ss_hot
case, which the blocks and lane benches run at every corner, took 59.4 CPU seconds before and 43.4
after, with identical training.json, codes.json and figures.

Both planted faults still fail the bench. With lms_zero_level_sign it ends with 37 failures in
176 checks. With cal_first_settle it ends with one failure, cal_op_minus1p2_ss_hot, whose op trim
stays at 0 and leaves a residual of 1.2 LSB against the 1 LSB limit, as before the change. That
leaves 0.2 LSB of margin. With op at −1.3 LSB the fault left 1.3 LSB, but at −1.4 LSB it was no
longer caught, so the case keeps −1.2 LSB.

A trained case at tt now takes 51.3 CPU seconds on a quiet machine. Of these, 14.1 go to the lane's
words, nearly all in ``LaneModel.thresholds`` for nodes still settling, 8.0 to the reference
training on the model alone, 1.0 to the monitors, and the rest to Icarus, cocotb and the checks.
The same settling step in plain Python floats gave identical thresholds but only 1.7 times
faster, and it would copy the model's equations into the bench, so it was left out. Deciding both
words of a cycle from one call with 16 bits is not identical to two calls with 8 bits, so that was
left out too. The reset test takes 0.1 CPU seconds and is unchanged.
