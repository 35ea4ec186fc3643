Calibration: slicer input off VCAL at ss_hot with the drawn estimates
=====================================================================

The whole CI run of f0b7215 gave a slicer input 1.043 mV from VCAL in calibration at ss_hot
(cal bench), against the project's 1 mV (row cal_input_error), with 0.583 and 0.369 mV at tt and
ff_cold. The run of 69aef64, with the drawn pair but the error slicers' and VCAL DAC's wire
estimates still at their first values, gave 0.832 mV at ss_hot. Between the two runs the
estimates of the undrawn slicer and DAC copies were raised to the drawn pair's extracted figures
(comparator outputs 2 to 8 fF, inputs 5 to 12 fF, DAC output 10 to 85 fF plus 660 fF to vddq,
nbias 20 to 310 fF a DAC).

Not mended yet. The cause within those estimates was not isolated.
