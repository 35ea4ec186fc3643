coeffshift back end behind the real slicers on PRBS7
* ------------------------------------------------------------------------------
* backend.sp : slicers, clk_gen and rx_backend beyond the trip points
* ------------------------------------------------------------------------------
* Each slicer group has a pad of its own, so that every sample can sit a set
* overdrive beyond the trip point of the slicer that decides it. In the lane the three
* groups share dq.

.include header.spice
.include cells.spice
.include rx_lane.spice
.include backend_stim.spice

* supplies
vvdd  vdd  0 {vdd}
vvddq vddq 0 {vddq}
vvss  vss  0 0

* bias, calibration reference at code 83, calibration off
xbias nbias vddq vss bias_gen
xvcal vcal vdd vdd vss vss vdd vss vdd vss nbias vdd vddq vss vcal_gen

* tail network at rest (codes, clocks and decisions low), so the tail nodes
* sit at the level a comparator sees with no tail
xtail vss vss vss vss vss vss vss vss vss vss vss vss vss nbias
+ te_p te_n to_p to_n vdd vss tail_eq
* At code 0 the network's steering nodes carry no current, and without a
* guess this deck's operating point fell back to a transient one.
.nodeset v(xtail.sum)=0 v(xtail.units)=0 v(xtail.xen)=0 v(xtail.xep)=0 v(xtail.xon)=0 v(xtail.xop)=0

* slicer clocks from clk_gen, with the lane's clock wires and odd dummy
xclk  clk_in clk_even clk_odd vdd vss clk_gen
cwce  clk_even vss 15f
cwco  clk_odd  vss 15f
xdummy_odd vss clk_odd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Pads
* ------------------------------------------------------------------------------
* The pattern generator steps each pad between the trip points of the slicers,
* plus or minus the overdrive, and drives it through 20 ohm (termination
* beside the channel). A trip point is the threshold held at its operating
* point (1 Gohm into 1 uF, frozen over the run) and the offset that
* backend_trip.sp found at that threshold.

* frozen thresholds
rfep  xeven.thr_p fep 1g
cfep  fep   0 1u
rfen  xeven.thr_n fen 1g
cfen  fen   0 1u
rfop  xodd.thr_p  fop 1g
cfop  fop   0 1u
rfon  xodd.thr_n  fon 1g
cfon  fon   0 1u
rfl   xerr.thr_l  fl  1g
cfl   fl    0 1u
rfc   xerr.thr_c  fc  1g
cfc   fc    0 1u
rfh   xerr.thr_h  fh  1g
cfh   fh    0 1u

* pattern generator: select and sign patterns and trip offsets of
* backend_stim.spice
bpe   pe_src 0 v = v(fep)*v(sel_even) + v(fen)*(1-v(sel_even))
+ + {trip_p}*v(sel_even) + {trip_n}*(1-v(sel_even)) + {od}*(2*v(sign_even)-1)
bpo   po_src 0 v = v(fop)*v(sel_odd) + v(fon)*(1-v(sel_odd))
+ + {trip_p}*v(sel_odd) + {trip_n}*(1-v(sel_odd)) + {od}*(2*v(sign_odd)-1)
bpr   pr_src 0 v = v(at_low)*(v(fl)+trip(v(fl))) + v(at_centre)*(v(fc)+trip(v(fc)))
+ + v(at_high)*(v(fh)+trip(v(fh))) + {od}*(2*v(sign_err)-1)
rpe   pe_src pad_even 20
rpo   po_src pad_odd  20
rpr   pr_src pad_err  20
cpe   pad_even vss 220f
cpo   pad_odd  vss 220f
cpr   pad_err  vss 220f

* slicers with the codes of backend_stim.spice
xeven pad_even vcal vss vdd clk_even nbias @EVEN_CODES@ te_p te_n qp_even qn_even vdd vddq vss slicer_pair
xodd  pad_odd  vcal vss vdd clk_odd  nbias @ODD_CODES@  to_p to_n qp_odd  qn_odd  vdd vddq vss slicer_pair
xerr  pad_err  vcal vss vdd clk_even nbias @ERR_CODES@
+ te_p te_n err_low err_centre err_high vdd vddq vss err_slicers

* back end
xback qp_even qn_even qp_odd qn_odd err_low err_centre err_high clk_even clk_odd rst_n
+ rx_clk
+ rx_data0 rx_data1 rx_data2 rx_data3 rx_data4 rx_data5 rx_data6 rx_data7
+ rx_err0 rx_err1 rx_err2 rx_err3 rx_err4 rx_err5 rx_err6 rx_err7 rx_err8 rx_err9 rx_err10 rx_err11
+ dec_even dec_odd vdd vss rx_backend

* logic inputs: a flop on each output and a clock tree on rx_clk
crx   rx_clk vss 20f
@OUTPUT_LOADS@

.option klu

.control
set num_threads=1
@CONTROL@
.endc
.end
