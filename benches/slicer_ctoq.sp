* ------------------------------------------------------------------------------
* slicer_ctoq.sp : slicer clock to latched output at 10 mV
* ------------------------------------------------------------------------------

.include header.spice
.include cells.spice

* supplies
vvdd  vdd  0 {vdd}
vvddq vddq 0 {vddq}
vvss  vss  0 0

* bias and both thresholds at code 83
xbias nbias vddq vss bias_gen

* tail network at rest (codes, clocks and decisions low), so the tail nodes
* sit at the level a comparator sees with no tail
xtail vss vss vss vss vss vss vss vss vss vss vss vss vss nbias
+ te_p te_n to_p to_n vdd vss tail_eq
xpair pad vddq vss vdd clk nbias
+ vdd vdd vss vss vdd vss vdd vss
+ vdd vdd vss vss vdd vss vdd vss
+ te_p te_n qp qn vdd vddq vss slicer_pair

* clock, 1 GHz with 50 ps edges through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 0.475n 50p 50p 450p 1n)
rclk clk_src clk 50

* pad, threshold plus and minus 10 mV on alternate edges through 20 ohm
* The DC part is set to the threshold after the operating point.
vpad_dc  pad_src pad_mid 0
vpad_bit pad_mid 0 pulse(10m -10m 0.99n 20p 20p 0.98n 2n)
rpad     pad_src pad 20

* dfe_mux input and wire
cqp qp vss 10f
cqn qn vss 10f

* KLU, and only the measured nodes kept
.option klu
.save v(vdd) v(clk) v(qp) v(qn) v(xpair.thr_p)

.control
set num_threads=1
op
let threshold = v(xpair.thr_p)
alter vpad_dc dc = $&threshold
* the last decision read follows the fourth clock edge at 3.5 ns
tran 2p 4.5n
let half = v(vdd)[0] / 2
meas tran rise_p trig v(clk) val=$&half rise=3 targ v(qp) val=$&half td=2.4n rise=1
meas tran fall_p trig v(clk) val=$&half rise=4 targ v(qp) val=$&half td=3.4n fall=1
meas tran rise_n trig v(clk) val=$&half rise=3 targ v(qn) val=$&half td=2.4n rise=1
meas tran fall_n trig v(clk) val=$&half rise=4 targ v(qn) val=$&half td=3.4n fall=1
let worst = max(max(rise_p, fall_p), max(rise_n, fall_n)) * 1e12
echo "ctoq_ps = $&worst"
.endc

.end
