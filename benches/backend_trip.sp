coeffshift slicer trip points for the back-end bench
* ------------------------------------------------------------------------------
* backend_trip.sp : even slicer pair trip points on a pad staircase
* ------------------------------------------------------------------------------
* The pad steps through the +h1 threshold, then the -h1 one, half a millivolt
* a clock, so each slicer's trip point is found to a quarter of a millivolt.

.include header.spice
.include cells.spice
.include backend_trip_stim.spice

* supplies
vvdd  vdd  0 {vdd}
vvddq vddq 0 {vddq}
vvss  vss  0 0

* bias and calibration reference at code 83, calibration off
xbias nbias vddq vss bias_gen
xvcal vcal vdd vdd vss vss vdd vss vdd vss nbias vdd vddq vss vcal_gen

* tail network at rest (codes, clocks and decisions low), so the tail nodes
* sit at the level a comparator sees with no tail
xtail vss vss vss vss vss vss vss vss vss vss vss vss vss nbias
+ te_p te_n to_p to_n vdd vss tail_eq

* clocks, each loaded as in the lane (about 180 fF)
xclk  clk_in clk_even clk_odd vdd vss clk_gen
cle   clk_even vss 150f
clo   clk_odd  vss 180f

* pad from the thresholds held at their operating point
rfep  xeven.thr_p fep 1g
cfep  fep   0 1u
rfen  xeven.thr_n fen 1g
cfen  fen   0 1u
bpe   pe_src 0 v = v(fep)*v(sel_even) + v(fen)*(1-v(sel_even)) + v(step)
rpe   pe_src pad_even 20
cpe   pad_even vss 220f

xeven pad_even vcal vss vdd clk_even nbias @EVEN_CODES@ te_p te_n qp_even qn_even vdd vddq vss slicer_pair

* dfe_mux leg and wire
cqp   qp_even vss 10f
cqn   qn_even vss 10f

.option klu

.control
set num_threads=1
@CONTROL@
.endc
.end
