coeffshift dac code step on a loaded threshold node
* ------------------------------------------------------------------------------
* dac_step.sp : thr_dac settling after a code step
* ------------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include step_stim.spice

* supplies
vvdd  vdd  0 {vdd}
vvddq vddq 0 {vddq}
vvss  vss  0 0

* bias and VCAL at the Vref code, both watched for the step's coupling
xbias nbias vddq vss bias_gen
xvcal vcal vdd vdd vss vss vdd vss vdd vss nbias vdd vddq vss vcal_gen

* tail network at rest (codes, clocks and decisions low), so the tail nodes
* sit at the level a comparator sees with no tail
xtail vss vss vss vss vss vss vss vss vss vss vss vss vss nbias
+ te_p te_n to_p to_n vdd vss tail_eq

* One slicer pair as in the lane, pad parked on a 40 ohm source near Vref.
* The clock is held low, so the comparator loads ref_p with its input
* device but does not kick it. ref_p is what the comparator compares.
* The -h1 DAC idles at code 76 on the same nbias.
vpad pad_src vss {vddq-0.249}
rpad pad_src pad 40
vclk clk vss 0
xpair pad vcal vss vdd clk nbias s0 s1 s2 s3 s4 s5 s6 s7
+ vss vss vdd vdd vss vss vdd vss te_p te_n qp qn vdd vddq vss slicer_pair

.control
set num_threads=1
tran @STEP@ @TSTOP@
@MEASURES@
wrdata dac_step.dat v(vddq)-v(xpair.ref_p)
wrdata dac_cross.dat v(vddq)-v(xpair.ref_n) v(vddq)-v(vcal)
.endc
.end
