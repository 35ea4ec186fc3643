* ------------------------------------------------------------------------------
* clk_div.spice : reset synchroniser, load clocks and rx_clk
* ------------------------------------------------------------------------------
.include flop.spice

.subckt clk_div clk_even clk_odd rst_n load_even load_odd rx_clk vdd vss

* reset release synchronised to clk_even
xy1   vdd   clk_even rst_n   y1    y1b   vdd   vss   flop_rst
xy2   y1    clk_even rst_n   rsync rsyncb vdd  vss   flop_rst

* divide by four on clk_even, Johnson count 00 10 11 01
xa    bb    clk_even rsync   a     ab    vdd   vss   flop_rst
xb    a     clk_even rsync   b     bb    vdd   vss   flop_rst

* a retimed half a cycle later on clk_odd
xc    a     clk_odd  rsync   c     cb    vdd   vss   flop_rst

* load_even, four deser4 and the route between them
xlep  load_even ab   vdd   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlen  load_even ab   vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* load_odd, one deser4
xlop  load_odd  cb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlon  load_odd  cb   vss   vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rx_clk, rises as load_odd falls
xrxp  rx_clk    c    vdd   vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrxn  rx_clk    c    vss   vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
cwy1  y1    vss 1f
cwrs  rsync vss 3f
cwa   a     vss 2f
cwb   b     vss 1f
cwbb  bb    vss 1f
cwle  load_even vss 20f
cwlo  load_odd  vss 8f
cwrx  rx_clk    vss 10f
.ends clk_div
