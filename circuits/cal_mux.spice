* ------------------------------------------------------------------------------
* cal_mux.spice : slicer input select, pad or VCAL
* ------------------------------------------------------------------------------

.subckt cal_mux_core pad vcal out cal_en cal_en_b vdd vss

* pad path, on while cal_en is low
* Near 1.5 V only the PMOS conducts. 8 um gives 600 ohm at ss_hot, a pole
* near 9 GHz with the slicer input.
xpadn out cal_en_b pad  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xpadp out cal_en   pad  vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* VCAL path, on while cal_en is high
xcaln out cal_en   vcal vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xcalp out cal_en_b vcal vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends cal_mux_core

* cal_mux with the estimated wire loads of an undrawn copy
.subckt cal_mux pad vcal out cal_en cal_en_b vdd vss
xcore pad vcal out cal_en cal_en_b vdd vss cal_mux_core

* wire estimate
cwire_out out vss 2f

.ends cal_mux
