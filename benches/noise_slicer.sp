* ------------------------------------------------------------------------------
* noise_slicer.sp : pad, bias, slicers and clocks of the noise runs
* ------------------------------------------------------------------------------
* As in aperture.sp: the pad from the driver's 40 ohm with the channel's pad
* and ESD, every slicer at the Vref code with calibration off, and the clocks
* from clk_gen with the lane's loads. vpad_dc sets the pad on the +h1
* slicer's threshold, and vstep (in the stimulus) moves it from there.

* supplies, vtt on its own source as in the lane
vvdd  vdd  0 {vdd}
vvddq vddq 0 {vddq}
vvtt  vtt  0 {vddq}
vvss  vss  0 0

* pad
vpad_dc  pad_dc   0      dc @PAD_DC@ ac 1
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

* the drawn even pair, its latch outputs as the dfe_mux loads them
xeven pad vcal vss vdd clk_even nbias @CODE@ @CODE@
+ te_p te_n qp_even qn_even vdd vddq vss slicer_pair
cqpe qp_even vss 10f
cqne qn_even vss 10f

@OTHERS@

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
