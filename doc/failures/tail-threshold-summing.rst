Tail: the series-resistor summing on the threshold side
=======================================================

The tail was to reach each comparator through a kit resistor R_s between
the thr_dac node and the threshold's cal mux, with a small differential
transconductor per comparator driving +I into the node between R_s and the
mux and -I into the thr node, so that the comparator sees thr + I R_s. A
full scale of 60 mV needs I R_s = 60 mV. The summing was not built, for the
three reasons below, and tail_eq stops at one buffered node per half.

Kick
----

A one-slicer schematic deck at ss_hot (pad from 40 ohm with the termination
and 220 fF, thr_dac at code 83, clk_gen edges of 60 ps, a slow ramp on the
pad, not kept in the project) read the comparator's trip point against the
thr node with R_s and a capacitor C_m from the summing node to vddq, and no
transconductor. The following table gives the trip points.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - R_s, C_m
     - trip point, mV
     - note
   * - 0
     - +1.7
     - as today
   * - 2 kohm, 20 fF
     - +3.7
     -
   * - 3 kohm, 1 fF
     - +1.7
     - only the mux junctions and the comparator input on the node
   * - 3 kohm, 20 fF
     - beyond +20
     - the node sits 48 mV above thr just before each clock edge
   * - 3 kohm, 300 fF
     - beyond +20
     -
   * - 3 kohm, 1 pF
     - about +8.5
     -
   * - 3 kohm, 3 pF
     - about +3.7
     -
   * - 5 or 8 kohm, 1 or 50 fF
     - beyond +20
     -

The comparator draws about 20 fC from its threshold side at the clock edge
and returns it at precharge. Behind R_s that charge leaves a sawtooth on the
summing node which has not decayed by the next edge once R_s C is more than
about 150 ps, and the node then carries a static offset that the ramp reads
as a shift of the trip point. Only R_s of 2 kohm or less with no added
capacitance, or several pF on the node, keep the shift within a few mV.
Several pF would have to move with the tail every UI, which costs hundreds
of uA.

Headroom
--------

Both signs of I need a source into a node near VDDQ. The high error slicer
sits at the one level plus 24 mV, about 46 mV below VDDQ at the expected
levels of the budget, and the tail lifts it further. No PMOS source from
vdd stays in saturation there. An NMOS pair that only sinks draws its
common-mode current 2 I_0 through R_T, which shifts every threshold by
2 I_0 R_T, 228 mV at I_0 = 20 uA.

Energy
------

With R_s at 2 kohm, 60 mV needs 30 uA of signal current a comparator, so at
least 60 uA of class-A bias, and 420 uA for seven comparators, about 0.38
pJ/bit against the tail's budget of 0.3 pJ/bit.

What stays open
---------------

tail_eq (the RC, its drive and the buffers) is built and measured by the
tail bench. slicer_pair, err_slicers and rx_lane are unchanged. The kick of
the comparators on the tail node, the slicers' kicked offset and clock to
output with the tail, and tail_vmargin cannot be measured until a summing
placement that meets the kick, headroom and energy together is found and
reviewed.
