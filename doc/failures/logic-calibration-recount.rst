Logic: trim one code past a crossing that falls on a code
=========================================================

The cases cal_op_plus1/2/3_ss_hot and cal_on_plus1/2/3_ss_hot set op or on
at exactly 1, 2 or 3 mean LSB (dac.lsb, 2.851 mV at ss_hot). The logic
trimmed each one code above calibrate()'s, and the logic bench (signoff sim
of bench rtl, tt) failed "every trim within 1 LSB of its offset" with a
residual printed as 1.0.

The residual and the local steps from the ss_hot dac.json, at Vref 83, are
the following.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 22 34

   * - Offset
     - Trim, logic
     - Trim, calibrate()
     - Residual of the logic's trim, LSB
     - Step between the logic's trim and the code below, LSB
   * - +1 LSB
     - 2
     - 1
     - 1.000639
     - 1.000319
   * - +2 LSB
     - 3
     - 2
     - 1.001309
     - 1.000670
   * - +3 LSB
     - 4
     - 3
     - 1.001629
     - 1.000319

The steps near Vref are larger than the mean step, so calibrate()'s code
already lies past the crossing, by 0.9, 1.8 and 3.7 µV. The logic's trim is
therefore more than one local step from the crossing, and a check in units
of the local step would fail as well. The cause is the settle. A trim step
of one code waits 64 words, and the first counted word is decided about 56
words (448 ns) after the step. With the single time constant of 112 ns at
ss_hot, the threshold is then still 53 µV (0.019 LSB) short of its code, on
the side of the code before, so a code that lies a few µV past the crossing
reads below it. Settling to within 0.9 µV would take about 113 words a step,
and a crossing can lie closer still to a code.

Once the density has passed one half, the search now steps back one code
and counts it again after CAL_SETTLE words (256, 2.05 µs). The trim stops at
that code if the recount reaches one half, or at the code above if not. This
holds for a search in either direction. A trim that reaches ±15 without a
crossing takes no recount. The recount adds CAL_SETTLE plus 4 words to each
slicer that finds its crossing. The same bench then trims op and on to 1, 2
and 3 at +1, +2 and +3 LSB, equal to calibrate(), with residuals below
0.002 LSB, and gave 0 failed checks of 184.
