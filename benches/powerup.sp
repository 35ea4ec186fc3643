coeffshift thresholds from unpowered supplies
* ------------------------------------------------------------------------------
* powerup.sp : DAC thresholds after the supplies ramp from 0 V
* ------------------------------------------------------------------------------

.include header.spice
.include cells.spice

* supplies, ramped together from 0 V with no initial condition
vvdd  vdd  0 pwl(0 0 @RAMP@ {vdd})
vvddq vddq 0 pwl(0 0 @RAMP@ {vddq})
vvss  vss  0 0

* bias and VCAL as in rx_lane, VCAL at the Vref code 83
xbias nbias vddq vss bias_gen
xvcal vcal vdd vdd vss vss vdd vss vdd vss nbias vdd vddq vss vcal_gen

* Every slicer of the lane at code 83, pad on its termination to vddq with
* no driver, clocks parked low and cal_en low, as the logic holds them in
* reset. Code bits follow vdd up, as the logic's outputs do.
xterm dq vddq vss rx_term
xeven dq vcal vss vdd vss nbias
+ vdd vdd vss vss vdd vss vdd vss vdd vdd vss vss vdd vss vdd vss
+ qp_even qn_even vdd vddq vss slicer_pair
xodd dq vcal vss vdd vss nbias
+ vdd vdd vss vss vdd vss vdd vss vdd vdd vss vss vdd vss vdd vss
+ qp_odd qn_odd vdd vddq vss slicer_pair
xerr dq vcal vss vdd vss nbias
+ vdd vdd vss vss vdd vss vdd vss vdd vdd vss vss vdd vss vdd vss
+ vdd vdd vss vss vdd vss vdd vss
+ err_low err_centre err_high vdd vddq vss err_slicers

* wire estimates between blocks, as in rx_lane
cw0 dq    vss 20f
cw1 vcal  vss 10f
cw2 nbias vss 10f

.control
set num_threads=1
tran @STEP@ @TSTOP@ 0 @TMAX@
wrdata @DATA@ v(vddq)-v(xeven.ref_p) v(vddq)-v(xeven.ref_n) v(vddq)-v(xodd.ref_p) v(vddq)-v(xodd.ref_n) v(vddq)-v(xerr.ref_l) v(vddq)-v(xerr.ref_c) v(vddq)-v(xerr.ref_h) v(vddq)-v(vcal)
.endc
.end
