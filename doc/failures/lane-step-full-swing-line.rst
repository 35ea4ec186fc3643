Lane: 20 ps step limit on the full-swing delay line
===================================================

The lane keeps a 10 ps step limit because at 20 ps the integration error of the first delay
line's slow switched-load stages moved clk_even by 7 ps (doc/failures/lane-runtime.rst). With the
transmission-gate loads of doc/failures/delay-parked-start.rst in, the study was repeated on the
strobe deck that the lane's block runs use (driver, channel copies, termination, dqs_rx,
dqs_delay, clk_gen with 180 fF on each clock), 30 ns with the code held at 63, where the line is
slowest. The clk_even rising edges of each run were compared with those of a run with a 5 ps
limit, at the three corners (schematic, hand runs on cb184e3).

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - 10 ps limit, worst / mean, ps
     - 20 ps limit, worst / mean, ps
     - CPU s at 5, 10 and 20 ps
   * - tt
     - 1.93 / 1.71
     - 8.25 / 7.70
     - 16.5, 13.2, 10.0
   * - ss_hot
     - 1.41 / 1.32
     - 5.34 / 4.73
     - 19.1, 15.8, 10.9
   * - ff_cold
     - 2.45 / 1.96
     - 8.41 / 7.64
     - 21.3, 19.1, 15.7

The same comparison at the codes that the lane trained on the new line (47, 14 and 35 at tt,
ss_hot and ff_cold, doc/failures/delay-parked-start.rst) gave 7.48, 7.87 and 9.07 ps worst at
20 ps and 2.00, 1.84 and 2.79 ps at 10 ps.

A 20 ps limit moves clk_even by 5 to 9 ps at every corner, against the 1 ps that would let the
lane take it, so the lane keeps 10 ps. The first line's output moved by 6.8 ps on average at tt
in the same comparison, so the new loads leave the integration error where it was. A loaded
stage still takes about 130 ps at ss_hot and code 63 (2,207 ps over 17 stages), and those slow
edges, not the switches, set the step. The back-end bench holds no delay
line, and its own 20 ps attempt moved its trip points and setups (doc/failures/backend-runtime.rst),
so the same reasoning does not apply there.
