* ------------------------------------------------------------------------------
* slicer_pair.spice : +h1 and -h1 data slicers of one half
* ------------------------------------------------------------------------------

.include cal_mux.spice
.include thr_dac.spice
.include strongarm.spice
.include sr_latch.spice

.subckt slicer_pair pad vcal cal_en cal_en_b clk nbias
+ pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 qp qn vdd vddq vss

* +h1 slicer
xmux_p pad vcal in_p cal_en cal_en_b vdd vss cal_mux
xdac_p thr_p pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 nbias vdd vddq vss thr_dac
* The threshold passes a cal_mux of its own, both paths on the DAC, so the
* comparator's kick meets the same resistance on both inputs.
xref_p thr_p thr_p ref_p cal_en cal_en_b vdd vss cal_mux
xsa_p  in_p ref_p clk outp_p outn_p vdd vss strongarm
xsr_p  outn_p outp_p qp qb_p vdd vss sr_latch

* -h1 slicer
xmux_n pad vcal in_n cal_en cal_en_b vdd vss cal_mux
xdac_n thr_n nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 nbias vdd vddq vss thr_dac
xref_n thr_n thr_n ref_n cal_en cal_en_b vdd vss cal_mux
xsa_n  in_n ref_n clk outp_n outn_n vdd vss strongarm
xsr_n  outn_n outp_n qn qb_n vdd vss sr_latch

* wire estimates
cwire_in_p  in_p  vss 3f
cwire_in_n  in_n  vss 3f
cwire_thr_p thr_p vss 5f
cwire_ref_p ref_p vss 3f
cwire_thr_n thr_n vss 5f
cwire_ref_n ref_n vss 3f
cwire_qp    qp    vss 3f
cwire_qn    qn    vss 3f
cwire_qb_p  qb_p  vss 1f
cwire_qb_n  qb_n  vss 1f

.ends slicer_pair
