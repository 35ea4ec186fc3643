coeffshift lane, PRBS7 at 2 Gb/s through the channel
* ------------------------------------------------------------------------------
* lane.sp : whole transistor lane with trained codes
* ------------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include channel.spice
.include driver.spice
.include rx_lane.spice
.include stim.spice
.include lane_inst.spice

* supplies, vtt on its own source so that its current stays out of the energy
vvdd  vdd  0 {vdd}
vvddq vddq 0 {vddq}
vvtt  vtt  0 {vddq}
vvss  vss  0 0

* channel copies for DQ and the strobe pair
xch_dq   dq_near    dq    vss channel
xch_dqst dqs_t_near dqs_t vss channel
xch_dqsc dqs_c_near dqs_c vss channel

* KLU, because the compatibility mode otherwise selects the sparse solver
.option klu

* The step limit stays at 10 ps, because at 20 ps the strobe path moved
* clk_even by 5 to 9 ps, with the full-swing delay line as with the first
* one. Device bypass is left off: it left both even slicers
* stuck at one at ff_cold.

* output loads of the logic inputs
crx_clk rx_clk vss 5f

* only what the figures read is kept, which spares ngspice thousands of vectors
.save @SAVES@

.control
set num_threads=1
tran 5p @TSTOP@ 0 10p
rusage all
@WRITE@
.endc
.end
