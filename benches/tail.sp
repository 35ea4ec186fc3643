coeffshift tail equaliser behind the dfe_mux latches on known decisions
* ------------------------------------------------------------------------------
* tail.sp : tail_eq driven through dfe_mux and clk_gen
* ------------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include tail_stim.spice

* supplies, the tail network on a source of its own for its energy
vvdd  vdd  0 {vdd}
vvddq vddq 0 {vddq}
vvdt  vdd_tail 0 {vdd}
vvss  vss  0 0

* bias
xbias nbias vddq vss bias_gen

* slicer clocks from clk_gen, the clk_in edge as from dqs_delay
rclk  clk_src clk_in 500
cwin  clk_in vss 5f
xclk  clk_in clk_even clk_odd vdd vss clk_gen

* Clock loads: five slicers on clk_even and two with the lane's dummy on
* clk_odd, about 36 fF a slicer, the lane's clock wires and about 40 fF for
* the dfe_mux, deser4 and clk_div clock pins.
cle   clk_even vss 180f
clo   clk_odd  vss 72f
cwce  clk_even vss 15f
cwco  clk_odd  vss 15f
cbe   clk_even vss 40f
cbo   clk_odd  vss 40f
xdummy_odd vss clk_odd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Decisions as the slicers' SR latches give them, both legs of each mux on
* the same decision, so each latch passes it whichever leg the other half
* selects.
rqe   qe_src qe 1k
rqo   qo_src qo 1k
cqe   qe vss 10f
cqo   qo vss 10f
xmux_even qe qe dec_odd  clk_even dec_even vdd vss dfe_mux
xmux_odd  qo qo dec_even clk_odd  dec_odd  vdd vss dfe_mux

* deser4 first flops and wires on the latch outputs
cde   dec_even vss 10f
cdo   dec_odd  vss 10f

* tail network at the codes of params.spice
xtail dec_even dec_odd clk_even clk_odd @TAIL_CODE@ @POLE_CODE@ nbias
+ te_p te_n to_p to_n vdd_tail vss tail_eq

.option klu

.control
set num_threads=1
save v(clk_even) v(clk_odd) v(te_p) v(te_n) v(to_p) v(to_n) v(xtail.ck_e) v(xtail.ck_o) i(vvdt)
tran 2p @TSTOP@ 0 @TMAX@
meas tran tail_current avg i(vvdt) from=@FROM@ to=@TSTOP@
wrdata @DATA@ v(clk_even) v(clk_odd) v(te_p) v(te_n) v(to_p) v(to_n) v(xtail.ck_e) v(xtail.ck_o)
rusage totiter traniter tranpoints
.endc
.end
