Tail: the decision's current entered the RC late
================================================

The tail's kernel is a r^(k−2) only if each decision's current enters the RC at the sampling
instant of the next bit, and the same way whether or not the decision changes. A delay d of the
change at the buffered node, counted from the sampling instant, shortens h2 to A (1 − exp(−(UI −
d)/tau)) against A (1 − r) exp(d/tau) for the taps after it. The first cuts of tail_eq failed on
that. The figures below are from the tail bench at tt on the schematic, tail code 32, the error
being the worst over the pole codes and halves (limit 2 mV).

- Pass-gate select of dec_even and dec_odd, two inverters to the steering pair, followers of
  10 uA: entry up to 119 ps, error 20.0 mV.
- Pass gates straight onto a cascoded steering pair: entry 1 to 22 ps, 16.5 mV, and 12.5 mV with
  followers of 20 uA (109 CPU-s).
- Branch clocks with branch switches below the decision pairs, 64 bits: entry −1 to 47 ps,
  13.8 mV (136 CPU-s).
- Branch switches above the decision pairs, followers with short sinks: entry −1 to 44 ps,
  4.9 mV (138 CPU-s).

Cause. Three faults showed in the waveforms. Two inverters behind the pass gates put the change
110 ps after the clock crossing. A cascode source that turned off rose about 0.3 V, and each time
its side turned back on the current went first into that node, so the RC got the current about
150 ps late at every change of decision and on time between them, which no kernel describes. A
branch switch below its decision pair did the same with its own floating node.

Fix. The branch switches sit above the decision pairs, where a switch that turns on lifts its node
with charge from the RC node it feeds (2.7 mV from the RC node alone at pole code 3, against 7.9).
A select that crossed near mid-rail turned both sides off and stalled the common source, so the
branch clocks rise fast and fall slowly and overlap high at every bit edge. The error left is in
doc/failures/tail-drive-timing.rst.
