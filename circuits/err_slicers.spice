* ------------------------------------------------------------------------------
* err_slicers.spice : low, centre and high error slicers
* ------------------------------------------------------------------------------

.include cal_mux.spice
.include thr_dac.spice
.include strongarm.spice
.include sr_latch.spice

.subckt err_slicers pad vcal cal_en cal_en_b clk nbias
+ lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7 cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7
+ hb0 hb1 hb2 hb3 hb4 hb5 hb6 hb7 auxp auxn ql qc qh vdd vddq vss

* low slicer
xmux_l pad vcal in_l cal_en cal_en_b vdd vss cal_mux
xdac_l thr_l lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7 nbias vdd vddq vss thr_dac
* The threshold passes a cal_mux of its own, both paths on the DAC, so the
* comparator's kick meets the same resistance on both inputs.
xref_l thr_l thr_l ref_l cal_en cal_en_b vdd vss cal_mux
xsa_l  in_l ref_l auxp auxn clk outp_l outn_l vdd vss strongarm
xsr_l  outn_l outp_l ql qb_l vdd vss sr_latch

* centre slicer
xmux_c pad vcal in_c cal_en cal_en_b vdd vss cal_mux
xdac_c thr_c cb0 cb1 cb2 cb3 cb4 cb5 cb6 cb7 nbias vdd vddq vss thr_dac
xref_c thr_c thr_c ref_c cal_en cal_en_b vdd vss cal_mux
xsa_c  in_c ref_c auxp auxn clk outp_c outn_c vdd vss strongarm
xsr_c  outn_c outp_c qc qb_c vdd vss sr_latch

* high slicer
xmux_h pad vcal in_h cal_en cal_en_b vdd vss cal_mux
xdac_h thr_h hb0 hb1 hb2 hb3 hb4 hb5 hb6 hb7 nbias vdd vddq vss thr_dac
xref_h thr_h thr_h ref_h cal_en cal_en_b vdd vss cal_mux
xsa_h  in_h ref_h auxp auxn clk outp_h outn_h vdd vss strongarm
xsr_h  outn_h outp_h qh qb_h vdd vss sr_latch

* wire estimates, from the drawn slicer pair's extraction
* The latch outputs' wiring is in sr_latch's own estimates.
cwire_in_l  in_l  vss 10f
cwire_in_c  in_c  vss 10f
cwire_in_h  in_h  vss 10f
cwire_thr_l thr_l vss 5f
cwire_ref_l ref_l vss 10f
cwire_thr_c thr_c vss 5f
cwire_ref_c ref_c vss 10f
cwire_thr_h thr_h vss 5f
cwire_ref_h ref_h vss 10f

.ends err_slicers
