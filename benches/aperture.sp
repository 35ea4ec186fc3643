coeffshift slicer aperture, ramps on the pad moved across the clock edge
* ------------------------------------------------------------------------------
* aperture.sp : slicer sampling instant against its clock crossing
* ------------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include driver.spice
.include params.spice
.include aperture_stim.spice

* supplies, vtt on its own source as in the lane
vvdd  vdd  0 {vdd}
vvddq vddq 0 {vddq}
vvtt  vtt  0 {vddq}
vvss  vss  0 0

* Pad from the driver's 40 ohm with the channel's 200 fF pad and ESD. Within
* the channel's round trip the pad sees its 40 ohm line, so the kick returns
* through the same impedance as in the lane. vpad_dc sets the pad on the
* threshold after the operating point, with the ramp source vramp at 0 V.
vpad_dc  pad_dc   0      0
rdrv     pad_src  pad    {drv_ohm}
cpad     pad      vss    200f
xterm    pad      vtt    vss rx_term
cwire_dq pad      vss    20f

* bias and calibration reference at the Vref code
xbias nbias vddq vss bias_gen
xvcal vcal @CODE@ nbias vdd vddq vss vcal_gen

* tail network at rest (codes, clocks and decisions low), so the tail nodes
* sit at the level a comparator sees with no tail
xtail vss vss vss vss vss vss vss vss vss vss vss vss vss nbias
+ te_p te_n to_p to_n vdd vss tail_eq

* every slicer of the lane at the same code, calibration off
xeven pad vcal vss vdd clk_even nbias @CODE@ @CODE@
+ te_p te_n qp_even qn_even vdd vddq vss slicer_pair
xodd  pad vcal vss vdd clk_odd nbias @CODE@ @CODE@
+ to_p to_n qp_odd qn_odd vdd vddq vss slicer_pair
xerr  pad vcal vss vdd clk_even nbias @CODE@ @CODE@ @CODE@
+ te_p te_n ql qc qh vdd vddq vss err_slicers

* clocks from clk_gen, its input edge as from dqs_delay
rclk  clk_src clk_in 500
xclkgen clk_in clk_even clk_odd vdd vss clk_gen
cw_in clk_in vss 5f

* Loads besides the slicers: rx_lane's wire estimates, its clk_odd dummy, and
* about 40 fF for four dfe_mux clocks, a deser4 shift clock and clk_div.
cw_even   clk_even vss 15f
cw_odd    clk_odd  vss 15f
cbe_even  clk_even vss 40f
cbe_odd   clk_odd  vss 40f
xdummy_odd vss clk_odd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* latch outputs as the dfe_mux loads them
cqpe qp_even vss 10f
cqne qn_even vss 10f
cqpo qp_odd  vss 10f
cqno qn_odd  vss 10f
cql  ql      vss 10f
cqc  qc      vss 10f
cqh  qh      vss 10f

.option klu

.control
set num_threads=1
save @SIGNALS@ v(pad) v(xeven.thr_p)

@PAD@

tran 2p @TSTOP@ 0 @TMAX@
let pad_error = (v(pad)[0] - v(xeven.thr_p)[0]) * 1e3
echo "pad_error_mv = $&pad_error"
wrdata @DATA@ @SIGNALS@
rusage totiter traniter tranpoints
.endc
.end
