Model: error-slicer code sum past 255
=====================================

The first code-sum test at the 2.5 mV LSB extreme took a 160 mV level, h1 at
63 codes, the 8-code offset and a 15-code trim together, and the zero level's
low slicer came to code 259 at a 273 mV midpoint (pytest
tests/test_model_codes.py). The architecture's sum of 100 + 63 + 16 covers the
data slicers only, and the error slicers add the level on top.

The level and h1 cannot both be that large, because their sum stays within
half the swing when ones sit at VDDQ. With that bound the largest sum is 241
at 2.5 mV and 273 mV. The one level's high slicer after a one can ask for a
threshold above VDDQ, and saturation parks it at code 0, which no input
reaches. Every sum saturates rather than wraps, in the model and the logic,
and the test now holds level plus h1 to the half swing.
