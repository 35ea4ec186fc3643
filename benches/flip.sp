coeffshift strobe flip check: one slicer against a known DQ edge
* ------------------------------------------------------------------------------
* flip.sp : DQ and strobe through the channel, real strobe path, one slicer
* ------------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include channel.spice
.include driver.spice
.include flip_stim.spice

* supplies, vtt on its own source as in the lane
vvdd  vdd  0 {vdd}
vvddq vddq 0 {vddq}
vvtt  vtt  0 {vddq}
vvss  vss  0 0

* DQ and the strobe pair through the channel copies to the terminated pads
xch_dq dq_near    dq    vss channel
xch_t  dqs_t_near dqs_t vss channel
xch_c  dqs_c_near dqs_c vss channel
xtrm_dq dq    vtt vss rx_term
xtrm_t  dqs_t vtt vss rx_term
xtrm_c  dqs_c vtt vss rx_term

* strobe path, with the wire estimates of rx_lane between the blocks
xrx  dqs_t dqs_c dly_in vdd vss dqs_rx
xdl  dly_in dly_out c0 c1 c2 c3 c4 c5 vdd vss dqs_delay
xcg  dly_out clk_even clk_odd vdd vss clk_gen
cwi  dly_in   vss 5f
cwo  dly_out  vss 5f

* The even pair's own clock pins are on clk_even, the rest of the lane's
* 180 fF a clock is a capacitor.
cle  clk_even vss 130f
clo  clk_odd  vss 180f

* bias and calibration reference at code 83, calibration off
xbias nbias vddq vss bias_gen
xvcal vcal vdd vdd vss vss vdd vss vdd vss nbias vdd vddq vss vcal_gen

* tail network at rest (codes, clocks and decisions low), so the tail nodes
* sit at the level a comparator sees with no tail
xtail vss vss vss vss vss vss vss vss vss vss vss vss vss nbias
+ te_p te_n to_p to_n vdd vss tail_eq

* even pair, both slicers at code 83, on the pad with the lane's wire and the
* pad junctions of the five other cal_mux inputs
xeven dq vcal vss vdd clk_even nbias
+ vdd vdd vss vss vdd vss vdd vss vdd vdd vss vss vdd vss vdd vss
+ te_p te_n qp qn vdd vddq vss slicer_pair
cwdq dq vss 20f
cdq  dq vss 25f
cqp  qp vss 10f
cqn  qn vss 10f

.option klu

.control
set num_threads=1
save v(clk_even) v(qp) v(qn) v(xeven.thr_p)
tran 5p @TSTOP@ 0 10p
let thr = v(xeven.thr_p)[0]
echo "threshold_v = $&thr"
wrdata flip.dat v(clk_even) v(qp) v(qn)
.endc
.end
