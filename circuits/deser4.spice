* ------------------------------------------------------------------------------
* deser4.spice : 1:4 deserialiser, shift at clk_shift, load at clk_load
* ------------------------------------------------------------------------------
.include flop.spice

.subckt deser4 d clk_shift clk_load q0 q1 q2 q3 vdd vss

* shift clock buffer, four stages
* The first stage captures the dfe_mux latch output, which is valid from the
* slicer's late decision until a latch delay after the next opening edge. Four
* stages put the capture far enough behind the closing edge that a late
* decision keeps about 290 ps of setup at ss_hot and the hold stays near 500 ps.
xs1p  s1    clk_shift vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1n  s1    clk_shift vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2p  s2    s1     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2n  s2    s1     vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3p  s3    s2     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3n  s3    s2     vss   vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs4p  sclk  s3     vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4n  sclk  s3     vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* load clock buffer
xlap  lb    clk_load vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlan  lb    clk_load vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlbp  lclk  lb     vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlbn  lclk  lb     vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* shift register, r1 newest
xs1   d     sclk   r1    vdd   vss   flop
xs2   r1    sclk   r2    vdd   vss   flop
xs3   r2    sclk   r3    vdd   vss   flop
xs4   r3    sclk   r4    vdd   vss   flop

* parallel load, q0 earliest
xl0   r4    lclk   q0    vdd   vss   flop
xl1   r3    lclk   q1    vdd   vss   flop
xl2   r2    lclk   q2    vdd   vss   flop
xl3   r1    lclk   q3    vdd   vss   flop

* wire estimates
cws1  s1    vss 0.5f
cws2  s2    vss 0.5f
cws3  s3    vss 0.5f
cwsc  sclk  vss 4f
cwlb  lb    vss 0.5f
cwlc  lclk  vss 4f
cwr1  r1    vss 1f
cwr2  r2    vss 1f
cwr3  r3    vss 1f
cwr4  r4    vss 1f
cwq0  q0    vss 5f
cwq1  q1    vss 5f
cwq2  q2    vss 5f
cwq3  q3    vss 5f
.ends deser4
