Calibration: slicer input off VCAL at ss_hot with the drawn estimates
=====================================================================

The whole CI run of f0b7215 gave a slicer input 1.043 mV from VCAL in calibration at ss_hot
(cal bench), against the project's 1 mV (row cal_input_error), with 0.583 and 0.369 mV at tt and
ff_cold. The run of 69aef64, with the drawn pair but the error slicers' and VCAL DAC's wire
estimates still at their first values, gave 0.832 mV at ss_hot. Between the two runs the
estimates of the undrawn slicer and DAC copies were raised to the drawn pair's extracted figures
(comparator outputs 2 to 8 fF, inputs 5 to 12 fF, DAC output 10 to 85 fF plus 660 fF to vddq,
nbias 20 to 310 fF a DAC).

Cause. The error was the same in every cycle and came from the three error slicers, whose
inputs sat 1.04 mV from VCAL while the drawn data slicers' sat 0.56 mV from it. Each input is
still settling, through its cal_mux, from the comparator's reset kick of about 70 mV, and the tail
of that settling is set by the floating tail and the input pair's drains, which recharge through
their couplings to the inputs. The raised estimates had put the whole extracted capacitance of each
comparator net to ground. In the extraction most of it couples nets that move together in reset
(the tail to dn and dp, 1.9 fF each, the outputs to each other and to dn and dp), and lumped to
ground it slowed the inputs' settling. With the tail estimate alone set back to 1 fF the error
became 0.987 mV, with the input and threshold estimates back at 3 fF 1.016 mV, and with the
output and drain estimates back at 1 fF 0.879 mV (runs of cal.sp at ss_hot on copies of the
bench).

Fix. The strongarm and sr_latch wrappers now carry the drawn pair's extraction net by net, with
every coupling of more than 0.3 fF between nets of the cell kept as a coupling and the rest to
ground or vdd as extracted. The cal bench at ss_hot then gave 0.634 mV. Couplings of the error
slicers' inputs to the pad, VCAL and the threshold were tried as well and gave 0.626 mV, but with
them as well the back-end bench's PRBS transient at ss_hot stopped on a time step too small at
119 ps, and with them alone its first 0.4 ns ran twenty times slower. Those estimates stay lumped
to ground, where their far ends (the pad, VCAL and the decapped threshold) are
quiet nodes.
