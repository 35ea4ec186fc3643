coeffshift dac levels over all codes
* ------------------------------------------------------------------------------
* dac.sp : one thr_dac from operating points over all codes
* ------------------------------------------------------------------------------

.include header.spice
.include cells.spice

* supplies
vvdd  vdd  0 {vdd}
vvddq vddq 0 {vddq}
vvss  vss  0 0

* bias and the DAC under test
xbias nbias vddq vss bias_gen
xdac  thr b0 b1 b2 b3 b4 b5 b6 b7 nbias vdd vddq vss thr_dac

* code bits, vss or vdd through 1 kohm, set by the loop
vb0 c0 vss 0
vb1 c1 vss 0
vb2 c2 vss 0
vb3 c3 vss 0
vb4 c4 vss 0
vb5 c5 vss 0
vb6 c6 vss 0
vb7 c7 vss 0
rb0 c0 b0 1k
rb1 c1 b1 1k
rb2 c2 b2 1k
rb3 c3 b3 1k
rb4 c4 b4 1k
rb5 c5 b5 1k
rb6 c6 b6 1k
rb7 c7 b7 1k

* One operating point a code. Each result is copied to the const plot and its
* op plot destroyed, and level is preset far out of range before every op so
* that a failed op prints a value the bench rejects.
.control
set num_threads=1
op
let supply = v(vdd)
let rail = v(vddq)
setplot const
let vsup = 0
let vio = 0
let level = 0
let vsup = op1.supply
let vio = op1.rail
destroy all
echo "vddq_v = $&vio"

let code = 0
while code < 256
  let level = vsup * (floor(code / 1) - 2 * floor(code / 2))
  alter vb0 dc = $&level
  let level = vsup * (floor(code / 2) - 2 * floor(code / 4))
  alter vb1 dc = $&level
  let level = vsup * (floor(code / 4) - 2 * floor(code / 8))
  alter vb2 dc = $&level
  let level = vsup * (floor(code / 8) - 2 * floor(code / 16))
  alter vb3 dc = $&level
  let level = vsup * (floor(code / 16) - 2 * floor(code / 32))
  alter vb4 dc = $&level
  let level = vsup * (floor(code / 32) - 2 * floor(code / 64))
  alter vb5 dc = $&level
  let level = vsup * (floor(code / 64) - 2 * floor(code / 128))
  alter vb6 dc = $&level
  let level = vsup * (floor(code / 128) - 2 * floor(code / 256))
  alter vb7 dc = $&level
  let level = 1e9
  op
  let const.level = (v(vddq) - v(thr)) * 1000
  setplot const
  destroy all
  echo "below_mv_$&code = $&level"
  let code = code + 1
end
.endc
.end
