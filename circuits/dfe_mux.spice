* ------------------------------------------------------------------------------
* dfe_mux.spice : unrolled-tap select into a clocked latch
* ------------------------------------------------------------------------------
.include latch.spice

.subckt dfe_mux dp dn sel clk q vdd vss

* select complement
xsbp  selb  sel    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsbn  selb  sel    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* leg enables, NAND of clk and select
xgpa  enp_b clk    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgpb  enp_b sel    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgpc  enp_b clk    gp    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgpd  gp    sel    vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgna  enn_b clk    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgnb  enn_b selb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgnc  enn_b clk    gn    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgnd  gn    selb   vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch, q = dp while sel, dn otherwise
xl    dp    dn     enp_b enn_b clk   q     vdd   vss   latch

* wire estimates
cwsb  selb  vss 0.5f
cwep  enp_b vss 0.5f
cwen  enn_b vss 0.5f
cwq   q     vss 5f
.ends dfe_mux
