Slicer: first cut missed clock-to-Q at ss_hot
=============================================

The first StrongARM (input pair 6/0.3 um, 2 um cross-coupled devices, 4 um
tail) with a 1.5 um NAND latch took 431 ps from clock to a falling q at
ss_hot with 10 mV of input and 10 fF on each output. The comparator alone
crossed mid-rail after 149 ps, but its outputs then hovered near 1 V for
about 100 ps before they split, and both NAND stages saw those slow edges.

A sweep of the device widths at ss_hot set the tail to 10 um, the input pair
to 12/0.2 um, the cross-coupled NMOS to 5 um low-Vt and the PMOS to 3 um.
The latch stages behind the comparator are skewed for the evaluating edge
and its drivers are 5 um PMOS and 2 um NMOS. The slicer_pair clock-to-Q deck
now gives 209 ps at ss_hot.
