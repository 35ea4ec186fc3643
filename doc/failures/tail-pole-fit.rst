Tail bench: one half's fit ran off to r = 0.995
===============================================

The tail bench first fitted a and r to each half's kernel alone, by least squares over the taps
k = 2 to 8. A half alone has 30 samples for 11 unknowns, and at pole code 7 and ss_hot its fit ran
off to r = 0.995.

Both halves follow the one RC, so the bench now fits one pole to both kernels, each half keeping
its own a, tap at k = 1 and error. It takes the a and r with the least sum of absolute distances,
the sum that the error figure reports, which read 4.65 mV against 4.86 by least squares for the
same circuit (the last drive of doc/failures/tail-drive-entry.rst, tt).
