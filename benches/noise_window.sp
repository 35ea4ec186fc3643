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

* pad on the +h1 slicer's threshold, and the pad's share of the source
op
let thr = v(xeven.thr_p)
let pad = v(pad)
set thr_v = "$&thr"
set pad0_v = "$&pad"
alter vpad_dc dc=0.1
op
let divider = (v(pad) - $pad0_v) / 0.1
set divider_v = "$&divider"
let pad_dc = 0.1 * ($thr_v - $pad0_v) / (v(pad) - $pad0_v)
set pad_dc_v = "$&pad_dc"
alter vpad_dc dc=$pad_dc_v
op
let pad_error = (v(pad) - v(xeven.thr_p)) * 1e3
let pad = v(pad)
echo "pad_dc_v = $pad_dc_v"
echo "pad_v = $&pad"
echo "pad_error_mv = $&pad_error"
echo "divider = $divider_v"

tran 1p @TSTOP@ 0 2p
wrdata noise_window.dat v(clk_even) v(xeven.dn_p) v(xeven.dp_p) v(xeven.outn_p) v(xeven.outp_p) v(xeven.tail_p) v(xeven.in_p) v(xeven.ref_p)
.endc
.end
