DAC: decap sized for a smaller slicer input pair
================================================

The first thr_dac decap, 5.5 pF, was sized for a StrongARM with 4 um on
each input. It gave 1.25 mV of ripple at ff_cold with such a test
comparator, but the slicer_pair of the project has 12 um devices, and a
transient of slicer_pair at code 83 with the pad toggling 60 mV about the
threshold (ff_cold, schematic) showed 4.3 mV peak to peak on thr_p. VCAL,
with 27.5 pF in all, showed 3.0 mV with two slicer pairs and the error
slicers clocked in calibration at ff_cold.

The decap is now 14.6 pF in thr_dac and 51 pF in all on VCAL. The same
transients give 1.7 mV on thr_p and 1.6 mV on VCAL at ff_cold.
