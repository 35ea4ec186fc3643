coeffshift slicer noise, integration window at a balanced input
* ------------------------------------------------------------------------------
* noise_window.sp : slicer clocked with its pad on the threshold
* ------------------------------------------------------------------------------
* Every slicer of the lane is on the pad and the clocks, so clk_even has the
* lane's edge. The second clock edge is the one read: by then the tail node
* starts from the level it keeps in steady clocking.

.include header.spice
.include cells.spice
.include driver.spice
.include noise_stim.spice
.include noise_slicer_all.spice

.option klu

.control
set num_threads=1

* pad on the +h1 slicer's threshold at the aperture run's source level,
* which that run found on this same circuit
alter vpad_dc dc=@PAD_DC@

tran 1p @TSTOP@ 0 2p
let pad_error = (v(pad)[0] - v(xeven.thr_p)[0]) * 1e3
let pad = v(pad)[0]
echo "pad_v = $&pad"
echo "pad_error_mv = $&pad_error"
wrdata noise_window.dat v(clk_even) v(xeven.dn_p) v(xeven.dp_p) v(xeven.outn_p) v(xeven.outp_p) v(xeven.tail_p) v(xeven.in_p) v(xeven.ref_p)
.endc
.end
