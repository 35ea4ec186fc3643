==============================
coeffshift design review table
==============================

1. Review of the plan
=====================

The plan was reviewed before design work by reviewers who had no part in it and read only the
requirements and the plan. Their distinct findings are DR-1 to DR-11. Two more cases came from a
second reading of the plan and are numbered DR-12 and DR-13. The table gives each failing case, its
severity, the fix now in the design, the test or run that covers it, and whether that test exists
in the project today.

.. list-table::
   :header-rows: 1
   :widths: 6 28 6 28 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-1
     - One error sample per word, captured on the load clock, lands on the wrong bit, so h1
       settles near 0. Samples taken under the old level bias h1 after a case switch.
     - high
     - Error bits pass through the same dfe_mux latch and deser4 stages as the even data
       (rx_err[11:0]). The first 8 words after a case switch are dropped.
     - Lane bench: every rx_err centre bit is compared with the decision predicted from the
       sampled input and the centre threshold (lane.err_alignment_errors). Logic bench with the
       real FIFO latency.
     - built: row err_alignment on the lane at three corners, logic bench cases with the real
       FIFO latency
   * - DR-2
     - Calibration sees a data slicer through its mux, so stepping one trim never crosses one
       half, and error-slicer codes still carry level and h1.
     - high
     - During calibration every code is Vref + trim. One data slicer is trimmed at a time with
       the other half's codes parked at 0 or 255.
     - Logic-bench offset cases (+6/-6/+3/-3 mV, +15 mV on all, +15/-15/-15/+15 mV).
     - built (rtl bench)
   * - DR-3
     - The cal switch tied the slicer input to VCAL while the pad stayed wired, so the
       termination pulled VCAL to VDDQ.
     - high
     - A 2:1 transmission-gate cal_mux at each slicer input, in every pulse-response and lane run.
     - Calibration bench (cal): slicer input within 1 mV of VCAL with cal_en asserted, pad,
       termination and channel attached. Project row cal_input_error.
     - built
   * - DR-4
     - The model mapped dly_code to phase from the delay line alone, so the trained code sampled
       the lane near the eye edge.
     - high
     - A strobe-path run at each corner gives the sampling instant against dly_code, and the model
       uses it. The lane prints its clk_even edge against the model's instant.
     - Strobe-path run in the blocks and lane benches. Lane figure clk_edge_error_ps. The check
       that a slicer flips at the model's code on a known DQ edge.
     - built: strobe-path run, lane figure, and the flip check of the blocks bench (row
       strobe_flip_code)
   * - DR-5
     - The terminations shared vddq with the DACs, so the energy counted 33.7 mW of termination
       current.
     - high
     - rx_term has its own supply vtt, fed by its own bench source. Energy counts vdd and vddq.
     - Energy extractor unit test with known currents on each pin. Lane at tt with all ones and
       all zeros.
     - built: extractor test and the pattern bench (row pattern_energy)
   * - DR-6
     - A fixed Vref sits 36 to 39 mV off the eye midpoint at the extreme corners.
     - high
     - A Vref accumulator holds Vref at the midpoint of the adapted one and zero levels, VCAL
       follows it, and the first scan uses an h1 preset.
     - Model unit tests at 545 and 444 mV swings with a midpoint 40 mV off
       (tests/test_model_lms.py). Logic-bench cases term32, term48 and mid40. vmargin_slow.
     - built
   * - DR-7
     - 40 h1 codes reach 120 mV only at exactly 3 mV per LSB.
     - high
     - h1 is a 6-bit field, the LSB stays between 2.5 and 4 mV, code sums stay within 8 bits.
     - dac bench over the whole h1 field at every corner. Unit test of the code sums at both LSB
       extremes (tests/test_model_codes.py).
     - built
   * - DR-8
     - The voltage budget broke the pulse sum rule.
     - medium
     - The model checks the sum rule on every pulse response it reads.
     - Model unit test: taps of 140 and 40 mV with the others summing to 70 mV give a lone-one
       margin of 70 mV (tests/test_model_pulse.py).
     - built
   * - DR-9
     - One error sample per word with 64-word case blocks sees complementary halves of the
       PRBS7 phases, so h1 swings.
     - high
     - Four error samples per word. Every case block covers all 127 phases (blocks are now 256
       words with 96 dropped, see DR-17).
     - Model learning curves at each corner (blocks bench). Logic-bench phase check.
     - built (blocks bench, rtl bench phase check)
   * - DR-10
     - CI's CPU estimate counted only the lane.
     - medium
     - Each bench has a CPU budget and prints its CPU seconds (cpu_s).
     - cpu_s figure of every command bench. A make target that times two trim samples at ss_hot.
     - built (cpu_s of every bench, make trim-timing)
   * - DR-11
     - VCAL takes the kickback of five even slicers, about 10 mV of ripple.
     - medium
     - VCAL's decap is sized for every slicer on it.
     - Calibration bench prints vcal_ripple_mv with every slicer clocked. Project row
       vcal_ripple.
     - built
   * - DR-12
     - No bench puts the extracted slicer pair into the lane, so the binding PRBS row could pass
       on schematics.
     - high
     - slicer_pair gets a layout key and a configuration of kind analog, so signoff hands the
       extracted netlist to every bench that lists it. prbs_errors stays pending until then.
     - The drawn pair (layout/slicer_pair.tcl) is the slicer_pair cell of signoff/coeffshift.toml
       with its extracted netlist, and the lane reads a node that only that netlist has
       (extracted_msb_drain_v). doc/extraction.rst.
     - built
   * - DR-13
     - Releasing reset on the controller clock leaves the divide-by-4 phase, and so the word
       boundary, unknown, and a delay scan may pick the next eye and swap even and odd.
     - high
     - clk_div synchronises the release of rst_n to clk_even. The packer gets a bit-slip
       register set from a known pattern after training, repeated after each reset or training.
     - Synchroniser in clk_div. Logic-bench bit-slip case.
     - built (clk_div synchroniser, rtl bench alignment cases); the first alignment runs after
       the first scan, at its centre, because no fixed delay code lies in the eye at every
       corner (doc/failures/logic-align-preset.rst)


2. Review of the first lane
===========================

The first lane was read in the same way, from its netlists, its lane deck and its waveforms at the
three corners of one whole sign-off run. The findings continue the numbering.

.. list-table::
   :header-rows: 1
   :widths: 6 28 6 28 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-14
     - The lane read the margin on the single-ended slicer input at the clk_even crossing. The
       comparator kicks that node, 20 mV by the crossing and 190 mV 25 ps later at ff_cold, so the
       lane gave 63.2 mV against the model's 90.8 mV (43.5 %) and the DR-1 check found 4 false
       mismatches.
     - high
     - An aperture bench finds each slicer's sampling instant and its kicked gain and shift at
       each corner. The lane reads the comparator's differential input (in_p − ref_p after a one,
       in_n − ref_n after a zero, in_c − ref_c for DR-1, each from its comparator's decision
       point of DR-35) at that instant, and the model samples its pulse response there and
       applies the same gain, shift and decision point.
     - aperture bench (rows slicer_aperture, slicer_kick_offset) and the lane at three corners
       (rows margin_agreement and err_alignment, figure lane.kick_mv)
     - built
   * - DR-15
     - The first deser4 flop captured the dfe_mux latch output on the edge that closes that
       latch, so a late but correct decision could be captured wrong.
     - high
     - deser4's shift clock passes a four-stage buffer, which moves the first capture into the
       middle of the latch output's valid window. The three error dfe_mux are fixed on their dp
       input, so dec_odd drives the even mux alone.
     - backend bench (rows first_capture_setup, first_capture_hold and backend_errors at three
       corners) and the lane at three corners
     - built
   * - DR-16
     - The lane's transient cost 2.7 CPU-s a bit, which with training and an extracted pair
       would fill most of CI's time.
     - medium
     - Only the vectors that the figures read are saved. Every cheaper setting tried (a longer
       step limit, Gear integration, looser tolerances, drivers without breakpoints, device
       bypass) moved the clock edge or the comparator inputs by more than the eye allows, or
       stuck the ff_cold slicers. doc/ci_runtime.rst records each attempt.
     - lane.cpu_s_per_bit at every corner
     - open, listed in signoff/pending

3. Review of the changed logic plan
===================================

Building the logic changed the plan's adaptation (DR-17). The changed plan was then reviewed by a
reviewer who had no part in it and read only the requirements, the plan and the changes, and who
worked each case on a copy of the design. Its findings are DR-18 to DR-22.

.. list-table::
   :header-rows: 1
   :widths: 6 28 6 28 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-17
     - Each thr_dac settles with a time constant of 61 to 114 ns into R_T and its decap, and at a
       case switch the error codes jump by up to 130 codes. With 64-word blocks and 8 dropped
       words the model gave h1 errors of 3.1 to 7.7 LSB and no settling within 24,500 words.
     - high
     - The dac bench steps one DAC through its code bus and the model's lane follows every
       threshold with that response. Case blocks are 256 words (register BLOCK) and the first 96
       are dropped (register DROP), in the logic and in lms.py alike.
     - dac bench (dac.settle_tau_ns), rtl bench, blocks bench (h1_settle and h1_settled_error
       with the logic's training) at three corners
     - built
   * - DR-18
     - When a slicer comes under trim its code steps from its parked value, and the first count
       was taken 56 words later while the DAC still sat 3.2 LSB past its code at ss_hot. The
       first count then set the wrong direction: op at +3 and +5 mV at ss_hot trimmed to 0
       against 1 and 2 (residual 1.05 and 1.75 LSB against 1).
     - high
     - The first count of each slicer waits its own settle, register CAL_SETTLE (256 words by
       default). Later counts keep the 64-word settle.
     - rtl bench: the DR-2 offset sets at ss_hot and ff_cold as well as tt, op and on alone at
       +1, +2 and +3 LSB at ss_hot, every trim within one code of the model's. Planted fault
       cal_first_settle.
     - built
   * - DR-19
     - A 130-code step on one thr_dac moved the shared nbias by up to 25 mV, so the idle DAC of
       the pair moved 5.0 to 5.3 LSB and VCAL 3.1 to 3.3 LSB for hundreds of ns. At a case
       switch three error DACs step together, which would move the data slicers' thresholds.
     - high
     - thr_dac is current-steering. Every unit source always conducts, into out or into a dump
       switch to vddq, so its gate charge no longer depends on the code. The idle DAC and VCAL
       now move 0.008 LSB at most. The lane draws up to 1.08 mA more from vddq (5.89 pJ/bit at
       tt against 5.14).
     - dac bench row dac_step_cross at three corners, planted fault dac_msb_no_dump
     - built
   * - DR-20
     - The LMS block's out_of_range flag reached no output, so a frozen level ended training
       with train_done and nothing flagged.
     - low
     - The flag is bit 12 of STATUS, held until the next training.
     - rtl bench case lms_level_out_of_range, read through STATUS
     - built
   * - DR-21
     - BLOCK took any value from 4 to 1023 whatever DROP held. With BLOCK at 64 and DROP at 96 no
       sample was kept, h1 stayed at its preset and nothing was flagged.
     - low
     - BLOCK is taken, and read back, as at least DROP + 16, in the logic and in lms.py.
     - rtl bench case block_below_drop, model unit tests
     - built
   * - DR-22
     - The high error slicer's code is centre − offset + trim, which saturates at 0 in the first
       case at ff_cold for trims of −9 or below, an offset of about −28 mV.
     - low
     - None. The offset lies 3.6 σ out at σ = 8 mV, and the worst trim of the 20-sample trim
       run at each corner is −2 codes. The logic does not flag a saturated code sum, and
       doc/logic.rst says so.
     - trim bench (worst trims), doc/logic.rst section 6
     - documented

Points worked in that review and found sound: the 96 dropped words against the code latency, the
cover of all 127 PRBS7 phases by any 16 kept words, the bounds of the closed-form LMS update, the
alignment pattern and its rotations, the Gray-pointer FIFO and its reset, the parking and
direction logic of calibration with its time-outs, the largest code sum (190), and the dac and
training CPU time. Calibration has changed since that review: each trim search now steps back one
code after its crossing and counts it again after CAL_SETTLE, because a code a few µV past the
crossing read as before it after the 64-word settle (doc/failures/logic-calibration-recount.rst).
That change has not been reviewed again. Every offset case of the rtl bench runs on it.

4. Findings of the block work
=============================

Three more findings came from building and measuring the blocks, not from a review.

.. list-table::
   :header-rows: 1
   :widths: 6 28 6 28 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-23
     - The comparator's kick is not wholly common mode. At the aperture the data slicers'
       differential input is 0.85 to 0.88 of the undisturbed one, shifted by −3.6 to −4.3 mV, and
       the pad kick gives the +h1 slicer an input offset of −1.44 mV at ff_cold, −0.79 mV at tt
       and +0.01 mV at ss_hot in operation that calibration on VCAL does not see (aperture bench
       of the sign-off run of 56225c0, drawn slicer pair extracted). Without the gain the model
       and lane differed by about 28 % at ff_cold.
     - medium
     - The model applies the kicked gain and shift from the aperture bench of its own corner.
       The offset in operation is held by a project row.
     - aperture bench rows slicer_kick_offset (±8 mV) and slicer_aperture, margin_agreement
     - built
   * - DR-24
     - At fs, −40 °C and 1.89 V the strobe delay range was 454.6 ps against 500 ps, and at ss
       and sf at −40 °C the clk_even duty error reaches −14.8 and −11.8 ps against the 10 ps
       that the timing budget sets at ss_hot.
     - medium
     - Longer load capacitors in dqs_delay (541.3 ps at fs_cold, 719.2 ps at ff_cold). The duty
       error at the cold crossings has no fix yet.
     - make crossed (signoff/crossed/crossed.toml), doc/crossed_corners.rst
     - range built; duty error open at mid-range codes, listed in signoff/pending
   * - DR-71
     - A 10 ns supply ramp leaves the DAC thresholds outside 1 LSB for 17.5 µs (ss, 1.71 V,
       −40 °C), and no wait before the release of rst_n was stated.
     - medium
     - rst_n held low 20 µs after the supplies.
     - make powerup
     - documented

5. Review of the signed-off lane
================================

The signed-off lane (its netlists, logic, benches, pending list and one whole CI run on a clean
clone) was read again by a reviewer who had no part in it. Its findings are DR-25 to DR-37. The
table keeps each one with the test or run that covers it, and the status says which are built.

.. list-table::
   :header-rows: 1
   :widths: 6 28 6 28 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-25
     - dqs_delay's loads are NMOS switches into NMOS gate capacitors, which charge only to
       VDD − Vt. From a parked start at ss_hot and code 63 the first pulse is lost and the delay
       drifts 80 ps over ten edges.
     - high
     - Full-swing loads that keep no memory, wire estimates by the cells on each node.
     - delay bench from a parked strobe, drift of the first ten edges at most 2 ps
       (strobe_start_drift) and no edge lost (strobe_start_lost), three corners;
       doc/failures/delay-parked-start.rst
     - built: transmission-gate loads that swing rail to rail. The drift row stays open at tt
       and ss_hot (5.25 and 6.88 ps, signoff/pending)
   * - DR-26
     - With the strobe parked, dqs_rx sits near mid-rail with crowbar current and can make runt
       clocks that upset clk_div and the word alignment.
     - high
     - A defined dqs_rx output at zero differential input, with no crowbar current.
     - strobe bench with a parked interval, then toggling
     - open, next in the energy and strobe-path work
   * - DR-27
     - The odd sampling instant is never trained or observed, and the clock route estimates
       are a third of what the drawn pair's width gives.
     - medium
     - Route estimates from the drawn pair's width, a balance dummy like the loads it stands for.
     - aperture of the odd slicers and the odd margin in the lane, three corners
     - open, next in the energy and strobe-path work
   * - DR-28
     - The lane's supplies are ideal and the IP has no decap.
     - medium
     - Package R and L per supply, on-die decap from kit capacitors.
     - lane with the supply network, ripple and the clk_even jitter it causes
     - open, next in the energy and strobe-path work
   * - DR-29
     - The logic has a self-synchronising checker but no PRBS7 generator.
     - high
     - A seeded generator on the pattern port; the checker locks, then compares with its own
       generator.
     - rtl bench prbs_loopback: the generator's words through the model lane, 0 errors, then 1
       and 5 flipped decisions counted exactly; unit test of the lane bench's bits from the RTL
       generator against bench::prbs7
     - built
   * - DR-30
     - train_done rises after a failed alignment or calibration.
     - high
     - train_done only when every phase passed, a sticky flag per failure on train_fail,
       cleared by CONTROL bit 2.
     - rtl bench fail_align_missing_trained, fail_scan_no_window, fail_calibration,
       flags_cleared_by_register
     - built
   * - DR-31
     - BLOCK or DROP written during adaptation breaks the case sequence.
     - medium
     - Training registers sampled when a training starts, BLOCK at least DROP + 16 there.
     - rtl bench sampled_block_drop: BLOCK, DROP and FIRST_WORDS written at word 110
     - built
   * - DR-32
     - A failed second scan leaves dly_code at 63 and clears the first scan's window.
     - medium
     - Return to the first scan's centre and keep both windows readable (FIRST_WINDOW).
     - rtl bench scan_second_no_window
     - built
   * - DR-33
     - prbs_errors counts alignment words still in the pipeline and counts one wrong bit up to
       three times.
     - medium
     - Count from the checker's lock, once a wrong bit, clearable by register with its
       saturation flag; FIFO overflow flag cleared by CONTROL bit 3.
     - rtl bench prbs_loopback and flags_cleared_by_register
     - built
   * - DR-34
     - The pending row on the sign-off report's netlist label is not true, because the report
       labels a row "schematic" whenever its bench simulates any cell from its schematic.
     - medium
     - Remove the row and say which cells are extracted.
     - the pending list, README section 1 and datasheet section 9
     - built
   * - DR-35
     - The DR-1 check leaves out the centre comparator's own offset, and the lane's margin uses
       another decision point.
     - medium
     - One decision point for both: the kicked shift less the gain times the comparator's offset,
       also used by the model's margin. The lane's margin rose by 2.95 to 3.80 mV, and the margin
       agreement and the DR-1 check stayed met (doc/failures/lane-decision-point.rst).
     - tests/test_aperture.py (decision point), tests/test_lane_figures.py (error bits judged
       with the comparator's own offset), tests/test_model_budget.py
     - built
   * - DR-36
     - Unit tests assert the specification's own bounds on h1 settling, which a factor of 2
       would pass.
     - low
     - Known answers of the synthetic cases: exact settling words, accumulators and settled
       codes of the deterministic model, and the exact first step of a case with cursor and h1
       alone. A doubled step, a swapped h1 sign and an h1 settling point one code low each fail
       them.
     - tests/test_model_lms.py, tests/test_model_train.py
     - built
   * - DR-37
     - A clean-clone CI run took about two hours and failed, because the lane and 60 trim samples
       filled the cores before the flow started and the flow ran into its limit.
     - high
     - Benches cut to what their figures need (trim, pair, cal, rtl, backend, aperture and pulse
       runs), the flow on every core with global routing kept off met1 and met2, unit tests beside
       the sign-off, both configurations at once with two jobs a core, a time limit for every
       bench. doc/ci_runtime.rst gives each change and its saving.
     - .ci/run on a clean clone, exit 0 each time: 59.9 minutes of wall time and 390.3 CPU-minutes
       on 8 cores for 93704c7, 44.6 and 300.1 for 1dc817d, 50.3 and 332.2 for 16e63b5 (with the
       logic's generator, flags and sampled settings); the budget is now 200 CPU-minutes (DR-48).
     - open, listed in signoff/pending (ci-time and the bench budgets)

6. Review of the tail equaliser and energy plan
===============================================

The plan of the tail equaliser and of the energy cuts was reviewed by a reviewer who had no part
in it and read only the requirements and the plan. Its findings are DR-38 to DR-42.

.. list-table::
   :header-rows: 1
   :widths: 6 28 6 28 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-38
     - clk_gen's energy budget was below the energy of its own load, and a third-size clk_gen left
       130 ps edges and 4.3 ps of clock-to-output margin at ss_hot.
     - high
     - clk_gen budget 0.95 pJ/bit, the table closes at 4.0 pJ/bit with today's clock load.
     - make energy by block, slicer and pair clock to output at ss_hot on every clk_gen change
     - open
   * - DR-39
     - The error slicers' DACs draw their full-scale current at every code, and a smaller unit
       current settles too slowly.
     - high
     - Unused DAC units switched off with a replica load on nbias.
     - dac bench at three corners on every DAC change
     - open
   * - DR-40
     - Every place first planned for summing the tail fails: a kicked RC, a pair the lane's probe
       does not see, or a full scale that loads the comparator.
     - high
     - One buffered tail node per half behind the thresholds' cal mux.
     - tail bench at three corners, lane margin with the tail and margin_agreement
     - open: tail_eq and its bench are built. Of five summing placements estimated or
       simulated on one-slicer decks, none met the kick, headroom near VDDQ and 0.3 pJ/bit
       together; charge-mode summing met all but energy (about 1.5 pJ/bit) and is the next
       candidate (doc/failures/tail-threshold-summing.rst)
   * - DR-41
     - Gating the error path moves the pad kick that the data slicers see by 3 to 4 mV.
     - medium
     - err_en and err_ratio ports, kicked offsets measured in both states, margin read in run
       state.
     - aperture bench in both states, lane margin in run state
     - open
   * - DR-42
     - The pole search ends on a count of kept samples and has no time-out of its own.
     - low
     - A word-count time-out on the search with its own sticky flag.
     - rtl bench: a pole search with the error slicers stuck
     - open: a first cut of the tail training had the time-out, its flag and the stuck case, and
       is kept out of rtl/ for its slow-corner setup slack (doc/failures/logic-tail-first-cut.rst)

7. Review of the faster CI
==========================

A clean-clone CI run of 2c2861f, its logs, the flow's logs and a census of the lane's netlist were
read by a reviewer who had no part in the changes. Its findings are DR-43 to DR-49. The table keeps
each one with the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 28 6 28 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-43
     - The flow is the largest bench (3,589 CPU-s alone): about 25 routability iterations of the
       placer and a detailed router that routes the whole block three times before the antenna
       repair routes again.
     - high
     - Cut the logic's wiring demand or spread it, with every flow row unchanged. The stock
       metrics at every step, which no bench reads, are left out. Spreading, the routability
       loop off, less met1 and met2 capacity and shared code adders each moved the slow setup
       slack to or below zero and were not kept.
     - flow bench, cpu_s and the six flow rows (3,920 CPU-s in the run of 1dc817d, every row as
       before; 3,431 CPU-s on four threads in the run of b2d4da5, with 0.305 ns of slow setup
       slack); doc/ci_runtime.rst gives the placer's iterations and the router's
       passes of every run
     - open, listed in signoff/pending (flow-wall-budget, ci-time)
   * - DR-44
     - The five deserialisers hold 940 of the lane's 2,106 transistor instances, each flop with its
       own clock inverter pair.
     - medium
     - One pair of clock phases for each register bank, static storage in both banks, so the lane
       has 1,926 instances. The error deserialisers keep their rate.
     - backend bench (first capture setup and hold rows) at three corners, make energy by block,
       the lane's CPU-s a bit; doc/failures/deser-device-count.rst
     - built
   * - DR-45
     - The lane's 10 ps step limit is set by the delay line's slow switched-load stages.
     - medium
     - Repeat the step study on the full-swing delay line of DR-25.
     - the step study in doc/ci_runtime.rst, three corners
     - done: on the new line a 20 ps limit moved clk_even by 5.3 to 9.1 ps, so the lane
       keeps 10 ps
   * - DR-46
     - One planted fault reran the whole blocks bench (about 590 CPU-s a corner) to move h1_settle.
     - medium
     - The noise check, which no row reads, runs in the aperture bench, the slicer trip points in
       the cal bench, the frozen noise runs start from the window run's solution, and
       the flip check runs in the blocks bench on its block runs. Every figure that the locked
       rows read from the blocks bench stays there.
     - the faults' time in the CI run and the CPU-s of each bench in doc/ci_runtime.rst
     - built
   * - DR-47
     - Two checkouts with one folder name wrote their sign-off reports into one folder.
     - low
     - SIGNOFF_OUT is named from the checkout's whole path, and the log names it.
     - the clean-clone CI run in a folder named main beside the working copy main, whose log names its own report folder
     - built
   * - DR-48
     - At 315.6 CPU-minutes a 2-core machine would need 160 to 200 minutes for CI, which stops a
       run at 120.
     - high
     - The whole .ci/run within 200 CPU-minutes, with the core count from the CPU affinity, so that
       a run pinned with taskset sets its jobs and the flow's threads as a machine of that size.
     - .ci/run on a clean clone, the CPU-minutes it prints, each bench's CPU-s in
       doc/ci_runtime.rst: 44.6 minutes and 300.1 CPU-minutes for 1dc817d, 55.6 and
       358.9 for b889d51 on the same netlists, 52.8 and 308.5 for b2d4da5 with the tail bench
       added and the flow on four threads
     - open, listed in signoff/pending (ci-time)
   * - DR-49
     - On a fresh machine neither make lane nor make test worked, because only .ci/run installed
       the Python packages, and a missing PDK_ROOT ended in a Yosys error.
     - medium
     - make setup, a prerequisite of both commands and of .ci/run's make test, names a missing
       PDK_ROOT or tool at once and installs requirements.txt.
     - a clean clone in a virtual environment with numpy alone: make lane reached the lane's
       transient and make test its unit tests and sign-off runs
     - built

8. Review of the tail's summing study and the logic's first tail cut
====================================================================

The placement study of the tail's summing, the first cut of the logic's tail training and the
clean-clone run of b2d4da5 were read by a reviewer who had no part in them, and the changed plan
(the LMS once a word, the tail inside each comparator) by a second one. Their findings are DR-50
to DR-61.

.. list-table::
   :header-rows: 1
   :widths: 6 28 6 28 22 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR-50
     - The comparator draws about 20 fC from its threshold side at every edge, so none of five
       threshold-side placements of the tail's summing meets the kick, the headroom near VDDQ
       and the tail's 0.3 pJ/bit together (doc/tail.rst section 3).
     - high
     - An auxiliary differential pair inside each comparator, its gates on the half's buffered
       tail nodes, with its weight g_t measured at every corner. Charge-mode summing stays the
       fallback.
     - tail bench: g_t, amplitude, step, full scale and kick at the comparator at three
       corners; pair_ctoq and the aperture and trim rows on the redrawn pair; tail_vmargin
     - open: the comparator's tail pair is not built, listed in signoff/pending (tail-summing,
       tail_vmargin)
   * - DR-51
     - coeffshift_lms computed a word's eight samples in closed form over six stages, 4,210 of
       the logic's 9,487 cells, and the tail's first cut left −0.409 ns of slow setup slack in
       its last stage.
     - high
     - One update a word, one add and one limit test an accumulator a clock. The one-sample
       rule of the plan biased h1 on PRBS7 (DR-56 below,
       doc/failures/lms-one-sample-skew.rst), so the word's kept samples are summed and the sum
       quantised to a power of two (DR-66).
     - rtl bench replay after every word; h1_settle and h1_settled_error at three corners; the
       flow's rows and cpu_s; the cell count of coeffshift_lms in doc/logic.rst
     - built: four stages, the rounding in a stage of its own (doc/failures/flow-tail-setup.rst);
       coeffshift_lms 2,360 cells and the logic 10,656 (Yosys, f80e5ca); rtl bench 0 failed
       checks of 322 in 47 cases with one listed miss (f80e5ca); flow 0.351 ns of slow setup
       slack (f80e5ca)
   * - DR-52
     - With the pole search in the training, h1 settled in 25,447 words at ff_cold, because h1
       and the levels kept adapting while the amplitude restarted at every pole code.
     - medium
     - The search runs after the second adaptation with h1, the levels and Vref held, then a
       last adaptation of every tap; h1_settle counts from the training's start.
     - blocks bench with the tail trained at three corners: h1_settle and h1_settled_error
     - built: the blocks bench with the tail trained by the logic gave h1 settling in 895 words
       at tt (f80e5ca); the three corners are in the clean-clone run that the README's results
       name
   * - DR-53
     - Hosts of this kind differ by 2.5 times in CPU-s for the same commit (308.5 against 121.4
       CPU-minutes for b2d4da5), so budget rows met on one host are missed on another.
     - high
     - .ci/run times a fixed reference deck (benches/reference.sp) on the idle machine first and
       prints the whole run's CPU as a multiple of it; the flow's saving from DR-51.
     - .ci/run's printed CPU-minutes and reference multiple; doc/ci_runtime.rst
     - reference deck built and printed by every run; side by side on a third host (deck 19.6
       CPU-s) the flow of f80e5ca, with the summed LMS and the tail's training, took 1,733.0
       CPU-s against b2d4da5's 1,436.6, because the tail's logic outweighs the LMS's saving
       (doc/ci_runtime.rst, section 4); ci-time open in signoff/pending
   * - DR-54
     - Failure notes had grown into studies and logs (flow-runtime 889 lines, 60 notes).
     - low
     - One short note a failure; the summing study in doc/tail.rst; one CI runtime note,
       doc/ci_runtime.rst, with one table by bench and run.
     - reading at the next review
     - built: 67 notes of at most 38 lines
   * - DR-55
     - With the tail summed inside the comparator, the lane's probe no longer sees it, and the
       margin with the tail would read as without it.
     - medium
     - The probe adds g_t times the tail-node differential at the aperture.
     - unit test of the probe's sum; margin_agreement with the tail at three corners
     - open, with the comparator's tail pair
   * - DR-56
     - Keeping the first kept sample of a word skews the bits before it and settles h1 about
       1 LSB low.
     - high
     - The plan took the last kept sample instead. On PRBS7 that skews the bits two before it
       as well and left h1 2.33 to 2.93 LSB off in every trained case of the rtl bench, so
       neither is used: the word's kept samples are summed (doc/failures/lms-one-sample-skew.rst).
     - tests/test_model_lms.py (first, last and summed samples on the same taps); rtl bench
       trained cases
     - built
   * - DR-57
     - One trained amplitude drives seven comparators whose g_t follows their operating point;
       a spread above 14 % costs tail_vmargin, and a 6-bit code cannot give 25 mV at ss_hot with
       1 mV steps at ff_cold.
     - high
     - A project row on the data slicers' g_t against the error slicers' mean at both levels;
       tail_code of seven bits.
     - tail bench: g_t by comparator and level, amplitude range and step at the comparator
     - seven-bit tail_code built in the logic; the rows open with the comparator's tail pair
   * - DR-58
     - Nothing turned the tail off during calibration, so a retraining could trim the tail into
       the offsets.
     - high
     - tail_code is 0 while cal_en is high.
     - rtl bench: a calibration after a trained tail
     - built: rtl bench case, tail_code 0 on every cycle with cal_en high (f80e5ca)
   * - DR-59
     - The pair's charge at precharge pushes the tail node's follower off, and the node misses
       the h2 step; a kernel read on the RC would not see it.
     - high
     - The tail's rows are read at the comparator with all seven comparators clocked, the buffer
       budgeted inside 0.3 pJ/bit.
     - tail bench with the comparators clocked at three corners
     - open, with the comparator's tail pair
   * - DR-60
     - g_t read as a trip-point shift on the pad weighs the tail 1.16 times what the comparator
       gives it, and the agreement row cannot see it.
     - medium
     - g_t defined in the probe's own kicked reference.
     - unit test of the probe's sum at a known kicked gain; margin_agreement with the tail
     - open, with the comparator's tail pair
   * - DR-61
     - 25 mV of amplitude serves the project's channel but not one with impedance steps of the
       same loss (a = 25.2 mV at tt).
     - medium
     - Amplitude at the comparator from 0 to at least 30 mV, steps of at most 1 mV.
     - tail bench: amplitude range and step at the comparator
     - open, with the comparator's tail pair

A further review of the changed plan (the summed LMS and the tail's training, worked on the model)
found these faults. They are fixed in the model and the logic alike, and the rtl bench checks the
logic against the model on every adapted word (f80e5ca), except where said: DR-62, the search's large-error counts tie at 0 for poles 0 to 4 with the error
slicers at ±8 LSB, so the error slicers sit at ±4 LSB during the search (the model's search then
keeps a pole within 3 mV of the best at ss_hot and ff_cold, and 4.1 mV short at tt, blocks runs of
32bd14a); DR-63, a case with no tail table must train with the tail off; DR-64, the last
adaptation's amplitude steps are four times finer; DR-65, a training start clears the search
state; DR-66, the word's sum is quantised to a power of two (The Log-Log LMS Algorithm, section
2.1), so each update adds a word with one set bit; DR-67, each
pole code is counted over different cases (low, open); DR-68, the analog tail code is 6 bits
against the logic's 7 (low, open, with the comparators' tail pair); DR-69, register edge values;
DR-70, h1 settling counts both adaptations against the final instant (low, open).
