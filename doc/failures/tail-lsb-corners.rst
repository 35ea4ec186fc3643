Tail: LSB and pole code 0 over the corners
==========================================

The tail's unit current is the DAC unit current, which bias_gen sets as VDDQ over a poly
resistor, and the RC resistor is the same poly, so for a fast pole the amplitude a = I R (1 − r)
is a resistor ratio times VDDQ. For a slow pole a tends to I UI / C, which follows the unit
current alone, so the LSB spreads with the poly corner and temperature at the high pole codes.
With one capacitor for every pole code it also spread with the pole, since R (1 − r) grows with r
at a given C.

The first network had 165 fF of MIM at every code. The tail bench (schematic, fitted at tail code
32) gave an LSB from 0.328 mV (ss_hot, code 0) to 1.005 mV (ff_cold, code 7), a ratio of 3.1
against the 2.5 of the window from 0.4 to 1 mV, and code 0's pole read at the buffered node was
0.434 at ss_hot against the 0.35 allowed.

The capacitor is now split: 55 fF at every code, 110 fF more to vss through three NMOS switches on
pc0, pc1 and pc2 (every code but 0), and 32 fF more through two series switches on pc0 and pc1
(codes 3 and 7). Code 0's resistor was lengthened and those of codes 3 and 7 shortened to hold
their poles. The LSB then runs from 0.399 mV (ss_hot, code 4) to 0.933 mV (ff_cold, code 6), and
the rows moved as below, before against after, at tt / ss_hot / ff_cold. The figures after are
from the final network, whose pole is fitted on both halves together
(doc/failures/tail-pole-fit.rst).

- tail_amplitude_top (at least 25 mV) 30.7 / 20.8 / 37.2 against 39.6 / 25.6 / 46.2 mV.
- tail_step (at most 1 mV) 0.77 / 0.50 / 1.12 against 0.65 / 0.55 / 0.97 mV.
- tail_lsb (at most 1 mV) 0.70 / 0.52 / 1.01 against 0.64 / 0.48 / 0.93 mV.
- tail_pole_low (at most 0.35) 0.239 / 0.434 / 0.149 against 0.110 / 0.181 / 0.070.
- tail_pole_high (at least 0.85) 0.889 / 0.924 / 0.856 against 0.899 / 0.928 / 0.858.

The margins left are small: the amplitude at ss_hot is 25.6 mV at pole codes 0 and 7 and 63 LSB
of 0.399 mV (25.1 mV) at code 4, the step at ff_cold 0.97 mV and the pole at code 7 at ff_cold
0.858. With 40 fF on codes 3 and 7 the shared pole put the amplitude at ss_hot at 24.9 mV, so that
capacitor is 32 fF. The spread over corners at one code (about 2.2 at code 7) is that of the unit
current and is left. doc/tail.rst gives the LSB of every pole code.
