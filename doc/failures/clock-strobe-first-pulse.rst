Strobe path: first pulse lost after a full-swing preamble
=========================================================

The first strobe-path run started both drivers at their DC levels, DQS_T
high, as the lane does, and matched the n-th clk_even edge with the n-th
DQS_T edge. At ss_hot it failed: the extractor found no clk_even edge where
code 16 should have put one. The channel's slow tail leaves the first pad
cycle short, the first pulse died in the delay line, and every later edge was
paired with the wrong strobe edge, one period too late.

The drivers now start near mid-swing, DQS_T 5 % of the swing below DQS_C, so
the first pulse is nearly full and the delay settles to 0.2 ps within 14
cycles. Only code 0 is paired by count; every later code takes the one edge
near the previous code's instant. A static run from a DC start at ss_hot and
code 63 still loses the first pulse and drifts by 80 ps over ten cycles,
because the gate capacitors of the enabled cells start from the DC level
rather than one threshold below VDD. A bench that compares clk_even edges
with the strobe must therefore pair them by time, not by count.
