Back end: first capture on the edge that closes the dfe_mux latch
=================================================================

The dfe_mux latch is transparent while its slicer clock is high, and the first
flop of its deser4 shifts on the other clock's rising edge, which is the same
instant. Its setup was therefore one UI less the slicer's clock to output and
the mux, behind two inverters of shift clock buffer. The latch output stays
valid until a latch delay after the next opening edge, so almost all the spare
time sat on the hold side.

The backend bench measured the old back end at ss_hot with every decision
about 1 mV from its DAC threshold: 0 errors in 180 bits, 150.2 ps of setup
(odd stream) and 592.5 ps of hold. Those decisions sat closer to the slicer's
own trip point than 1 mV (see backend-bench-trip.rst), so that setup is for an
input of unknown size below 2 mV.

The shift clock buffer in deser4 now has four stages, which moves every first
capture later into the valid window. The three error dfe_mux select dp for
good (sel at vdd, dn at vss) in rx_backend, so dec_odd drives only the even
mux and every error slicer drives one mux leg as a data slicer does. The same bench then gave, on
schematics, a setup at 1 mV of 286.0 / 338.1 / 386.7 ps and a hold of 499.7 / 494.7 / 488.6 ps at
ss_hot / tt / ff_cold, with 0 errors in 180 bits at each corner.
