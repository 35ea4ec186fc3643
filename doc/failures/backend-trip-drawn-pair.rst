Back end: trip staircase with the drawn pair
============================================

The back-end bench finds each data slicer's trip point on a staircase about its threshold before
it runs the PRBS at a known overdrive. With the drawn pair the staircase of −1 to +6 mV missed
the trip point at every corner in the whole CI run of 69aef64 ("the trip point lies outside the
levels swept"). A run at tt alone found the trip points at −2.75 and −2.25 mV, below the
threshold, where the schematic's lay above it.

The staircase was widened to ±6 mV. In the whole CI run of f0b7215 the bench then passed at tt
(setup 291 ps, hold 495 ps, 0 errors in 180 bits) and at ff_cold (348 and 488 ps, 0 in 180), and
stopped at ss_hot on "decisions are not monotonic in the input level".

Cause. The staircase rose by 0.5 mV a cycle, so each level was read right after the decision on
the level below it. At ss_hot the +h1 slicer read 0, 1, 0, 1 at −3.5, −3.0, −2.5 and −2.0 mV and
the −h1 slicer 0, 1, 0, 1 at −3.0 to −1.5 mV: a decision of 1 leaves the next one about 0.5 mV
less likely to be 1, through the kick that the deciding comparator leaves on its threshold and
input, so the trip point was read with a memory of the level before it.

Fix. Every level of the staircase now follows a cycle at its bottom (−6 mV, a sure 0), so every
decision is read after a 0 and the staircase measures one trip point. The bench at ss_hot then
gave trip points of −3.25 and −2.25 mV, setup 238 ps, hold 500 ps and 0 errors in 180 bits
(signoff sim of backend at ss_hot, with the comparator estimates of cal-input-error-ss-hot).
