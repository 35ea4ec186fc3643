Trim bench: decisions out of order within 0.05 mV at ff_cold
=============================================================

A whole sign-off run after thr_dac became current-steering stopped on
sample 1 at ff_cold. The offset search on the −h1 slicer read a 0 at
−0.141 mV and a 1 at −0.186 mV with both codes at 83, and the extractor
refused every record in which a 0 lies above a 1. The two inputs are
0.045 mV apart, less than the 0.094 mV of the bisection's last step. At
that distance from the trip point the comparator's decision also depends on
its previous one, through what is left on its internal nodes after reset.

The extractor now reads a trip point whose decisions disagree by no more
than 0.1 mV, takes the middle of the overlap and reports the overlap as the
resolution (trim.resolution_mv), and still refuses a wider disagreement.
The same sample then gives a raw offset of −0.16 mV on the −h1 slicer and
a residual of 1.34 mV, worst of the pair. Unit tests hold both sides of the
bound.
