Model: calibration trim biased by one code
==========================================

The first calibration in the model stepped each trim away from 0 until the
noiseless slicer's decision flipped, as the logic steps it. With no offset,
VCAL and the slicer's threshold are equal at trim 0, so the strict comparison
read zero there and the search stopped at +1. The first
``python3 -m coeffshift.train`` on tests/cases/synthetic wrote a trim of 1
for all seven slicers with every offset at 0.

A real slicer at that tie has a ones density of one half, which is where the
logic stops. The model now takes the code nearest the crossing, where that
density passes one half, and fails a slicer whose crossing lies beyond the
trim range. test_model_codes.py checks +6, -6, +3.1 and 0 mV (trims 2, -2, 1
and 0) and +-60 mV (calibration failure).
