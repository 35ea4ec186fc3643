Backend bench: a 1 mV input about the DAC threshold
===================================================

The first backend bench set every slicer input 1 mV above or below the
slicer's DAC threshold, as held at the operating point. At ss_hot every error
slicer and the odd pair read 0 whichever side the input sat, and at tt and
ff_cold the even pair read mostly 1 and the odd pair mostly 0, with 21 errors
in 72 data bits. The slicer alone on a staircase trips about 2.25 mV above its
DAC threshold at every corner, and that point moves by more than 1 mV with the
clock edge and pad that the comparator's kick meets, so an input placed open
loop cannot be 1 mV beyond it in another deck.

The bench now finds the trip points of the even pair on a 0.5 mV staircase,
runs the PRBS at 10 mV beyond them, where every decision is sure and the bits
can be checked, and takes the extra clock to output of a 1 mV decision, which
the pair alone shows on alternating inputs 1 mV and 10 mV beyond its trip
points, off every setup. That extra delay was 52.5 ps at ss_hot, 35.5 ps at tt
and 23.0 ps at ff_cold.
