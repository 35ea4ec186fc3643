Logic: calibration settle as short as the code loop
===================================================

After the ones count of calibration was registered for timing, the logic
bench at tt and ss_hot trimmed en to +1 with no offset, 1.0004 LSB from its
crossing, and failed its check of 1 LSB. The bench showed the odd codes still
parked for ep through all but the last of the 8 settle words after the slicer
changed, so the first of the 4 counted words carried 3 ones of 8 from the
code change, and the count of exactly half at the tie came out at 15 of 32.
The code-to-decision loop is about 8 words in the bench, and the settle was 8.

The settle register now resets to 16 words, for calibration, scans and
alignment alike. The same bench run then trims every slicer to 0 with no
offset at all seven trained cases. The thr_dac settling is not in that loop
yet, so the settle covers about 1.5 of its time constants at a trim step.
