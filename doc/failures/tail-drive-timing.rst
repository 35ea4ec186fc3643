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

The followers lag the RC by about 50 ps, and the change starts at the
sampling instant, so the error stays near 4.7 mV at tt against 2 mV. The
last row's error was read by a least-squares fit of a and r. The bench now
fits the a and r with the least sum of absolute distances, the sum that the
error figure reports, which gave 4.65 mV on the same run.
