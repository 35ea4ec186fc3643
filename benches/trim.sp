coeffshift trim of the slicer pair
* ------------------------------------------------------------------------------
* trim.sp : slicer pair offsets, trim search and residual
* ------------------------------------------------------------------------------

.include header.spice
.include cells.spice

* supplies
vvdd  vdd  0 {vdd}
vvddq vddq 0 {vddq}
vvss  vss  0 0

* bias and calibration reference at the Vref code
xbias nbias vddq vss bias_gen
xvcal vcal vcb0 vcb1 vcb2 vcb3 vcb4 vcb5 vcb6 vcb7 nbias vdd vddq vss vcal_gen

* tail network at rest (codes, clocks and decisions low), so the tail nodes
* sit at the level a comparator sees with no tail
xtail vss vss vss vss vss vss vss vss vss vss vss vss vss nbias
+ te_p te_n to_p to_n vdd vss tail_eq
@VCAL_CODE@

* pair under test, codes and cal_en set by the search
xpair pad vcal cal_en cal_en_b clk nbias
+ pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7
+ te_p te_n qp qn vdd vddq vss slicer_pair
@CODE_SOURCES@
vcal_en   cal_en   0 0
vcal_en_b cal_en_b 0 {vdd}

* outputs into a dfe_mux as in the lane
xmux qp qn sel clk dec vdd vss dfe_mux
vsel sel 0 {vdd}
cdec dec vss 5f

* pad with its termination, pad and ESD capacitance and wire, driven from
* a 40 ohm source that stands for the driver and the line
xterm pad vtt vss rx_term
vvtt  vtt 0 {vddq}
vpad  pad_src 0 {vddq}
rpad  pad_src pad 40
cpad  pad vss 200f
cwire pad vss 20f

* clock, 1 GHz with 50 ps edges through 30 ohm, rising at 0.1 ns and 1.1 ns
vclk clk_src 0 pulse(0 {vdd} 0.075n 50p 50p 450p 1n)
rclk clk_src clk 30
cclk clk     vss 15f

@NODESET@
.option klu

* Every decision is the second edge of a short transient from an operating
* point. The first edge after an operating point read up to 2.7 mV away
* from every later one at tt, and the second agreed with the tenth within
* 0.05 mV. Decisions never share a transient, because the comparator
* remembers its last decision by more than 0.1 mV at ss_hot.
.control
set num_threads=1
save vdd vddq vcal pad qp qn

op
let supply_op = v(vdd)
let vcal_op = v(vcal)
let vddq_op = v(vddq)
setplot const
let vsup = op1.supply_op
let ref_v = op1.vcal_op
let rail_v = op1.vddq_op
destroy all

* pad against source, from one more operating point
* The pad sits at vddq - gain * (vddq - source), and the search sets the
* source for the pad level that it wants.
let level = rail_v - 0.2
alter vpad dc = $&level
let pad_op = 0
op
let const.pad_op = v(pad)
setplot const
let gain = (rail_v - pad_op) / 0.2
destroy all
echo "pad_gain = $&gain"
echo "vdd_v = $&vsup"
echo "vddq_v = $&rail_v"
echo "vcal_v = $&ref_v"

let half = vsup / 2
let vref = @VREF@
let limit = @LIMIT@
let lsb = rail_v / 600
let cal = 0
let pad_v = ref_v
let code_p = vref
let code_n = vref
let outside = 0
let near_steps = 0
let shared = 0
let last_p = 0
let last_n = 0
let chosen = 0
let pad_dc = 0
let q_p = 0
let q_n = 0
let dec_p = 0
let dec_n = 0
let level = 0
let k = 0

* offsets against VCAL before trim, pad input, both codes at Vref
* Each search bisects a near window that lies on the grid of its whole
* window, so it ends in the same cell, and searches the whole window only
* when the trip lies outside the near one.
let centre_p = ref_v
let centre_n = ref_v
@RAW_SEARCH@
let raw_p = (lo_p + hi_p) / 2
let raw_n = (lo_n + hi_n) / 2

* trim search with VCAL on both inputs
* The least trim in -limit..limit that reads one, limit + 1 if none does.
* Each search tries first the two trims beside the crossing that its raw
* offset and a nominal LSB predict, then one trim either side, and bisects
* what is left. The pad idles at VDDQ meanwhile.
let cal = 1
let pad_v = rail_v
let guess_p = floor((raw_p - ref_v) / lsb) + 1
let guess_n = floor((raw_n - ref_v) / lsb) + 1
let lo_p = -limit - 1
let hi_p = limit + 1
let lo_n = -limit - 1
let hi_n = limit + 1
while (hi_p - lo_p > 1) | (hi_n - lo_n > 1)
@PROBES@
  let code_p = vref + mid_p
  let code_n = vref + mid_n
@DECIDE@
  if hi_p - lo_p > 1
    if dec_p > 0
      let hi_p = mid_p
    else
      let lo_p = mid_p
    end
  end
  if hi_n - lo_n > 1
    if dec_n > 0
      let hi_n = mid_n
    else
      let lo_n = mid_n
    end
  end
end
let cross_p = hi_p
let cross_n = hi_n

* trip points at the two codes beside each crossing, pad input
* The first windows are centred on the trip that the raw offset and a
* nominal LSB predict. The second near windows lie about the first trips.
let cal = 0
let side = -1
while side < 1
  let trim_p = cross_p + side
  let trim_n = cross_n + side
  if trim_p < -limit
    let trim_p = -limit
  end
  if trim_p > limit
    let trim_p = limit
  end
  if trim_n < -limit
    let trim_n = -limit
  end
  if trim_n > limit
    let trim_n = limit
  end
  let code_p = vref + trim_p
  let code_n = vref + trim_n
  let centre_p = raw_p - trim_p * lsb
  let centre_n = raw_n - trim_n * lsb
@RES_SEARCH@
  let side = side + 1
end
.endc

.end
