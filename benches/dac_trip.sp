coeffshift dac trip points of the slicer pair
* ------------------------------------------------------------------------------
* dac_trip.sp : slicer pair trip points on an input ramp
* ------------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include trip_stim.spice

* supplies
vvdd  vdd  0 {vdd}
vvddq vddq 0 {vddq}
vvss  vss  0 0

* bias and VCAL at the Vref code
xbias nbias vddq vss bias_gen
xvcal vcal vdd vdd vss vss vdd vss vdd vss nbias vdd vddq vss vcal_gen

* tail network at rest (codes, clocks and decisions low), so the tail nodes
* sit at the level a comparator sees with no tail
xtail vss vss vss vss vss vss vss vss vss vss vss vss vss nbias
+ te_p te_n to_p to_n vdd vss tail_eq

* 1 GHz slicer clock, rising edges at 1 ns + k ns
vclk clk_src vss pulse(0 {vdd} 1n 30p 30p 470p 1n)
rclk clk_src clk 10

.control
set num_threads=1
tran 20p @TSTOP@
@MEASURES@
.endc
.end
