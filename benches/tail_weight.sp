coeffshift tail weight, flip inputs of an even data and error slicer against the tail node
* ------------------------------------------------------------------------------
* tail_weight.sp : even comparators on tail_eq's tail nodes
* ------------------------------------------------------------------------------

.include header.spice
.include @CELLS@
.include driver.spice

* supplies, vtt as in the lane, the tail network on a source of its own
vvdd  vdd      0 {vdd}
vvddq vddq     0 {vddq}
vvtt  vtt      0 {vddq}
vvdt  vdd_tail 0 {vdd}
vvss  vss      0 0

* pad from the driver's 40 ohm with the channel's pad and ESD, as in the
* aperture bench
@PAD@
rdrv     pad_src pad {drv_ohm}
cpad     pad     vss 200f
xterm    pad     vtt vss rx_term
cwire_dq pad     vss 20f

* bias and calibration reference at the Vref code
xbias nbias vddq vss bias_gen
xvcal vcal @DATA_CODE@ nbias vdd vddq vss vcal_gen

* The five even comparators: the data pair at the middle code and the error
* slicers at one level, centre slicer on the level.
xeven pad vcal vss vdd clk_even nbias @DATA_CODE@ @DATA_CODE@
+ te_p te_n qp_even qn_even vdd vddq vss slicer_pair
xerr  pad vcal vss vdd clk_even nbias @LOW_CODE@ @CENTRE_CODE@ @HIGH_CODE@
+ te_p te_n ql qc qh vdd vddq vss err_slicers

* clocks from clk_gen, its input edge as from dqs_delay, 1 GHz
vclk  clk_src 0 pulse(0 {vdd} 0.47n 60p 60p 440p 1n)
rclk  clk_src clk_in 500
cw_in clk_in vss 5f
xclkgen clk_in clk_even clk_odd vdd vss clk_gen

* Loads besides these slicers: the odd pair's clock pins and the lane's
* clk_odd dummy, rx_lane's wire estimates, and the back end's clock pins.
cw_even   clk_even vss 15f
cw_odd    clk_odd  vss 15f
cbe_even  clk_even vss 40f
cbe_odd   clk_odd  vss 40f
clo       clk_odd  vss 72f
xdummy_odd vss clk_odd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* latch outputs as the dfe_mux loads them
cqpe qp_even vss 10f
cqne qn_even vss 10f
cql  ql      vss 10f
cqc  qc      vss 10f
cqh  qh      vss 10f

* Tail network with held decisions, so that its RC settles to a level set by
* the tail code at the pole code of params. Its clocks are the slicers' or
* held low (@TAIL_CLOCKS@).
vde dec_even 0 0
vdo dec_odd  0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
xtail dec_even dec_odd @TAIL_CLOCKS@ t0 t1 t2 t3 t4 t5 @POLE_CODE@ nbias
+ te_p te_n to_p to_n vdd_tail vss tail_eq

.option klu

.control
set num_threads=1
@LOOP@
.endc
.end
