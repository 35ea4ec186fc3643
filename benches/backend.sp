coeffshift back end: DFE muxes, deserialisers and divider on PRBS7
* ------------------------------------------------------------------------------
* backend.sp : back end driven by stand-in slicer outputs
* ------------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include params.spice

* params.spice sets tdata, the slicer output delay after its clock edge, and
* trelease, the rst_n release (2 to 6 ns). The clocks start at 1 ns, so bit n
* is sampled at 1 ns + n * 0.5 ns, even bits on clk_even.

* ------------------------------------------------------------------------------
* Supplies and clocks
* ------------------------------------------------------------------------------
vsup   vdd    0      {vdd}
vgnd   vss    0      0
vce    ce_src 0      pulse(0 {vdd} 0.975n 50p 50p 450p 1n)
rce    ce_src clk_even 50
vco    co_src 0      pulse({vdd} 0 0.975n 50p 50p 450p 1n)
rco    co_src clk_odd  50

* reset from the logic
vrst   rst_src 0     pwl(0 0 {trelease-50p} 0 {trelease+50p} {vdd})
rrst   rst_src rst_n 1k

* ------------------------------------------------------------------------------
* Stand-in slicer outputs
* ------------------------------------------------------------------------------
* The +h1 slicer (p) decides b(n) and b(n-1), the -h1 slicer (n) b(n) or b(n-1),
* as for an h1 above half the cursor, so every bit after a change needs the
* right select. Error slicers carry b(n), not b(n) and b(n+1) for even n.
vep    ep_src 0 pwl(
+ 0.000n 0 13.975n 0 14.025n {vdd} 14.975n {vdd} 15.025n 0 21.975n 0 22.025n {vdd}
+ 22.975n {vdd} 23.025n 0 25.975n 0 26.025n {vdd} 27.975n {vdd} 28.025n 0 31.975n 0
+ 32.025n {vdd} 32.975n {vdd} 33.025n 0 38.975n 0 39.025n {vdd} 39.975n {vdd} 40.025n 0
+ 42.975n 0 43.025n {vdd} 44.975n {vdd} 45.025n 0 47.975n 0 48.025n {vdd} 48.975n {vdd}
+ 49.025n 0 51.975n 0 52.025n {vdd} 52.975n {vdd} 53.025n 0 53.975n 0 54.025n {vdd}
+ 54.975n {vdd} 55.025n 0 61.975n 0 62.025n {vdd} 64.975n {vdd} 65.025n 0 70.975n 0
+ 71.025n {vdd} 71.975n {vdd} 72.025n 0
+ ) td={tdata}
rep    ep_src ep 500
ven    en_src 0 pwl(
+ 0.000n 0 3.975n 0 4.025n {vdd} 4.975n {vdd} 5.025n 0 6.975n 0 7.025n {vdd}
+ 8.975n {vdd} 9.025n 0 9.975n 0 10.025n {vdd} 11.975n {vdd} 12.025n 0 12.975n 0
+ 13.025n {vdd} 16.975n {vdd} 17.025n 0 17.975n 0 18.025n {vdd} 24.975n {vdd} 25.025n 0
+ 25.975n 0 26.025n {vdd} 29.975n {vdd} 30.025n 0 30.975n 0 31.025n {vdd} 32.975n {vdd}
+ 33.025n 0 33.975n 0 34.025n {vdd} 34.975n {vdd} 35.025n 0 35.975n 0 36.025n {vdd}
+ 46.975n {vdd} 47.025n 0 47.975n 0 48.025n {vdd} 49.975n {vdd} 50.025n 0 50.975n 0
+ 51.025n {vdd} 64.975n {vdd} 65.025n 0 67.975n 0 68.025n {vdd} 68.975n {vdd} 69.025n 0
+ 70.975n 0 71.025n {vdd} 71.975n {vdd} 72.025n 0 73.975n 0 74.025n {vdd}
+ ) td={tdata}
ren    en_src en 500
vop    op_src 0 pwl(
+ 0.000n 0 7.475n 0 7.525n {vdd} 8.475n {vdd} 8.525n 0 13.475n 0 13.525n {vdd}
+ 15.475n {vdd} 15.525n 0 19.475n 0 19.525n {vdd} 20.475n {vdd} 20.525n 0 21.475n 0
+ 21.525n {vdd} 22.475n {vdd} 22.525n 0 26.475n 0 26.525n {vdd} 28.475n {vdd} 28.525n 0
+ 31.475n 0 31.525n {vdd} 32.475n {vdd} 32.525n 0 37.475n 0 37.525n {vdd} 38.475n {vdd}
+ 38.525n 0 41.475n 0 41.525n {vdd} 42.475n {vdd} 42.525n 0 43.475n 0 43.525n {vdd}
+ 44.475n {vdd} 44.525n 0 45.475n 0 45.525n {vdd} 46.475n {vdd} 46.525n 0 52.475n 0
+ 52.525n {vdd} 53.475n {vdd} 53.525n 0 54.475n 0 54.525n {vdd} 55.475n {vdd} 55.525n 0
+ 56.475n 0 56.525n {vdd} 57.475n {vdd} 57.525n 0 61.475n 0 61.525n {vdd} 64.475n {vdd}
+ 64.525n 0
+ ) td={tdata}
rop    op_src op 500
von    on_src 0 pwl(
+ 0.000n 0 4.475n 0 4.525n {vdd} 5.475n {vdd} 5.525n 0 7.475n 0 7.525n {vdd}
+ 8.475n {vdd} 8.525n 0 10.475n 0 10.525n {vdd} 12.475n {vdd} 12.525n 0 13.475n 0
+ 13.525n {vdd} 15.475n {vdd} 15.525n 0 16.475n 0 16.525n {vdd} 17.475n {vdd} 17.525n 0
+ 18.475n 0 18.525n {vdd} 20.475n {vdd} 20.525n 0 21.475n 0 21.525n {vdd} 29.475n {vdd}
+ 29.525n 0 31.475n 0 31.525n {vdd} 33.475n {vdd} 33.525n 0 34.475n 0 34.525n {vdd}
+ 36.475n {vdd} 36.525n 0 37.475n 0 37.525n {vdd} 46.475n {vdd} 46.525n 0 47.475n 0
+ 47.525n {vdd} 55.475n {vdd} 55.525n 0 56.475n 0 56.525n {vdd} 57.475n {vdd} 57.525n 0
+ 58.475n 0 58.525n {vdd} 65.475n {vdd} 65.525n 0 67.475n 0 67.525n {vdd} 68.475n {vdd}
+ 68.525n 0 70.475n 0 70.525n {vdd} 72.475n {vdd} 72.525n 0 73.475n 0 73.525n {vdd}
+ 75.475n {vdd} 75.525n 0
+ ) td={tdata}
ron    on_src on 500
vel    el_src 0 pwl(
+ 0.000n 0 3.975n 0 4.025n {vdd} 4.975n {vdd} 5.025n 0 6.975n 0 7.025n {vdd}
+ 7.975n {vdd} 8.025n 0 9.975n 0 10.025n {vdd} 11.975n {vdd} 12.025n 0 12.975n 0
+ 13.025n {vdd} 14.975n {vdd} 15.025n 0 15.975n 0 16.025n {vdd} 16.975n {vdd} 17.025n 0
+ 17.975n 0 18.025n {vdd} 19.975n {vdd} 20.025n 0 20.975n 0 21.025n {vdd} 24.975n {vdd}
+ 25.025n 0 25.975n 0 26.025n {vdd} 27.975n {vdd} 28.025n 0 30.975n 0 31.025n {vdd}
+ 32.975n {vdd} 33.025n 0 33.975n 0 34.025n {vdd} 34.975n {vdd} 35.025n 0 36.975n 0
+ 37.025n {vdd} 37.975n {vdd} 38.025n 0 38.975n 0 39.025n {vdd} 41.975n {vdd} 42.025n 0
+ 42.975n 0 43.025n {vdd} 45.975n {vdd} 46.025n 0 47.975n 0 48.025n {vdd} 49.975n {vdd}
+ 50.025n 0 51.975n 0 52.025n {vdd} 52.975n {vdd} 53.025n 0 53.975n 0 54.025n {vdd}
+ 54.975n {vdd} 55.025n 0 55.975n 0 56.025n {vdd} 56.975n {vdd} 57.025n 0 57.975n 0
+ 58.025n {vdd} 64.975n {vdd} 65.025n 0 70.975n 0 71.025n {vdd} 71.975n {vdd} 72.025n 0
+ ) td={tdata}
rel    el_src el 500
vec    ec_src 0 pwl(
+ 0.000n {vdd} 3.975n {vdd} 4.025n 0 4.975n 0 5.025n {vdd} 6.975n {vdd} 7.025n 0
+ 7.975n 0 8.025n {vdd} 9.975n {vdd} 10.025n 0 11.975n 0 12.025n {vdd} 12.975n {vdd}
+ 13.025n 0 14.975n 0 15.025n {vdd} 15.975n {vdd} 16.025n 0 16.975n 0 17.025n {vdd}
+ 17.975n {vdd} 18.025n 0 19.975n 0 20.025n {vdd} 20.975n {vdd} 21.025n 0 24.975n 0
+ 25.025n {vdd} 25.975n {vdd} 26.025n 0 27.975n 0 28.025n {vdd} 30.975n {vdd} 31.025n 0
+ 32.975n 0 33.025n {vdd} 33.975n {vdd} 34.025n 0 34.975n 0 35.025n {vdd} 36.975n {vdd}
+ 37.025n 0 37.975n 0 38.025n {vdd} 38.975n {vdd} 39.025n 0 41.975n 0 42.025n {vdd}
+ 42.975n {vdd} 43.025n 0 45.975n 0 46.025n {vdd} 47.975n {vdd} 48.025n 0 49.975n 0
+ 50.025n {vdd} 51.975n {vdd} 52.025n 0 52.975n 0 53.025n {vdd} 53.975n {vdd} 54.025n 0
+ 54.975n 0 55.025n {vdd} 55.975n {vdd} 56.025n 0 56.975n 0 57.025n {vdd} 57.975n {vdd}
+ 58.025n 0 64.975n 0 65.025n {vdd} 70.975n {vdd} 71.025n 0 71.975n 0 72.025n {vdd}
+ ) td={tdata}
rec    ec_src ec 500
veh    eh_src 0 pwl(
+ 0.000n 0 6.975n 0 7.025n {vdd} 7.975n {vdd} 8.025n 0 12.975n 0 13.025n {vdd}
+ 14.975n {vdd} 15.025n 0 18.975n 0 19.025n {vdd} 19.975n {vdd} 20.025n 0 20.975n 0
+ 21.025n {vdd} 21.975n {vdd} 22.025n 0 24.975n 0 25.025n {vdd} 28.975n {vdd} 29.025n 0
+ 30.975n 0 31.025n {vdd} 31.975n {vdd} 32.025n 0 34.975n 0 35.025n {vdd} 35.975n {vdd}
+ 36.025n 0 36.975n 0 37.025n {vdd} 38.975n {vdd} 39.025n 0 40.975n 0 41.025n {vdd}
+ 43.975n {vdd} 44.025n 0 44.975n 0 45.025n {vdd} 45.975n {vdd} 46.025n 0 46.975n 0
+ 47.025n {vdd} 47.975n {vdd} 48.025n 0 49.975n 0 50.025n {vdd} 54.975n {vdd} 55.025n 0
+ 55.975n 0 56.025n {vdd} 56.975n {vdd} 57.025n 0 60.975n 0 61.025n {vdd} 63.975n {vdd}
+ 64.025n 0 66.975n 0 67.025n {vdd} 67.975n {vdd} 68.025n 0 69.975n 0 70.025n {vdd}
+ 70.975n {vdd} 71.025n 0 72.975n 0 73.025n {vdd} 74.975n {vdd} 75.025n 0
+ ) td={tdata}
reh    eh_src eh 500

* ------------------------------------------------------------------------------
* Back end
* ------------------------------------------------------------------------------
xmuxe  ep     en     q_odd  clk_even q_even vdd vss dfe_mux
xmuxo  op     on     q_even clk_odd  q_odd  vdd vss dfe_mux
xmuxl  el     el     vdd    clk_even q_low  vdd vss dfe_mux
xmuxc  ec     ec     vdd    clk_even q_cen  vdd vss dfe_mux
xmuxh  eh     eh     vdd    clk_even q_high vdd vss dfe_mux

xdese  q_even clk_odd  load_even e0 e1 e2 e3 vdd vss deser4
xdeso  q_odd  clk_even load_odd  o0 o1 o2 o3 vdd vss deser4
xdesl  q_low  clk_odd  load_even l0 l1 l2 l3 vdd vss deser4
xdesc  q_cen  clk_odd  load_even c0 c1 c2 c3 vdd vss deser4
xdesh  q_high clk_odd  load_even h0 h1 h2 h3 vdd vss deser4

xdiv   clk_even clk_odd rst_n load_even load_odd rx_clk vdd vss clk_div

* logic inputs: a flop on each output and a clock tree on rx_clk
cle0   e0     vss    2f
cle1   e1     vss    2f
cle2   e2     vss    2f
cle3   e3     vss    2f
clo0   o0     vss    2f
clo1   o1     vss    2f
clo2   o2     vss    2f
clo3   o3     vss    2f
cll0   l0     vss    2f
cll1   l1     vss    2f
cll2   l2     vss    2f
cll3   l3     vss    2f
clc0   c0     vss    2f
clc1   c1     vss    2f
clc2   c2     vss    2f
clc3   c3     vss    2f
clh0   h0     vss    2f
clh1   h1     vss    2f
clh2   h2     vss    2f
clh3   h3     vss    2f
clrx   rx_clk vss 20f

.tran 20p 74n

* ------------------------------------------------------------------------------
* Word check at rx_clk rising edges
* ------------------------------------------------------------------------------
.control
set num_threads=1
option klu
run
let vmid = v(vdd)[0] / 2

* PRBS7 sent, bit n sampled at 1 ns + n * 0.5 ns
compose bits values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0

meas tran t_release when v(rst_n)=$&vmid rise=1
let errors = 0
let compared = 0
let t_last = t_release
let word = 1
while word <= 16
  meas tran t_rx when v(rx_clk)=$&vmid rise=$&word td=$&t_release

  * a failed measure keeps its old value, so words must be 4 ns apart
  if word > 1
    if abs(t_rx - t_last - 4e-9) > 0.1e-9
      let errors = errors + 1000
    end
  end
  if word = 1
    let t_first = t_rx
  end
  let t_last = t_rx

  * e0 is the even bit sampled at the last clk_even rising edge more than
  * 6.5 ns ahead of this rx_clk rising edge
  let base = 2 * floor((t_rx - 6.5e-9 - 1e-9) / 1e-9)
  let n0 = base + 0
  let n1 = base + 1
  let n2 = base + 2
  let n3 = base + 3
  let n4 = base + 4
  let n5 = base + 5
  let n6 = base + 6
  let n7 = base + 7
  meas tran s find v(e0) at=$&t_rx
  let want = bits[$&n0]
  if (s gt vmid) ne want
    let errors = errors + 1
  end
  meas tran s find v(o0) at=$&t_rx
  let want = bits[$&n1]
  if (s gt vmid) ne want
    let errors = errors + 1
  end
  meas tran s find v(e1) at=$&t_rx
  let want = bits[$&n2]
  if (s gt vmid) ne want
    let errors = errors + 1
  end
  meas tran s find v(o1) at=$&t_rx
  let want = bits[$&n3]
  if (s gt vmid) ne want
    let errors = errors + 1
  end
  meas tran s find v(e2) at=$&t_rx
  let want = bits[$&n4]
  if (s gt vmid) ne want
    let errors = errors + 1
  end
  meas tran s find v(o2) at=$&t_rx
  let want = bits[$&n5]
  if (s gt vmid) ne want
    let errors = errors + 1
  end
  meas tran s find v(e3) at=$&t_rx
  let want = bits[$&n6]
  if (s gt vmid) ne want
    let errors = errors + 1
  end
  meas tran s find v(o3) at=$&t_rx
  let want = bits[$&n7]
  if (s gt vmid) ne want
    let errors = errors + 1
  end
  meas tran s find v(l0) at=$&t_rx
  let want = bits[$&n0]
  if (s gt vmid) ne want
    let errors = errors + 1
  end
  meas tran s find v(c0) at=$&t_rx
  let want = 1 - bits[$&n0]
  if (s gt vmid) ne want
    let errors = errors + 1
  end
  meas tran s find v(h0) at=$&t_rx
  let want = bits[$&n1]
  if (s gt vmid) ne want
    let errors = errors + 1
  end
  meas tran s find v(l1) at=$&t_rx
  let want = bits[$&n2]
  if (s gt vmid) ne want
    let errors = errors + 1
  end
  meas tran s find v(c1) at=$&t_rx
  let want = 1 - bits[$&n2]
  if (s gt vmid) ne want
    let errors = errors + 1
  end
  meas tran s find v(h1) at=$&t_rx
  let want = bits[$&n3]
  if (s gt vmid) ne want
    let errors = errors + 1
  end
  meas tran s find v(l2) at=$&t_rx
  let want = bits[$&n4]
  if (s gt vmid) ne want
    let errors = errors + 1
  end
  meas tran s find v(c2) at=$&t_rx
  let want = 1 - bits[$&n4]
  if (s gt vmid) ne want
    let errors = errors + 1
  end
  meas tran s find v(h2) at=$&t_rx
  let want = bits[$&n5]
  if (s gt vmid) ne want
    let errors = errors + 1
  end
  meas tran s find v(l3) at=$&t_rx
  let want = bits[$&n6]
  if (s gt vmid) ne want
    let errors = errors + 1
  end
  meas tran s find v(c3) at=$&t_rx
  let want = 1 - bits[$&n6]
  if (s gt vmid) ne want
    let errors = errors + 1
  end
  meas tran s find v(h3) at=$&t_rx
  let want = bits[$&n7]
  if (s gt vmid) ne want
    let errors = errors + 1
  end
  let compared = compared + 20
  let word = word + 1
end

* clock to output delays after reset, at the first full word
meas tran t_le when v(load_even)=$&vmid rise=1 td=$&t_release
let k_le = floor((t_le - 0.9e-9) / 1e-9) + 1
meas tran t_ce when v(clk_even)=$&vmid rise=$&k_le
meas tran t_lo when v(load_odd)=$&vmid rise=1 td=$&t_release
let k_lo = floor((t_lo - 1.4e-9) / 1e-9) + 1
meas tran t_co when v(clk_odd)=$&vmid rise=$&k_lo
let k_rx = floor((t_first - 1.4e-9) / 1e-9) + 1
meas tran t_cr when v(clk_odd)=$&vmid rise=$&k_rx

* supply power over eight words, and what a CMOS clock driver would draw from
* vdd to charge the clock pins (the ideal sources take back what they give)
let t_power = t_first + 32e-9
meas tran i_core avg i(vsup) from=$&t_first to=$&t_power
let i_drive = -i(vce) * (-i(vce) gt 0) - i(vco) * (-i(vco) gt 0)
meas tran i_clock avg i_drive from=$&t_first to=$&t_power

let first_word_ns = (t_first - t_release) * 1e9
let load_even_ps = (t_le - t_ce) * 1e12
let load_odd_ps = (t_lo - t_co) * 1e12
let rx_clk_ps = (t_first - t_cr) * 1e12
let power_uw = -i_core * v(vdd)[0] * 1e6
let clock_power_uw = i_clock * v(vdd)[0] * 1e6
echo "backend_errors = $&errors"
echo "backend_bits = $&compared"
echo "backend_first_word_ns = $&first_word_ns"
echo "backend_load_even_ps = $&load_even_ps"
echo "backend_load_odd_ps = $&load_odd_ps"
echo "backend_rx_clk_ps = $&rx_clk_ps"
echo "backend_power_uw = $&power_uw"
echo "backend_clock_power_uw = $&clock_power_uw"
.endc
.end
