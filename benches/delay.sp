coeffshift strobe delay against dly_code
* ------------------------------------------------------------------------------
* delay.sp : strobe receiver, delay line and clock generator, every code
* ------------------------------------------------------------------------------
* Each clock carries 60 fF, an estimate for five StrongARM clock inputs, the
* dfe_mux latches, the deser4 flops and clk_div until those are measured.

.include header.spice
.include cells.spice
.include params.spice
.include codes.spice

* supplies, one a block for its power
vvss  vss    0 0
vrx   vdd_rx 0 {vdd}
vdl   vdd_dl 0 {vdd}
vcg   vdd_cg 0 {vdd}

* strobe pair
* Each pad sees 50 ohm to the source and 50 ohm to the channel's common mode,
* with the swing and ramps of the strobe after the channel. DQS_T starts low,
* so the n-th clk_even rising edge follows the n-th DQS_T rising edge.
vterm  vterm  0   {vddq - pad_below}
vdqst  srct   0   pulse({vddq - pad_below - pad_swing} {vddq - pad_below + pad_swing} {start} {ramp} {ramp} {500p - ramp} 1n)
vdqsc  srcc   0   pulse({vddq - pad_below + pad_swing} {vddq - pad_below - pad_swing} {start} {ramp} {ramp} {500p - ramp} 1n)
rsrct  srct   padt 50
rsrcc  srcc   padc 50
rtrmt  padt   vterm 50
rtrmc  padc   vterm 50

* strobe path, with the wire estimates of rx_lane between the blocks
xrx  padt padc dly_in vdd_rx vss dqs_rx
xdl  dly_in dly_out c0 c1 c2 c3 c4 c5 vdd_dl vss dqs_delay
xcg  dly_out clk_even clk_odd vdd_cg vss clk_gen
cwi  dly_in   vss 5f
cwo  dly_out  vss 5f

* clock loads
cle  clk_even vss 180f
clo  clk_odd  vss 180f

* KLU, and only the written nodes kept
.option klu
.save v(padt) v(padc) v(dly_in) v(clk_even) v(clk_odd) i(vrx) i(vdl) i(vcg)

.control
set num_threads=1

* code sweep, codes stepped by the sources of codes.spice
tran 10p @TSWEEP@ 0 10p
wrdata sweep.dat v(dly_in) v(clk_even)
destroy all

* clock quality and power with the code held, at code 63 and code 0
* Both start from the operating point with DQS_T low, as from a parked strobe.
* The code 63 run is longer, since its first ten edges are judged against the
* later ones.
alter @vcode0[pwl] = [ 0 @VDD@ 1 @VDD@ ]
alter @vcode1[pwl] = [ 0 @VDD@ 1 @VDD@ ]
alter @vcode2[pwl] = [ 0 @VDD@ 1 @VDD@ ]
alter @vcode3[pwl] = [ 0 @VDD@ 1 @VDD@ ]
alter @vcode4[pwl] = [ 0 @VDD@ 1 @VDD@ ]
alter @vcode5[pwl] = [ 0 @VDD@ 1 @VDD@ ]
tran 10p @THOLD63@ 0 10p
wrdata clocks_63.dat v(padt) v(padc) v(dly_in) v(clk_even) v(clk_odd) i(vrx) i(vdl) i(vcg)
destroy all
alter @vcode0[pwl] = [ 0 0 1 0 ]
alter @vcode1[pwl] = [ 0 0 1 0 ]
alter @vcode2[pwl] = [ 0 0 1 0 ]
alter @vcode3[pwl] = [ 0 0 1 0 ]
alter @vcode4[pwl] = [ 0 0 1 0 ]
alter @vcode5[pwl] = [ 0 0 1 0 ]
tran 10p @THOLD@ 0 10p
wrdata clocks_0.dat v(padt) v(padc) v(dly_in) v(clk_even) v(clk_odd) i(vrx) i(vdl) i(vcg)
.endc
.end
