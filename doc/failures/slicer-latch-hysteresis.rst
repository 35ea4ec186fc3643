Slicer: SR latch load gave the comparator a memory
==================================================

The first slicer hung a NAND SR latch straight on the StrongARM outputs. With
the set input on the top device of the NMOS stack, the input capacitance of
each NAND depended on the stored state, and the comparator kept its previous
decision against a 10 mV input at tt (clock-to-Q deck with alternating
+10/-10 mV, outn fell on every edge). Moving the inputs to the bottom of the
stack removed that, but a latch whose pull-up PMOS is driven straight from a
comparator output still showed 3.2 mV of hysteresis in the slow-ramp offset
deck (tt, no mismatch). That PMOS turns on weakly during the common-mode dip
of both outputs, moves q a little, and its gate-drain capacitance feeds that
back into the comparator in favour of the stored state.

Each comparator output now drives a single inverter, whose load does not
depend on the state, and the latch is built behind those inverters. The
rising and falling ramps of the same deck then trip 0.5 mV apart, within
its 1 mV step.
