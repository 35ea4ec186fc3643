coeffshift pulse response at the loaded receiver input
* ------------------------------------------------------------------------------
* pulse.sp : lone one through driver, channel and loaded input
* ------------------------------------------------------------------------------
* The strobe is parked, so every slicer stays in precharge and loads the pad
* as it does between evaluations. Kickback is left to the lane run.

.include header.spice
.include cells.spice
.include channel.spice
.include driver.spice
.include rx_lane.spice
.include params.spice
.include stim.spice
.include lane_inst.spice

* supplies
vvdd  vdd  0 {vdd}
vvddq vddq 0 {vddq}
vvtt  vtt  0 {vddq}
vvss  vss  0 0

* DQ through the channel, vones lifts the driver to the all-ones level
vones dq_ref 0 0
xch_dq dq_near dq vss channel

* strobe parked
rdqs_t dqs_t vddq 40
rdqs_c dqs_c vss 1meg
rrst   rst_n vss 1k

.control
set num_threads=1
op
print v(@PROBE@)
let v_zeros = v(@PROBE@)
alter vones dc=@SWING@
op
let v_ones = v(@PROBE@)
alter vones dc=0
echo "v_zeros_dc = $&v_zeros"
echo "v_ones_dc = $&v_ones"
tran 2p @TSTOP@ 0 2p
wrdata pulse.dat v(@PROBE@)
.endc
.end
