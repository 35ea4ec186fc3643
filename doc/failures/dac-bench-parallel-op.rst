DAC bench: one operating point with 256 DACs
============================================

A first form of the dac bench put 256 thr_dac instances, each with its code
tied to vdd and vss, on one nbias and solved a single operating point. The
tt run grew past 7 GB and had not converged after ten CPU-minutes, so it was
stopped.

The bench now alters eight code-bit sources and solves one operating point
a code in a loop, about 20 CPU-s at tt. Its trip-point transient was also
cut from a 5 ps to a 20 ps step limit, which brought the whole bench from
192 CPU-s to 87 CPU-s at tt.
