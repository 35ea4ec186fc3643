Tail: no summing on the threshold side
======================================

The tail was to reach each comparator on its threshold side, first through a kit resistor R_s
between the thr_dac node and the threshold's cal mux with a transconductor driving the node
between them. On a one-slicer schematic deck at ss_hot, R_s of 3 kohm with 20 fF moved the trip
point beyond +20 mV against +1.7 mV as built.

Cause. The comparator draws about 20 fC from its threshold side at every clock edge and returns it
at precharge. A node behind a resistor keeps a sawtooth that has not decayed by the next edge once
R_s C exceeds about 150 ps, so it must either be held by picofarads (about 1.4 pF for 2 mV of kick
across the aperture, 10 pF for the whole charge), which must move with the tail every UI, or be
fed by a standing current from VDDQ, which has no headroom 46 mV below it. Five placements were
estimated or simulated on one-slicer decks, and none met the kick (2 mV), the headroom near VDDQ
and the tail's 0.3 pJ/bit together.

- One buffered node a half as the return of every R_T and decap: about 0.96 pJ/bit with an ideal
  driver, the node within the full scale of VDDQ.
- A PMOS follower a comparator: −16.9 mV of kick on its gate and the trip point at −18.8 mV at tt.
- R_s of 2 kohm with a pair a comparator: trip point 6.9 to 12.8 mV off, 151 / 156 mV below VDDQ at
  40 uA, about 0.38 pJ/bit.
- A driven decap of 1.8 to 3.6 pF a comparator: about 6 pJ/bit with a driver that settles in a UI.
- Charge-mode summing: every constraint but energy, about 1.5 pJ/bit in its switches.

Fix. None was built. The tail enters each comparator through an auxiliary differential pair whose
gates take the half's buffered tail nodes (architecture section 11, DR-50), and charge-mode
summing stays the fallback. doc/tail.rst, section 3, gives the study's decks and figures. Until
then no comparator sees the tail and tail_vmargin stands in signoff/pending.
