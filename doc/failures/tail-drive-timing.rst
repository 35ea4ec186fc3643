Tail: the decision's entry into the RC
======================================

The tail's kernel is a r^(k-2) only if each decision's current enters the
RC at the sampling instant of the next bit, and the same way whether or not
the decision changes. Any delay d of the change at the buffered node,
counted from the sampling instant, shortens h2 to A (1 - exp(-(UI - d)/tau))
against A (1 - r) exp(d/tau) for the taps after it. The first cuts of
tail_eq failed on that. All figures below are from the tail bench at tt on
the schematic, tail code 32, the error being the worst over the pole codes
and halves.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - drive
     - entry, ps
     - error, mV
     - cpu_s
   * - pass-gate select of dec_even and dec_odd, two inverters to the
       steering pair, followers of 10 uA
     - up to 119
     - 20.0
     -
   * - pass gates straight onto a cascoded steering pair
     - 1 to 22
     - 16.5
     -
   * - the same, followers of 20 uA
     - 1 to 22
     - 12.5
     - 109
   * - branch clocks, branch switches below the decision pairs, 64 bits
     - -1 to 47
     - 13.8
     - 136
   * - branch switches above the decision pairs, followers with short sinks
     - -1 to 44
     - 4.9
     - 138

Three causes were found in the waveforms. Two inverters behind the pass
gates put the change 110 ps after the clock crossing. A cascode source
turned off rose about 0.3 V, and each time its side turned back on the
current went first into that node, so the RC got the current about 150 ps
late at every change of decision and on time between them, which no kernel
describes. A branch switch below its decision pair did the same with its own
floating node. With the branch switches above the pairs, a switch that turns
on lifts its node with charge from the RC node it feeds, and the RC node
alone then gives 2.7 mV at pole code 3 against 7.9. A select that crossed
near mid-rail turned both sides off and stalled the common source, so the
branch clocks rise fast and fall slowly and overlap high at every bit edge.

What is left
------------

With the capacitance split of doc/failures/tail-lsb-corners.rst the network
gave 3.57 / 4.05 / 3.69 mV at tt / ss_hot / ff_cold, and 3.88 / 4.21 / 3.92
mV in its final form, with 32 fF on codes 3 and 7 and the shared pole fit
below. The kernel's
early taps are short against its late decay. Fitted on both halves' samples
together at pole code 3 (tt), the taps run 18.6, 13.1, 9.2, 5.8, 3.5, 1.9
mV, ratios of 0.70 falling to 0.58, the RC's own pole: h2 is a third short
of the decay that the later taps extrapolate to, as a delay of about 140 ps
would make it. The change of side is centred 14 ps after the sampling
instant and the followers lag about 50 ps. Doubling the followers' current
took the error at tt from 3.57 to 3.22 mV for 0.07 pJ/bit more, so it was
not kept. One suspect for the rest is the branch that turns off: its decision
pair still conducts, so its node falls from about 1.05 V to the common
source and gives the current source about 0.9 fC, which the branch that
turns on then does not draw from the RC, some 55 ps at tail code 32 and
more at lower codes. A second branch switch under each decision pair, so
that both of a branch's nodes float at their working levels while it is off,
was tried and gave 4.34 mV at tt against 3.57, with the amplitude at tail
code 63 down from 39.0 to 31.2 mV, so it was not kept and the cause stays
unconfirmed.

Two more changes were tried at the three corners. A slower fall of the
branch clocks (NMOS of 0.5 um length) kept the common source from dipping
at each change, but moved the end of the entry to 98.9 ps at ss_hot against
70. An equaliser across each idle decision pair, on while its branch is off,
removed the 2.6 mV that a decision's change put on the RC before its entry
and left a kernel whose taps from k = 3 on follow the RC's pole. It gave 2.40
/ 11.7 / 3.45 mV at tt / ss_hot / ff_cold: at pole code 7 and ss_hot a tap
of about 1 mV appeared at k = 1, which no run explained, so it was not kept.

A half alone has 30 samples for 11 unknowns, which at pole code 7 and ss_hot
let its fit run off to r = 0.995. Both halves follow the one RC, so the
bench now fits one pole to both kernels, each half keeping its own a, tap
at k = 1 and error.

The fit of a and r was first by least squares over the taps k = 2 to 8. The
bench now takes the a and r with the least sum of absolute distances, the
sum that the error figure reports, which read 4.65 mV against 4.86 for the
same circuit as the fifth row above.
