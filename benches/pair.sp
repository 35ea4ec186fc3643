* ------------------------------------------------------------------------------
* pair.sp : drawn slicer pair, clock to output at 10 mV overdrive
* ------------------------------------------------------------------------------

.include header.spice
.include cells_merged.spice
.include dfe_mux.spice
.include tail_eq.spice

* supplies
vvdd  vdd  0 {vdd}
vvddq vddq 0 {vddq}
vvss  vss  0 0

* unit-current reference, 20 DAC units at about 0.5 uA each
* A bench current stands in for bias_gen, which is not part of the pair.
iref  vddq nbias 10.5u
xmref nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
cref  nbias vss 10f

* tail network at rest (codes, clocks and decisions low), so the tail nodes
* sit at the level a comparator sees with no tail; like dfe_mux, it is not
* part of the pair and comes from its schematic
xtail vss vss vss vss vss vss vss vss vss vss vss vss vss nbias
+ te_p te_n to_p to_n vdd vss tail_eq

* both thresholds at code 83
xpair pad vddq vss vdd clk nbias
+ vdd vdd vss vss vdd vss vdd vss
+ vdd vdd vss vss vdd vss vdd vss
+ te_p te_n qp qn vdd vddq vss slicer_pair

* clock, 1 GHz with 50 ps edges through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 0.475n 50p 50p 450p 1n)
rclk clk_src clk 50

* pad, threshold plus and minus 10 mV on alternate edges
* The line's 40 ohm and the 40 ohm termination in parallel drive the pad,
* which carries the channel's 200 fF of pad and ESD. The DC part is set to
* the threshold after the operating point.
vpad_dc  pad_src pad_mid 0
vpad_bit pad_mid 0 pulse(10m -10m 0.99n 20p 20p 0.98n 2n)
rpad     pad_src pad 20
cpad     pad vss 200f

* the half's dfe_mux, both legs on the pair
xmux qp qn vdd clk dec vdd vss dfe_mux
cdec dec vss 5f

.option klu

.control
set num_threads=1
op
let threshold = (v(xpair.thr_p) + v(xpair.thr_n)) / 2
let offset_mv = (v(xpair.thr_p) - v(xpair.thr_n)) * 1e3
echo "threshold_split_mv = $&offset_mv"
alter vpad_dc dc = $&threshold
tran 2p 6n
let half = v(vdd)[0] / 2
meas tran rise_p trig v(clk) val=$&half rise=3 targ v(qp) val=$&half td=2.4n rise=1
meas tran fall_p trig v(clk) val=$&half rise=4 targ v(qp) val=$&half td=3.4n fall=1
meas tran rise_n trig v(clk) val=$&half rise=3 targ v(qn) val=$&half td=2.4n rise=1
meas tran fall_n trig v(clk) val=$&half rise=4 targ v(qn) val=$&half td=3.4n fall=1
.endc

.end
