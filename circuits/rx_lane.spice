* ------------------------------------------------------------------------------
* rx_lane.spice : receiver lane top level
* ------------------------------------------------------------------------------
* Instances only: the leaves come from the cells netlist that signoff resolves,
* schematic or extracted, so this file includes none of them.

.subckt rx_lane
+ dq dqs_t dqs_c vtt vddq vdd vss
+ ep0 ep1 ep2 ep3 ep4 ep5 ep6 ep7
+ en0 en1 en2 en3 en4 en5 en6 en7
+ op0 op1 op2 op3 op4 op5 op6 op7
+ on0 on1 on2 on3 on4 on5 on6 on7
+ el0 el1 el2 el3 el4 el5 el6 el7
+ ec0 ec1 ec2 ec3 ec4 ec5 ec6 ec7
+ eh0 eh1 eh2 eh3 eh4 eh5 eh6 eh7
+ vc0 vc1 vc2 vc3 vc4 vc5 vc6 vc7
+ cal_en
+ dly0 dly1 dly2 dly3 dly4 dly5
+ tc0 tc1 tc2 tc3 tc4 tc5 pc0 pc1 pc2
+ rst_n
+ rx_clk
+ rx_data0 rx_data1 rx_data2 rx_data3 rx_data4 rx_data5 rx_data6 rx_data7
+ rx_err0 rx_err1 rx_err2 rx_err3 rx_err4 rx_err5 rx_err6 rx_err7 rx_err8 rx_err9 rx_err10 rx_err11

* pads and termination
xterm_dq   dq    vtt vss rx_term
xterm_dqst dqs_t vtt vss rx_term
xterm_dqsc dqs_c vtt vss rx_term

* bias and calibration reference
xbias nbias vddq vss bias_gen
xvcal vcal vc0 vc1 vc2 vc3 vc4 vc5 vc6 vc7 nbias vdd vddq vss vcal_gen

* cal_en complement
xcalp cal_en_b cal_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcaln cal_en_b cal_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* strobe path
xdqsrx dqs_t dqs_c dqs_clk vdd vss dqs_rx
xdelay dqs_clk dqs_dly dly0 dly1 dly2 dly3 dly4 dly5 vdd vss dqs_delay
xclkgen dqs_dly clk_even clk_odd vdd vss clk_gen

* data slicers, even and odd halves
xeven dq vcal cal_en cal_en_b clk_even nbias
+ ep0 ep1 ep2 ep3 ep4 ep5 ep6 ep7
+ en0 en1 en2 en3 en4 en5 en6 en7
+ te_p te_n qp_even qn_even vdd vddq vss slicer_pair
xodd dq vcal cal_en cal_en_b clk_odd nbias
+ op0 op1 op2 op3 op4 op5 op6 op7
+ on0 on1 on2 on3 on4 on5 on6 on7
+ to_p to_n qp_odd qn_odd vdd vddq vss slicer_pair

* even error slicers
xerr dq vcal cal_en cal_en_b clk_even nbias
+ el0 el1 el2 el3 el4 el5 el6 el7
+ ec0 ec1 ec2 ec3 ec4 ec5 ec6 ec7
+ eh0 eh1 eh2 eh3 eh4 eh5 eh6 eh7
+ te_p te_n err_low err_centre err_high vdd vddq vss err_slicers

* tail equaliser, even tail nodes on five comparators and odd ones on two
xtail dec_even dec_odd clk_even clk_odd tc0 tc1 tc2 tc3 tc4 tc5 pc0 pc1 pc2 nbias
+ te_p te_n to_p to_n vdd vss tail_eq

* back end
xback qp_even qn_even qp_odd qn_odd err_low err_centre err_high clk_even clk_odd rst_n
+ rx_clk
+ rx_data0 rx_data1 rx_data2 rx_data3 rx_data4 rx_data5 rx_data6 rx_data7
+ rx_err0 rx_err1 rx_err2 rx_err3 rx_err4 rx_err5 rx_err6 rx_err7 rx_err8 rx_err9 rx_err10 rx_err11
+ dec_even dec_odd vdd vss rx_backend

* wire estimates between blocks
cw0  dq         vss 20f
cw1  vcal       vss 10f
cw2  nbias      vss 10f
cw3  cal_en_b   vss 5f
cw4  dqs_clk    vss 5f
cw5  dqs_dly    vss 5f
cw6  clk_even   vss 15f
cw7  clk_odd    vss 15f

* clk_odd carries two slicers where clk_even carries five, so a gate-cap
* dummy of about 65 fF balances the two clock edges
xdummy_odd vss clk_odd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends rx_lane

* ------------------------------------------------------------------------------
* rx_backend: DFE muxes, deserialisers and dividers
* ------------------------------------------------------------------------------
.subckt rx_backend qp_even qn_even qp_odd qn_odd err_low err_centre err_high
+ clk_even clk_odd rst_n
+ rx_clk
+ rx_data0 rx_data1 rx_data2 rx_data3 rx_data4 rx_data5 rx_data6 rx_data7
+ rx_err0 rx_err1 rx_err2 rx_err3 rx_err4 rx_err5 rx_err6 rx_err7 rx_err8 rx_err9 rx_err10 rx_err11
+ dec_even dec_odd vdd vss

xclkdiv clk_even clk_odd rst_n load_even load_odd rx_clk vdd vss clk_div

* unrolled tap: each half selects with the other half's decision
xmux_even qp_even qn_even dec_odd  clk_even dec_even vdd vss dfe_mux
xmux_odd  qp_odd  qn_odd  dec_even clk_odd  dec_odd  vdd vss dfe_mux

* error bits take the even data's latch and shift stages
* Their latches select dp for good, so dec_odd drives only the even mux, and
* each error slicer sees one leg as a data slicer does.
xlat_low    err_low    vss vdd clk_even lat_low    vdd vss dfe_mux
xlat_centre err_centre vss vdd clk_even lat_centre vdd vss dfe_mux
xlat_high   err_high   vss vdd clk_even lat_high   vdd vss dfe_mux

* deserialisers; word bits e0 o0 e1 o1 e2 o2 e3 o3, error triplets low centre high
xdes_even dec_even clk_odd  load_even rx_data0 rx_data2 rx_data4 rx_data6 vdd vss deser4
xdes_odd  dec_odd  clk_even load_odd  rx_data1 rx_data3 rx_data5 rx_data7 vdd vss deser4
xdes_low    lat_low    clk_odd load_even rx_err0 rx_err3 rx_err6 rx_err9  vdd vss deser4
xdes_centre lat_centre clk_odd load_even rx_err1 rx_err4 rx_err7 rx_err10 vdd vss deser4
xdes_high   lat_high   clk_odd load_even rx_err2 rx_err5 rx_err8 rx_err11 vdd vss deser4

* wire estimates
cw8  dec_even   vss 5f
cw9  dec_odd    vss 5f
cw10 load_even  vss 10f
cw11 load_odd   vss 5f

.ends rx_backend
