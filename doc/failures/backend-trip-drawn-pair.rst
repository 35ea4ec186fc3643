Back end: trip staircase with the drawn pair
============================================

The back-end bench finds each data slicer's trip point on a staircase about its threshold before
it runs the PRBS at a known overdrive. With the drawn pair the staircase of −1 to +6 mV missed
the trip point at every corner in the whole CI run of 69aef64 ("the trip point lies outside the
levels swept"). A run at tt alone found the trip points at −2.75 and −2.25 mV, below the
threshold, where the schematic's lay above it.

The staircase was widened to ±6 mV. In the whole CI run of f0b7215 the bench then passed at tt
(setup 291 ps, hold 495 ps, 0 errors in 180 bits) and at ff_cold (348 and 488 ps, 0 in 180), and
stopped at ss_hot on "decisions are not monotonic in the input level": one decision on the
0.5 mV staircase went back to 0 above the first 1.

Not mended yet.
