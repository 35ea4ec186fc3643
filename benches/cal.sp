* ------------------------------------------------------------------------------
* cal.sp : slicer inputs against VCAL with calibration on
* ------------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include channel.spice

* supplies
vvdd  vdd  0 {vdd}
vvddq vddq 0 {vddq}
vvtt  vtt  0 {vddq}
vvss  vss  0 0

* driver idles at VDDQ, channel, pad and termination
vdrv drv  0 {vddq}
rdrv drv  near 40
xch  near pad vss channel
xterm pad vtt vss rx_term

* bias and calibration reference at the Vref code
xbias nbias vddq vss bias_gen
xvcal vcal vc0 vc1 vc2 vc3 vc4 vc5 vc6 vc7 nbias vdd vddq vss vcal_gen

* tail network at rest (codes, clocks and decisions low), so the tail nodes
* sit at the level a comparator sees with no tail
xtail vss vss vss vss vss vss vss vss vss vss vss vss vss nbias
+ te_p te_n to_p to_n vdd vss tail_eq

* calibration asserted, static
vcal_en   cal_en   0 {vdd}
vcal_en_b cal_en_b 0 0

* every slicer code at the Vref code as well
xeven pad vcal cal_en cal_en_b clk_even nbias
+ vc0 vc1 vc2 vc3 vc4 vc5 vc6 vc7 vc0 vc1 vc2 vc3 vc4 vc5 vc6 vc7
+ te_p te_n qp_even qn_even vdd vddq vss slicer_pair
xodd pad vcal cal_en cal_en_b clk_odd nbias
+ vc0 vc1 vc2 vc3 vc4 vc5 vc6 vc7 vc0 vc1 vc2 vc3 vc4 vc5 vc6 vc7
+ to_p to_n qp_odd qn_odd vdd vddq vss slicer_pair
xerr pad vcal cal_en cal_en_b clk_even nbias
+ vc0 vc1 vc2 vc3 vc4 vc5 vc6 vc7 vc0 vc1 vc2 vc3 vc4 vc5 vc6 vc7
+ vc0 vc1 vc2 vc3 vc4 vc5 vc6 vc7
+ te_p te_n err_low err_centre err_high vdd vddq vss err_slicers

* Vref code 83 = 0101 0011
vvc0 vc0 0 {vdd}
vvc1 vc1 0 {vdd}
vvc2 vc2 0 0
vvc3 vc3 0 0
vvc4 vc4 0 {vdd}
vvc5 vc5 0 0
vvc6 vc6 0 {vdd}
vvc7 vc7 0 0

* clocks, 1 GHz complementary with 50 ps edges through 30 ohm
vclke clke_src 0 pulse(0 {vdd} 0.475n 50p 50p 450p 1n)
vclko clko_src 0 pulse({vdd} 0 0.475n 50p 50p 450p 1n)
rclke clke_src clk_even 30
rclko clko_src clk_odd  30
cclke clk_even vss 15f
cclko clk_odd  vss 15f

* dfe_mux inputs
cqpe qp_even   vss 10f
cqne qn_even   vss 10f
cqpo qp_odd    vss 10f
cqno qn_odd    vss 10f
cel  err_low    vss 10f
cec  err_centre vss 10f
ceh  err_high   vss 10f

* KLU, and only the measured nodes kept
.option klu
.save v(vddq) v(vcal) v(xeven.in_p) v(xeven.in_n) v(xodd.in_p) v(xodd.in_n)
+ v(xerr.in_l) v(xerr.in_c) v(xerr.in_h)

.control
set num_threads=1

* Ten cycles to settle, ten measured. The inputs repeat from the second
* cycle on. VCAL still drifts by about 3 uV a ns as its DAC follows the
* kicks' average, so this window reads the ripple 2 uV above one 20 ns later.
* The 5 ps step stays: at 10 ps both figures fell by 7 uV.
tran 5p 20n

* every slicer input against vcal over the last ten cycles, 40 ps ahead of
* its own clock crossing, just before the edge starts and the comparator
* kicks both of its inputs
let errors = vector(7)
let worst = 0
let k = 0
while k < 10
  let teven = 20n - (k + 1) * 1n + 0.46n
  let todd  = teven - 0.5n
  meas tran vc_even find v(vcal)       at=$&teven
  meas tran vin_ep  find v(xeven.in_p) at=$&teven
  meas tran vin_en  find v(xeven.in_n) at=$&teven
  meas tran vin_l   find v(xerr.in_l)  at=$&teven
  meas tran vin_c   find v(xerr.in_c)  at=$&teven
  meas tran vin_h   find v(xerr.in_h)  at=$&teven
  meas tran vc_odd  find v(vcal)       at=$&todd
  meas tran vin_op  find v(xodd.in_p)  at=$&todd
  meas tran vin_on  find v(xodd.in_n)  at=$&todd
  let errors[0] = abs(vin_ep - vc_even)
  let errors[1] = abs(vin_en - vc_even)
  let errors[2] = abs(vin_l - vc_even)
  let errors[3] = abs(vin_c - vc_even)
  let errors[4] = abs(vin_h - vc_even)
  let errors[5] = abs(vin_op - vc_odd)
  let errors[6] = abs(vin_on - vc_odd)
  if vecmax(errors) > worst
    let worst = vecmax(errors)
  end
  let k = k + 1
end
let vin_error = worst * 1e3

* ripple on vcal over the same cycles
meas tran vcal_max max v(vcal) from=10n to=20n
meas tran vcal_min min v(vcal) from=10n to=20n
let ripple = (vcal_max - vcal_min) * 1e3
let vddq_v = v(vddq)[0]
echo "vddq_v = $&vddq_v"
echo "vin_error_mv = $&vin_error"
echo "vcal_ripple_mv = $&ripple"
.endc

.end
