Slicer: cal mux resistance turned kickback into offset
======================================================

When the clock rises, the input pair forms its channels and draws about
20 fC from each input. On the threshold side that charge comes from the
decap of thr_dac, which moved 3 mV. On the data side it comes through
the cal mux, whose 800 ohm on-resistance (6 um PMOS at the time) let the
slicer input dip by 150 mV during the decision. The first slicer_pair deck
at ss_hot (clock-to-Q, pad at threshold +/-10 mV through 20 ohm) resolved
every edge as a zero.

Each threshold now reaches its comparator through a cal_mux of its own, with
both paths on the DAC output and the same cal_en wiring, so both inputs see
the same on-resistance and junctions in either mode. The two dips then match
to within the 10 mV signal, so the kick is common mode, and the same deck
gives 208 ps clock-to-Q at ss_hot.
