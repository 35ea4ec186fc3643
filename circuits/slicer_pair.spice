* ------------------------------------------------------------------------------
* slicer_pair.spice : +h1 and -h1 data slicers of one half
* ------------------------------------------------------------------------------

.include cal_mux.spice
.include thr_dac.spice
.include strongarm.spice
.include sr_latch.spice

.subckt slicer_pair pad vcal cal_en cal_en_b clk nbias
+ pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 auxp auxn qp qn vdd vddq vss

* This pair is drawn (layout/slicer_pair.tcl), so it carries no estimated
* wire loads: the extracted netlist holds its wiring. The drawing predates
* the comparators' tail pair and its ports auxp and auxn, so until it is
* redrawn only the schematic matches this netlist.

* +h1 slicer
xmux_p pad vcal in_p cal_en cal_en_b vdd vss cal_mux_core
xdac_p thr_p pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 nbias g5_p g6_p g7_p ba5_p ba6_p ba7_p vdd vddq vss thr_dac_core
* The threshold passes a cal_mux of its own, both paths on the DAC, so the
* comparator's kick meets the same resistance on both inputs.
xref_p thr_p thr_p ref_p cal_en cal_en_b vdd vss cal_mux_core
xsa_p  in_p ref_p auxp auxn clk outp_p outn_p dn_p dp_p xp_p xn_p tail_p vdd vss strongarm_core
xsr_p  outn_p outp_p qp qb_p s_p r_p sd_p rd_p vdd vss sr_latch_core

* -h1 slicer
xmux_n pad vcal in_n cal_en cal_en_b vdd vss cal_mux_core
xdac_n thr_n nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nbias g5_n g6_n g7_n ba5_n ba6_n ba7_n vdd vddq vss thr_dac_core
xref_n thr_n thr_n ref_n cal_en cal_en_b vdd vss cal_mux_core
xsa_n  in_n ref_n auxp auxn clk outp_n outn_n dn_n dp_n xp_n xn_n tail_n vdd vss strongarm_core
xsr_n  outn_n outp_n qn qb_n s_n r_n sd_n rd_n vdd vss sr_latch_core

.ends slicer_pair
