dqs_delay: loads with memory, and the first edge from a parked strobe
=====================================================================

The delay bench now starts its code 63 clock run from the operating point with DQS_T low, as
after a parked strobe, and compares the delay of each of the first ten rising and falling edges
(dly_in to clk_even) with the median of the edges after them (start_drift_ps, worst with its
sign, and start_lost_edges). The rows strobe_start_drift (within ±2 ps) and strobe_start_lost
(no edge lost) hold it at every corner.

Cause
-----

The load cells of the first line were NMOS switches into NMOS gate capacitors. A switch charges
its capacitor only to VDD − Vt within an edge and then further, by subthreshold current, over
many edges, so the weight of a cell depended on the strobe's history. From a parked start the
delay bench gave the figures below (schematic, ``signoff sim`` delay on eab864e, the old line with
the new bench).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - start_drift_ps
     - 191.79
     - 70.75
     - 120.98
   * - start_lost_edges
     - 0
     - 2
     - 0

At ss_hot the first rising and falling edges never reached clk_even.

Fix
---

Each cell is now a transmission gate (NMOS 0.42 um, PMOS 0.84 um) into an NMOS gate capacitor, so
an enabled capacitor swings rail to rail with its node on every edge. Six static inverters in the
cell make the PMOS gates' code complements. Bits 1 to 5 use double cells (one gate, a 1.4 x 0.2
um capacitor), which halves the gates' junction load on the stage nodes; bit 0 keeps two unit
cells with a 0.42 um PMOS, because with 0.84 um a unit cell weighed 1.7 units and the step into
code 32 fell to 0.3 ps. Each node now holds four cells, and its wire estimate is 0.5 fF for the
hop plus 0.3 fF a double cell and 0.2 fF a unit cell (1.6 to 1.7 fF, where every node had 2 fF).

The memory is gone, but a smaller drift of another kind remained. Each node of a loaded stage is
still a few mV short of its rail when the next edge arrives, while from a parked start the first
edge finds every node exactly at its rail. Only the first edge is late; the second is within
0.1 ps of the settled delay at tt. The lateness grows with the load a node carries and falls with
the stage's drive, above all the PMOS's. The attempts below were hand runs of the delay deck's
clock run with the code held at 0 and at 63 for 14 ns (schematic), with wire estimates within
0.1 fF a cell of the kept ones. They give the first rising edge's lateness at ss_hot and code 63,
the range (code 63 less code 0) at ss_hot and ff_cold, and the power of dqs_delay at ss_hot and
codes 0 and 63. The old line drew 0.617 and 1.239 mW there.

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 16 16

   * - Attempt
     - First edge late, ps
     - Range ss_hot / ff_cold, ps
     - Power, mW
     - Result
   * - unit cells 0.7 x 0.55 um, stages 2/1 um
     -
     -
     -
     - pulses lost from code 40 in the sweep
   * - unit cells 0.7 x 0.18 um, stages 2/1 um
     - 35.8
     - 1,253 /
     - 0.725, 1.509
     - rejected
   * - the same, stages 3/1 um
     - 8.9
     - 1,048 / 630
     - 0.823, 1.634
     - rejected
   * - unit cells 0.7 x 0.15 um, stages 4/1 um
     - 2.2
     - 875 / 510
     - 0.920, 1.687
     - range margin 2 %, power +49 %
   * - unit cells 0.7 x 0.19 um, stages 4/1 um
     - 3.0
     - 937 / 551
     - 0.853, 1.677
     - power +38 %
   * - double cells, stages 2.5/0.8 um
     - 13.9
     - 894 / 555
     - 0.566, 1.192
     - rejected
   * - double cells, stages 3/0.8 um
     - 3.4
     - 983 / 558
     - 0.671, 1.325
     - clk_even duty error +31.9 ps at ss_hot
   * - double cells, stages 2/1 um
     - 9.8
     - 1,056 / 620
     - 0.594, 1.274
     - duty error −19.6 ps at code 63
   * - double cells, stages 2.4/1.2 um
     - 6.2
     - 811 /
     - 0.667, 1.321
     - range 13 % below the kept one at ss_hot, not run at ff_cold
   * - double cells over 24 stages, stages 2.5/1.1 um
     - 5.7
     - 894 / 520
     - 0.851, 1.603
     - power +30 %
   * - double cells, stages 2.5/1.1 um (kept)
     - 6.9
     - 934 / 550
     - 0.656, 1.394
     -

A stronger PMOS shortens the late first edge most, but the stage's rise and fall then part, and
the nodes at the two ends of the line, which pair with no other, carry that into the duty cycle
of clk_even. A stronger stage also needs larger capacitors for the same range, so the power grows
with it. No attempt met 2 ps with 500 ps of range at ff_cold and the duty error inside its 10 ps.

Result
------

The delay bench on cb184e3 (schematic) gave the following, against the old line's runs above and
the clean-clone figures of the results table.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - start_drift_ps (before)
     - 5.25 (191.79)
     - 6.88 (70.75)
     - −1.66 (120.98)
   * - start_lost_edges (before)
     - 0 (0)
     - 0 (2)
     - 0 (0)
   * - range_ps (before)
     - 696.6 (789.7)
     - 934.4 (883.4)
     - 549.9 (719.2)
   * - step_max_ps (before)
     - 14.71 (14.25)
     - 19.85 (17.18)
     - 12.50 (13.03)
   * - step_min_ps (before)
     - 7.08 (7.34)
     - 5.55 (1.44)
     - 5.23 (8.87)
   * - clk_duty_error_ps (before)
     - 5.21 (−3.98)
     - 7.51 (−0.81)
     - −7.39 (−7.82)
   * - dqs_delay power at code 0 / 63, mW (before)
     - 0.695 / 1.488 (0.654 / 1.391)
     - 0.652 / 1.385 (0.617 / 1.239)
     - 0.741 / 1.607 (0.693 / 1.570)
   * - cpu_s (before)
     - 76.3 (61.5)
     - 70.4 (50.9)
     - 88.9 (70.6)

No edge is lost at any corner, and ff_cold meets the drift row, but tt and ss_hot do not, so
strobe_start_drift stands in signoff/pending. The range at ff_cold keeps 10 % above the
specification's 500 ps, where the old line kept 44 %. The power of dqs_delay rises by 2 to 12 %,
because a full-swing capacitor draws C·VDD² where the old one drew C·(VDD − Vt)·VDD, and the
stages are stronger. The line has 44 % more device instances (144 against 100), so the delay
bench's CPU seconds rose by about a third; the runs before and after were made side by side, two
at a time, on the same machine.

``make energy`` on cb184e3 (signoff/energy/energy.toml at tt, drawn pair extracted) gave 0.645
pJ/bit for dqs_delay at the trained code 47 and 6.092 pJ/bit for the lane, with the block feeds
summing to the lane's figure within 0.008 %. The datasheet's run before gave 0.543 pJ/bit at code
37. Interpolated between codes 0 and 63 of the delay bench at tt, the new line draws 1.161 mW at
code 37 against the old line's 1.087 mW (7 % more), and the rest of the rise is the higher code
that the training picks on the new curve. The energy of dqs_delay therefore rose.

Spreading the same cells over 24 stages cut the late first edge only from 6.9 to 5.7 ps, so the
load a node carries is not the whole cause. Stronger stages did most. The attempts nearest 2 ps
(2.2 and 3.0 ps) used 4/1 um stages and drew 38 to 49 % more power, and a PMOS that strong would
also need the duty cycle corrected at the line's ends.

Lane and block runs on the new line
-----------------------------------

The training picks other strobe codes on the new delay curve. The lane, blocks and pattern
benches were run on cb184e3 at the three corners, two runs at a time (lane with the extracted
pair, blocks and pattern as in CI), and are compared below with the clean-clone run of 16e63b5
in the results table, in brackets.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - PRBS7 bit errors (compared bits)
     - 0 (0), 144
     - 0 (0), 144
     - 0 (0), 144
   * - Inner vertical margin, lane, mV
     - 75.27 (78.1)
     - 90.33 (89.6)
     - 72.51 (74.2)
   * - Inner vertical margin, model, mV
     - 76.77 (79.9)
     - 89.47 (91.2)
     - 75.70 (75.6)
   * - Model against lane, %
     - 2.00 (2.2)
     - 0.96 (1.9)
     - 4.40 (1.9)
   * - Error bits off their even bit
     - 0 (0)
     - 0 (0)
     - 0 (0)
   * - Receive energy, pJ/bit
     - 6.092 (6.00)
     - 5.170 (5.27)
     - 6.938 (6.82)
   * - clk_even edge against the model's instant, ps
     - 2.80 (0.9)
     - −0.42 (0.1)
     - 2.72 (1.2)
   * - Trained dly_code
     - 47 (37)
     - 14 (43)
     - 35 (21)
   * - Lane transient, CPU-s a bit
     - 3.17 (3.82)
     - 3.18 (3.68)
     - 3.93 (4.20)
   * - Lane bench, CPU-s
     - 958 (1,075)
     - 917 (1,012)
     - 1,032 (1,178)
   * - Flip code against the model's, codes
     - −1 (−1)
     - −1 (−1)
     - −1 (0)
   * - h1 settling, words
     - 902 (5,226)
     - 981 (8,189)
     - 886 (8,445)
   * - h1 error after settling, LSB
     - 0.63 (0.91)
     - 1.01 (0.99)
     - 0.98 (1.05)
   * - Timing margin at 1e-12 (estimate), UI
     - 0.787 (0.785)
     - 0.773 (0.772)
     - 0.790 (0.790)
   * - clk_even random jitter, ps rms
     - 1.01 (1.03)
     - 1.23 (1.24)
     - 0.93 (0.97)
   * - Blocks bench, CPU-s
     - 401 (about 590)
     - 388 (about 590)
     - 495 (about 590)
   * - Energy with DQ all ones and all zeros, pJ/bit (pattern)
     - 5.829, 5.746 (5.786, 5.702)
     - 5.129, 5.048
     - 6.729, 6.640
   * - Pattern bench, CPU-s
     - 401 (467)
     - 399
     - 502

Every row met in the clean-clone run is met again. The lane's margin moved by −2.8, +0.7 and
−1.7 mV and the model followed it within 4.4 %. The h1 settling figures are not the line's doing
alone, since the LMS logic changed after 16e63b5, and the CPU seconds were taken on a machine
less loaded than CI's.
