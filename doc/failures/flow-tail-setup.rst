Flow: slow setup with the summed LMS and the tail's training
============================================================

Failure. The logic with one LMS update a word and the tail's training (branch tail-rtl) routed
with no violation and met hold at both corners, but missed setup at ss_100C_1v60 in every flow
run (``signoff sim`` of bench flow, four threads, one run at a time on one host), against the
locked 0 and the project's 0.3 ns:

.. list-table::
   :header-rows: 1
   :widths: 20 16 64

   * - Commit
     - Slow setup, ns
     - Worst endpoint
   * - 7c8ec33
     - −0.223
     - tail quantiser (doc/failures/logic-tail-quantiser.rst)
   * - 342f76d
     - −0.572
     - LMS Vref
   * - c0b905a
     - −0.273
     - scan window; then LMS stage 1 (−0.185), error codes (−0.177)
   * - 691de33
     - −0.686
     - scan path to dly_code
   * - 66f96cc (no tail)
     - −0.723
     - LMS stage 1 (−0.914 after global routing)
   * - f1f922f
     - −0.544
     - LMS stage 1, the word's sum (−0.810 after global routing)

Cause. Stage 1 of the summed LMS formed the kept steps and their adder tree behind the FIFO's
read data in one clk cycle, with the rounding in the same stage or the next, and the endpoints
move by up to 0.4 ns from one placement to the next.

Fix. The rounding has a stage of its own (a fourth LMS stage, one word more of update latency),
and the PRBS checker's lock tests the OR of a word's mismatches, its counts written as trees. A
flow run of ddd81a8 had shown the lock at −0.337 ns and the moves' stage at 0.223 ns. With both
changes and the tail's amendments (f80e5ca) the flow met 0.351 ns, the register read port being
the worst path, with no routing or antenna violation.
