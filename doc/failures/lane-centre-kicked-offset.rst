Lane: DR-1 check against the centre comparator's kicked offset
==============================================================

The whole CI run of 8910d90 gave err_alignment_errors = 1 at ss_hot (lane bench, drawn pair
extracted, 144 bits compared), where every earlier run had given 0. The DR-1 check compares each
centre error bit with the sign of the centre comparator's differential input, in_c − ref_c, at the
centre slicer's aperture, and leaves out inputs within 2 mV of zero. The one mismatch was an input
of −2.09 mV that the centre slicer read as a one.

Cause. The check took zero on the kicked input as the comparator's decision point. The aperture
bench shows that the kick compresses the differential input and shifts it, by −3.8 mV for the
data slicers at ss_hot, so the comparator decides at that shift on the kicked input and not at
zero. An input of −2.09 mV on the kicked input lies on the side of a one. The margin rows already
take the shift into account through the model, and the DR-1 check did not.

Fix. The aperture bench now probes the centre comparator's inputs as well and records its kicked
gain and offset, and the DR-1 check takes each kicked input back to the undisturbed one with them
before it compares the sign and applies the 2 mV band.

The lane at ss_hot then gave err_alignment_errors = 0 with the same 144 bits compared and the
same margin of 85.75 mV (signoff sim of lane at ss_hot). The centre comparator's kicked gain
was 0.869 and its kicked offset −3.40 mV, so the input of −2.09 mV stands for an undisturbed
+1.5 mV, inside the 2 mV band.

