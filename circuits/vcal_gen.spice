* ------------------------------------------------------------------------------
* vcal_gen.spice : calibration reference, twin DAC at Vref
* ------------------------------------------------------------------------------

.include thr_dac.spice

.subckt vcal_gen vcal b0 b1 b2 b3 b4 b5 b6 b7 nbias vdd vddq vss

* twin of the slicer threshold DAC
xdac vcal b0 b1 b2 b3 b4 b5 b6 b7 nbias vdd vddq vss thr_dac

* decap for the kickback of every slicer on vcal, 36.5 pF
* Five even slicers kick vcal at once in calibration and the two odd ones
* half a period later, so vcal carries 51 pF with the DAC's own decap.
xcdec vcal vddq sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=20 m=20

* wire estimate, bus to the seven cal muxes
cwire_vcal vcal vss 30f

.ends vcal_gen
