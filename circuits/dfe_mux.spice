* ------------------------------------------------------------------------------
* dfe_mux.spice : unrolled-tap select into a clocked latch
* ------------------------------------------------------------------------------
.include latch.spice

.subckt dfe_mux dp dn sel clk q vdd vss

* select complement
xsbp  selb  sel    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xsbn  selb  sel    vss   vss  sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* dp leg, on while sel is high
xpp1  pp    dp     vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpp2  mb    selb   pp    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn2  mb    sel    pn    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpn1  pn    dp     vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dn leg, on while sel is low
xnp1  np    dn     vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnp2  mb    sel    np    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnn2  mb    selb   nn    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnn1  nn    dn     vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch inverts mb back to the selected bit
xl    mb    clk    q     vdd   vss  latch

* wire estimates
cwsb  selb  vss 1f
cwmb  mb    vss 1f
cwq   q     vss 5f
.ends dfe_mux
