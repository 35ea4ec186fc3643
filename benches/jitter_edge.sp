coeffshift strobe path jitter, edges at the smallest strobe
* ------------------------------------------------------------------------------
* jitter_edge.sp : strobe receiver, delay line and clock generator
* ------------------------------------------------------------------------------
* Each pad sees 50 ohm to the source and 50 ohm to the channel's common mode,
* as in delay.sp, with the strobe at its smallest differential input. Each
* clock carries 60 fF, an estimate for five StrongARM clock inputs, the
* dfe_mux latches, the deser4 flops and clk_div.

.include header.spice
.include cells.spice
.include params.spice

* supplies
vvss  vss  0 0
vvdd  vdd  0 {vdd}

* strobe pair, DQS_T starting low
vterm  vterm  0   {vddq - pad_below}
vdqst  srct   0   pulse({vddq - pad_below - pad_swing} {vddq - pad_below + pad_swing} {start} {ramp} {ramp} {500p - ramp} 1n)
vdqsc  srcc   0   pulse({vddq - pad_below + pad_swing} {vddq - pad_below - pad_swing} {start} {ramp} {ramp} {500p - ramp} 1n)
rsrct  srct   padt 50
rsrcc  srcc   padc 50
rtrmt  padt   vterm 50
rtrmc  padc   vterm 50

* strobe path, with the wire estimates of rx_lane between the blocks
xrx  padt padc dly_in vdd vss dqs_rx
xdl  dly_in dly_out @CODE@ vdd vss dqs_delay
xcg  dly_out clk_even clk_odd vdd vss clk_gen
cwi  dly_in   vss 5f
cwo  dly_out  vss 5f

* clock loads
cle  clk_even vss 180f
clo  clk_odd  vss 180f

.control
set num_threads=1
tran 1p @TSTOP@ 0 2p
wrdata jitter_edge.dat @SIGNALS@
.endc
.end
