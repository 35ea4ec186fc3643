Small benches: CPU time of their own decks
==========================================

The flip, cal, pattern, delay, slicer and channel benches were profiled at tt
from their ngspice logs (`rusage all`). Each change below was run old against
new on the same corner, with the figures compared one by one. CPU seconds are
the bench's cpu_s figure where `signoff sim` ran it, and ngspice's user and
system time where a deck ran by hand in a copy of a run folder, under
signoff's own ngspice start-up file (compatibility mode hsa, which selects
the sparse solver unless a deck asks for KLU). They move by up to a third with
the machine's load.

Calibration deck
----------------

cal.sp ran 40 ns with a 5 ps step and measured the last ten clock cycles. The
slicer inputs repeat from the second cycle on, to 0.1 uV at tt and ss_hot and
to 1 uV at ff_cold. VCAL still drifts by about 3 uV a ns as its DAC follows the
kicks' average, so the ripple over ten cycles falls by 0.1 to 0.2 uV for
every nanosecond the window moves later. The deck now runs 20 ns and measures cycles
10 to 19, with KLU and only the measured nodes kept. The window reads the
ripple 1 to 4 uV higher than before, which errs on the safe side of its limit.

The following table gives the runs. The old deck's CPU seconds at tt are the
bench's, at ss_hot and ff_cold the deck's alone, run by hand.

.. list-table::
   :header-rows: 1

   * - Corner
     - Old, CPU s
     - New, CPU s
     - Input error, mV, old against new
     - VCAL ripple, mV, old against new
   * - tt
     - 344.1
     - 102.5
     - 0.297, 0.297
     - 1.438, 1.440
   * - ss_hot
     - 320.6
     - 97.5
     - 0.634, 0.634
     - 1.174, 1.175
   * - ff_cold
     - 330.9
     - 89.7
     - 0.179, 0.179
     - 1.790, 1.794

A 10 ps step limit would have halved the transient again, but both figures
fell by 7 uV at tt (0.290 and 1.431 mV), so the 5 ps step stays.

Pattern bench
-------------

The bench ran the lane deck twice, once a level. Both transients now run in
one ngspice session, the second after the DQ source is altered to the zero
level, and each ends 100 ps past the energy window (bit 62) instead of at bit
64. The deck prints the pad's mean over the window for each level, and the
bench fails if the two are less than 100 mV apart. At tt the bench took 552.7
CPU-s against 565.7, with 7,156 accepted time points against 7,359 and one
expansion of the kit's devices (10 to 16 s) instead of two. The energies were
5.9885 and 5.9044 pJ/bit in both runs, to four decimals.

The lane's power repeats every 4 ns, with clk_div, and the energy window of
19 strobe periods is not a whole number of those cycles, so the figure depends
on where the window starts. The reset at 8 ns cannot move by a whole cycle,
because the strobe reaches the slicers only at about 4 ns, so the warm-up
stays.

Delay bench
-----------

delay.sp now uses KLU and keeps only the written nodes. At ss_hot the deck
took 65.9 CPU-s against 78.2 when both ran side by side, and every
figure of the sweep and of both held codes was the same. At tt the bench took
65.6 CPU-s against 65.8 in a run under heavier load, with every figure the
same.

Slicer bench
------------

slicer_ctoq.sp read its last decision after the fourth clock edge at 3.5 ns
but ran to 6 ns. It now stops at 4.5 ns, with KLU and only the read nodes
kept. Side by side, the deck took 10.1 CPU-s against 18.6 at tt and 12.3 against 18.4 at ss_hot, and the clock to output was the same (189.45 and 245.703 ps).

Tried and dropped
-----------------

A `.save` of the four read nodes in flip.sp gave the same waveforms at all
three corners, but the deck took 79.0, 81.5 and 92.2 CPU-s against 84.3, 78.3
and 90.3 (tt, ss_hot, ff_cold), no saving beyond the load's spread, so the deck
is unchanged. The flip deck holds code 0 for 17 strobe periods before the
first measured edge, because the strobe table is taken after the same settle
and the path's delay moves by 0.7 ps between its 8th and 14th edge. The
channel bench is one operating point and one AC sweep, and was left as it is.

Of the flip bench's 466 CPU-s at tt, its own deck took about 80. The rest are
the shared block runs, of which the aperture sweep (7,465 time points at a
2 ps step limit) and the pulse response (4,920 points at a 5 ps limit) are the
largest.
