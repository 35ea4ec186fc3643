coeffshift slicer noise check, decisions on a seeded noisy pad
* ------------------------------------------------------------------------------
* noise_check.sp : even and odd +h1 slicers on a stepped pad
* ------------------------------------------------------------------------------
* The pad takes a new level half a period before each decision, even and
* odd slicers in turn. Devices are silent in a transient, so only the noise
* put on the pad spreads the decisions.

.include header.spice
.include cells.spice
.include driver.spice
.include noise_stim.spice
.include noise_slicer_pairs.spice

.option klu

.control
set num_threads=1
tran 2p @TSTOP@ 0 10p
wrdata @DATA@ v(clk_even) v(clk_odd) v(qp_even) v(qp_odd) v(pad)
.endc
.end
