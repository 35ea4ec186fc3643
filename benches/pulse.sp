coeffshift pulse response at the loaded receiver input
* ------------------------------------------------------------------------------
* pulse.sp : lone one through driver, channel and loaded input
* ------------------------------------------------------------------------------
* Only the blocks on the pad are instanced, with their clocks parked low, so
* every slicer loads the pad as it does in precharge. Kickback is left to the
* lane run.

.include header.spice
.include cells.spice
.include channel.spice
.include driver.spice
.include params.spice
.include stim.spice

* supplies
vvdd  vdd  0 {vdd}
vvddq vddq 0 {vddq}
vvtt  vtt  0 {vddq}
vvss  vss  0 0

* DQ through the channel, vones lifts the driver to the all-ones level
vones dq_ref 0 0
xch_dq dq_near dq vss channel

* receiver input as in rx_lane, codes at 0, clocks low
xterm dq vtt vss rx_term
xbias nbias vddq vss bias_gen
xvcal vcal vss vss vss vss vss vss vss vss nbias vdd vddq vss vcal_gen

* tail network at rest (codes, clocks and decisions low), so the tail nodes
* sit at the level a comparator sees with no tail
xtail vss vss vss vss vss vss vss vss vss vss vss vss vss nbias
+ te_p te_n to_p to_n vdd vss tail_eq
xeven dq vcal vss vdd vss nbias vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ te_p te_n qp_even qn_even vdd vddq vss slicer_pair
xodd  dq vcal vss vdd vss nbias vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ to_p to_n qp_odd qn_odd vdd vddq vss slicer_pair
xerr  dq vcal vss vdd vss nbias vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss te_p te_n ql qc qh vdd vddq vss err_slicers
cwire_dq dq vss 20f

.option klu

.control
set num_threads=1
save v(@PROBE@)
op
let v_zeros = v(@PROBE@)
echo "v_zeros_dc = $&v_zeros"
alter vones dc=@SWING@
op
let v_ones = v(@PROBE@)
echo "v_ones_dc = $&v_ones"
alter vones dc=0
tran 5p @TSTOP@ 0 10p
wrdata pulse.dat v(@PROBE@)
rusage all
.endc
.end
