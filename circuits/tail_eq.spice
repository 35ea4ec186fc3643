* ------------------------------------------------------------------------------
* tail_eq.spice : decision-driven IIR tail, one RC, a buffer a half
* ------------------------------------------------------------------------------

.subckt tail_eq dec_even dec_odd clk_even clk_odd
+ tc0 tc1 tc2 tc3 tc4 tc5 pc0 pc1 pc2 nbias te_p te_n to_p to_n vdd vss

* ------------------------------------------------------------------------------
* branch clocks and decision complements
* ------------------------------------------------------------------------------

* dec_even is held while clk_odd is high and dec_odd while clk_even is high,
* so the current passes the even decision's branch while clk_even is low and
* the odd one's while clk_odd is low: each bit n is sampled before d(n-1)
* enters. The branch clocks rise fast and fall slowly, so the branches overlap
* high at every bit edge, whether or not the decision changes, and the current
* changes sides centred about 25 ps after the clock crossing.
xkep ck_e clk_even vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xken ck_e clk_even vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.25 ad=0.145  as=0.145  pd=1.58 ps=1.58
xkop ck_o clk_odd  vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xkon ck_o clk_odd  vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.25 ad=0.145  as=0.145  pd=1.58 ps=1.58
xiep deb dec_even vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xien deb dec_even vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiop dob dec_odd  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xion dob dec_odd  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* amplitude, tail_code units of the DAC unit current
* ------------------------------------------------------------------------------

* Units as in thr_dac, so the RC level is a resistor ratio times VDDQ.
xu0 d0 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xu1 d1 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
xu2 d2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
xu3 d3 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
xu4 d4 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16
xu5 d5 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32
xc0 units tc0 d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xc1 units tc1 d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=2 m=2
xc2 units tc2 d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
xc3 units tc3 d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8
xc4 units tc4 d4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=16 m=16
xc5 units tc5 d5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=32 m=32

* ------------------------------------------------------------------------------
* steering
* ------------------------------------------------------------------------------

* decision pairs, a one sinks the current from tn
* A decision changes only while its branch is off, below the branch switches.
xen xen dec_even sum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xep xep deb      sum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon xon dec_odd  sum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xop xop dob      sum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* branch switches
* The switch that turns on lifts its pair's drain from the common source to
* its working level with charge from the RC node it feeds, which a switch
* below the pair took first from its own floating node and so delivered the
* current about 100 ps late at every change of decision.
xsen tn ck_e xen vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsep tp ck_e xep vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xson tn ck_o xon vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsop tp ck_o xop vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode under the common source
* It keeps the unit drains' 25 fF off sum, which moves by the change in gate
* voltage from the whole current to half of it at each bit edge.
xcas sum vcas units vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrcs vdd vcas vss sky130_fd_pr__res_xhigh_po w=0.35 l=120
xdc1 vcas vcas dc1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdc2 dc1  dc1  vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* RC, pole_code selects the resistor and part of the capacitance
* ------------------------------------------------------------------------------

* pole code complements
xq0p pb0 pc0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq0n pb0 pc0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq1p pb1 pc1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq1n pb1 pc1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq2p pb2 pc2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq2n pb2 pc2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xrcp tp vdd pc0 pc1 pc2 pb0 pb1 pb2 vss tail_rc
xrcn tn vdd pc0 pc1 pc2 pb0 pb1 pb2 vss tail_rc

* ------------------------------------------------------------------------------
* buffers, one pair a half
* ------------------------------------------------------------------------------

* Source followers of about 20 uA each. The sinks are single short devices
* rather than DAC units, whose drains put some 12 fF on each output. The
* buffer's lag adds to the decision's entry and shortens h2, so it is kept
* near 50 ps: at 10 uA and 2 um it was about 170 ps.
xfep vdd tp te_p vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfen vdd tn te_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfop vdd tp to_p vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfon vdd tn to_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbep te_p nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xben te_n nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbop to_p nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbon to_n nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
cwcke ck_e vss 1f
cwcko ck_o vss 1f
cwdeb deb  vss 1f
cwdob dob  vss 1f
cwxen xen  vss 1f
cwxep xep  vss 1f
cwxon xon  vss 1f
cwxop xop  vss 1f
cwsum sum  vss 1f
cwun  units vss 3f
cwtp  tp   vss 10f
cwtn  tn   vss 10f
cwtep te_p vss 20f
cwten te_n vss 20f
cwtop to_p vss 15f
cwton to_n vss 15f

.ends tail_eq

* ------------------------------------------------------------------------------
* tail_rc: one side of the RC
* ------------------------------------------------------------------------------

* A resistor chain from the RC node with a tap for every pole code, and a
* three-level PMOS tree that ties the selected tap to vdd.
.subckt tail_rc t vdd pc0 pc1 pc2 pb0 pb1 pb2 vss

* 55 fF, with about 60 fF of wiring, resistor and tap junctions, at pole
* code 0, and 110 fF more to vss at every other code
* Code 0 has half the capacitance and a longer resistor, because its LSB of
* R (1 - r) times the unit current was the least of all codes with one C.
xc  t  vdd sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2 mult=1 m=1
xcx t  cx  sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4 mult=1 m=1
xx0 cx pc0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xx1 cx pc1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xx2 cx pc2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 32 fF more at codes 3 and 7, whose LSB was the largest at ff_cold
xcy t  cy  sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mult=1 m=1
xy0 cy pc0 my  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy1 my pc1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* chain, about 376 ohm/um and 280 ohm of heads a segment at tt
* Codes 1 to 7 follow the logic's nominal table at tt, code 7 set to 0.90 so
* that it stays above 0.85 at ff_cold (tau 20 % shorter). Code 0 is short,
* because the followers' lag raises the pole read at the buffered node above
* that of the RC, most at ss_hot.
xr0 t  k0 vss sky130_fd_pr__res_high_po w=1 l=1.04
xr1 k0 k1 vss sky130_fd_pr__res_high_po w=1 l=2.24
xr2 k1 k2 vss sky130_fd_pr__res_high_po w=1 l=0.72
xr3 k2 k3 vss sky130_fd_pr__res_high_po w=1 l=0.64
xr4 k3 k4 vss sky130_fd_pr__res_high_po w=1 l=2.06
xr5 k4 k5 vss sky130_fd_pr__res_high_po w=1 l=4.76
xr6 k5 k6 vss sky130_fd_pr__res_high_po w=1 l=4.35
xr7 k6 k7 vss sky130_fd_pr__res_high_po w=1 l=14.19

* tree, pc2 then pc1 then pc0, on while the gate is low
* The first two levels are wide for a low on-resistance, which does not track
* the poly. The last level is narrower because its drains sit on the chain.
xa0 a0 pc2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xa1 a1 pb2 vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xb0 b0 pc1 a0 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xb1 b1 pb1 a0 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xb2 b2 pc1 a1 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xb3 b3 pb1 a1 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt0 k0 pc0 b0 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xt1 k1 pb0 b0 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xt2 k2 pc0 b1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xt3 k3 pb0 b1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xt4 k4 pc0 b2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xt5 k5 pb0 b2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xt6 k6 pc0 b3 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xt7 k7 pb0 b3 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* wire estimates
cwcx cx vss 2f
cwcy cy vss 1f
cwmy my vss 1f
cwa0 a0 vss 2f
cwa1 a1 vss 2f
cwb0 b0 vss 2f
cwb1 b1 vss 2f
cwb2 b2 vss 2f
cwb3 b3 vss 2f

.ends tail_rc
