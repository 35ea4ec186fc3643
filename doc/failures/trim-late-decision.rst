Trim bench: an undecided latch output at ss_hot
===============================================

The trim deck first read each decision 450 ps after the clock edge. On
sample 2 at ss_hot one step of the bisection left the input 0.1 mV from the
trip point, and the SR latch output stood at 0.81 V at that instant, so the
extractor refused the run. A 10 mV input resolves in 209 ps there, but each
decade less overdrive adds to the regeneration time.

The deck now reads the decision 900 ps after the edge, while the latch holds
through the precharge phase. Every step of the same sample then reads
within 0.08 V of a rail.
