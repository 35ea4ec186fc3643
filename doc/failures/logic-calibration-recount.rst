Logic: trim one code past a crossing that falls on a code
=========================================================

The cases cal_op_plus1/2/3_ss_hot and cal_on_plus1/2/3_ss_hot set op or on at exactly 1, 2 or 3
mean LSB (dac.lsb, 2.851 mV at ss_hot). The logic trimmed each one code above calibrate()'s (2, 3
and 4 against 1, 2 and 3), and the logic bench (signoff sim of bench rtl) failed "every trim
within 1 LSB of its offset" with residuals of 1.000639, 1.001309 and 1.001629 LSB.

Cause. The local steps near Vref 83 in the ss_hot dac.json are larger than the mean (1.000319 to
1.000670 LSB), so calibrate()'s code already lies past the crossing, by 0.9, 1.8 and 3.7 µV. A
trim step of one code waits 64 words, and the first counted word is decided about 56 words (448
ns) after the step. With the single time constant of 112 ns at ss_hot the threshold is then still
53 µV (0.019 LSB) short of its code, on the side of the code before, so a code a few µV past the
crossing reads below it. Settling to within 0.9 µV would take about 113 words a step, and a
crossing can lie closer still to a code.

Fix. Once the density has passed one half, the search steps back one code and counts it again
after CAL_SETTLE words (256, 2.05 µs). The trim stops at that code if the recount reaches one
half, or at the code above if not, in either direction of search. A trim that reaches ±15 without
a crossing takes no recount. The recount adds CAL_SETTLE plus 4 words to each slicer that finds
its crossing. The same bench then trimmed op and on to 1, 2 and 3 at +1, +2 and +3 LSB, equal to
calibrate(), with residuals below 0.002 LSB, and gave 0 failed checks of 184.
