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

Cause. Stage 1 of the summed LMS forms the eight kept flags, their steps and a three-level adder
tree behind the FIFO's read data in one clk cycle. With the rounding to a power of two in the
same stage the LMS alone left −0.723 ns, and with the rounding moved to stage 2 the sum alone
still ended 0.81 ns short after global routing. The threshold codes' 11-bit sums and the scan's
window registers sit within 0.3 ns of the limit too, and the endpoints move by up to 0.4 ns from
one placement to the next.

Fix. Not made. The steps need a register of their own ahead of the adder tree (a fourth LMS
stage, one cycle more of update latency), and the scan and code paths their room back. Until the
flow meets 0.3 ns, rtl/ keeps the closed-form LMS of 0108111 (0.305 ns in the clean-clone run of
b2d4da5), and the summed LMS and the tail's training stay on branches lms-word, tail-rtl and
tail-model.
