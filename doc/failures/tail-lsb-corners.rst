Tail: LSB and pole code 0 over the corners
==========================================

The tail's unit current is the DAC unit current, which bias_gen sets as
VDDQ over a poly resistor, and the RC resistor is the same poly, so for a
fast pole the amplitude a = I R (1 - r) is a resistor ratio times VDDQ. For
a slow pole a tends to I UI / C, which follows the unit current alone. The
LSB therefore spreads with the poly corner and temperature at the high pole
codes, and with the pole itself between codes, as the following table gives
(tail bench, schematic, LSB in mV fitted at tail code 32).

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 10 10 10 10 10

   * - corner
     - code 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - tt
     - 0.436
     - 0.604
     - 0.610
     - 0.684
     - 0.583
     - 0.666
     - 0.642
     - 0.698
   * - ss_hot
     - 0.328
     - 0.423
     - 0.417
     - 0.519
     - 0.402
     - 0.455
     - 0.437
     - 0.467
   * - ff_cold
     - 0.542
     - 0.815
     - 0.850
     - 0.977
     - 0.812
     - 0.954
     - 0.931
     - 1.005

The LSB runs from 0.33 mV at ss_hot to 1.01 mV at ff_cold, a ratio of 3.1
against the 2.5 that the window of 0.4 to 1 mV allows, so no scaling of R
and C meets both tail_amplitude_top at ss_hot and tail_step at ff_cold.
Switched capacitors on pole_code would flatten the spread between pole codes
(C in proportion to (1 - r) / ln(1/r), 1.8 times from code 0 to code 7),
and a unit current that does not follow the poly would flatten the corners.
Neither was built.

The pole at code 0 is read at the buffered node, where the followers' lag
after the decision's entry adds to the RC's own decay. Shortening code 0's
first segment from 0.99 to 0.40 um moved the read pole from 0.366 to 0.239
at tt but from 0.452 to 0.434 at ss_hot only, against 0.35.
