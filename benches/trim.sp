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
@VCAL_CODE@

* pair under test, codes and cal_en set by the search
xpair pad vcal cal_en cal_en_b clk nbias
+ pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7
+ qp qn vdd vddq vss slicer_pair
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

* clock, 1 GHz with 50 ps edges through 30 ohm, rising at 0.5 ns and 1.5 ns
vclk clk_src 0 pulse(0 {vdd} 0.475n 50p 50p 450p 1n)
rclk clk_src clk 30
cclk clk     vss 15f

@NODESET@

* Every decision is the second edge of a short transient from an operating
* point. The first edge after an operating point read up to 2.7 mV away from
* every later one at tt, and the second agreed with the tenth within 0.05 mV.
.control
set num_threads=1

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
let pad_dc = 0
let q_p = 0
let q_n = 0
let dec_p = 0
let dec_n = 0
let level = 0
let k = 0

* offsets against VCAL before trim, pad input, both codes at Vref
let lo = ref_v - @RAW_WINDOW@
let hi = ref_v + @RAW_WINDOW@
let pad_v = lo
@DECIDE@
let pad_v = hi
@DECIDE@
let lo_p = lo
let hi_p = hi
let k = 0
while k < @RAW_STEPS@
  let pad_v = (lo_p + hi_p) / 2
@DECIDE@
  if dec_p > 0
    let hi_p = pad_v
  else
    let lo_p = pad_v
  end
  let k = k + 1
end
let lo_n = lo
let hi_n = hi
let k = 0
while k < @RAW_STEPS@
  let pad_v = (lo_n + hi_n) / 2
@DECIDE@
  if dec_n > 0
    let hi_n = pad_v
  else
    let lo_n = pad_v
  end
  let k = k + 1
end
let raw_p = (lo_p + hi_p) / 2
let raw_n = (lo_n + hi_n) / 2

* trim search with VCAL on both inputs
* Bisection for the least trim in -limit..limit that reads one, limit + 1 if
* none does. The pad idles at VDDQ meanwhile.
let cal = 1
let pad_v = rail_v
let lo_p = -limit - 1
let hi_p = limit + 1
let lo_n = -limit - 1
let hi_n = limit + 1
while (hi_p - lo_p > 1) | (hi_n - lo_n > 1)
  let mid_p = floor((lo_p + hi_p) / 2)
  let mid_n = floor((lo_n + hi_n) / 2)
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
* Each window is centred on the trip that the raw offset and a nominal LSB
* predict, and its ends are read first.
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
  let pad_v = centre_p - @RES_WINDOW@
@DECIDE@
  let pad_v = centre_p + @RES_WINDOW@
@DECIDE@
  let pad_v = centre_n - @RES_WINDOW@
@DECIDE@
  let pad_v = centre_n + @RES_WINDOW@
@DECIDE@
  let lo_p = centre_p - @RES_WINDOW@
  let hi_p = centre_p + @RES_WINDOW@
  let k = 0
  while k < @RES_STEPS@
    let pad_v = (lo_p + hi_p) / 2
@DECIDE@
    if dec_p > 0
      let hi_p = pad_v
    else
      let lo_p = pad_v
    end
    let k = k + 1
  end
  let lo_n = centre_n - @RES_WINDOW@
  let hi_n = centre_n + @RES_WINDOW@
  let k = 0
  while k < @RES_STEPS@
    let pad_v = (lo_n + hi_n) / 2
@DECIDE@
    if dec_n > 0
      let hi_n = pad_v
    else
      let lo_n = pad_v
    end
    let k = k + 1
  end
  let side = side + 1
end
.endc

.end
