Trim bench: the first edge after an operating point read another offset
=======================================================================

The first trim deck took each decision from the first clock edge of a short
transient started at an operating point. On sample 1 at tt the raw offsets
came out at 5.27 mV and 2.69 mV, where decisions read on the tenth edge gave
2.65 mV and 1.62 mV. The first edge meets inputs and comparator nodes that
have never been kicked or precharged, which no later edge does.

Each decision is now read from the second edge. It gave 2.60 mV and 1.57 mV
on the same sample, within 0.05 mV of the tenth edge, at one more clock
period a decision.
