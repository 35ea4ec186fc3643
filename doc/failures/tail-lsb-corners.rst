Tail: LSB and pole code 0 over the corners
==========================================

The tail's unit current is the DAC unit current, which bias_gen sets as
VDDQ over a poly resistor, and the RC resistor is the same poly, so for a
fast pole the amplitude a = I R (1 - r) is a resistor ratio times VDDQ. For
a slow pole a tends to I UI / C, which follows the unit current alone, so
the LSB spreads with the poly corner and temperature at the high pole codes.
With one capacitor for every pole code it also spread with the pole itself,
since R (1 - r) grows with r at a given C.

The first network had 165 fF of MIM at every code. Its LSB ran from
0.33 mV (ss_hot, code 0) to 1.01 mV (ff_cold, code 7), a ratio of 3.1
against the 2.5 of the window from 0.4 to 1 mV, and code 0's pole read at
the buffered node was 0.434 at ss_hot against 0.35. The capacitor is now
split: 55 fF at every code, 110 fF more to vss through three NMOS switches
on pc0, pc1 and pc2 (so at every code but 0), and 32 fF more through two
series switches on pc0 and pc1 (codes 3 and 7). Code 0's resistor was
lengthened and those of codes 3 and 7 shortened to hold their poles. The
following table gives the tail bench's LSB in mV (schematic, fitted at tail
code 32) before and after.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 10 10 10 10 10

   * - corner
     - code 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - tt before
     - 0.436
     - 0.604
     - 0.610
     - 0.684
     - 0.583
     - 0.666
     - 0.642
     - 0.698
   * - tt after
     - 0.592
     - 0.596
     - 0.617
     - 0.599
     - 0.585
     - 0.642
     - 0.641
     - 0.607
   * - ss_hot before
     - 0.328
     - 0.423
     - 0.417
     - 0.519
     - 0.402
     - 0.455
     - 0.437
     - 0.467
   * - ss_hot after
     - 0.480
     - 0.416
     - 0.434
     - 0.447
     - 0.399
     - 0.436
     - 0.432
     - 0.410
   * - ff_cold before
     - 0.542
     - 0.815
     - 0.850
     - 0.977
     - 0.812
     - 0.954
     - 0.931
     - 1.005
   * - ff_cold after
     - 0.684
     - 0.815
     - 0.863
     - 0.866
     - 0.831
     - 0.927
     - 0.933
     - 0.902

The rows that the change moved are given below, before and after, as
tt / ss_hot / ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - row
     - before
     - after
   * - tail_amplitude_top, mV (at least 25)
     - 30.7 / 20.8 / 37.2
     - 39.6 / 25.6 / 46.2
   * - tail_step, mV (at most 1)
     - 0.77 / 0.50 / 1.12
     - 0.65 / 0.55 / 0.97
   * - tail_lsb, mV (at most 1)
     - 0.70 / 0.52 / 1.01
     - 0.64 / 0.48 / 0.93
   * - tail_pole_low (at most 0.35)
     - 0.239 / 0.434 / 0.149
     - 0.110 / 0.181 / 0.070
   * - tail_pole_high (at least 0.85)
     - 0.889 / 0.924 / 0.856
     - 0.899 / 0.928 / 0.858

The "after" figures are from the final network, whose pole is fitted on
both halves together (doc/failures/tail-drive-timing.rst). The margins
left are small: the amplitude at ss_hot is 25.6 mV at pole codes 0 and 7
and 63 LSB of 0.399 mV (25.1 mV) at code 4, the step at ff_cold 0.97 mV,
and the pole at code 7 at ff_cold 0.858. With 40 fF on codes 3 and 7 the
shared pole put the amplitude at ss_hot at 24.9 mV, so that capacitor is
32 fF. The spread over
corners at one code (about 2.2 at code 7) is that of the unit current and
is left. A unit current that does not follow the poly would remove it.
