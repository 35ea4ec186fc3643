* ------------------------------------------------------------------------------
* strongarm.spice : NMOS-input StrongARM comparator
* ------------------------------------------------------------------------------

.subckt strongarm_core inp inn auxp auxn clk outp outn dn dp xp xn tail vdd vss

* tail, 12 um to recover the tail pair's load on dn and dp at ss_hot
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* input pair, 2.4 um2 each for offset sigma near 5 mV
* outn falls when inp > inn, so outn is the latch's set input.
xinp dn inp tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xinn dp inn tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* tail pair, gates on the half's buffered tail nodes near 1 V
* The tail is subtracted: tail_eq drives auxp above auxn after ones, whose
* post-cursors raise the pad, so auxp's device pulls dp, beside inn. Each side
* is a device from vss under a clocked switch rather than a pair on a shared
* tail: in precharge the switch is off and its drain node rests at vss, so
* dn and dp rising never reach the gates, and no source node swings under
* them. On the comparator's own tail the five even pairs left 14 to 17 mV of
* precharge residue on the tail node.
xap xp auxp vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xan xn auxn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* The switches set the weight: xp and xn stay low, so the pair works near
* triode and its gain follows the switch. Low-Vt 6 um gives g_t near 0.8 at
* tt with five comparators on the node and 4 um about 0.47; regular-Vt
* switches gave 0.58 at 8 um, with more clock load.
xcp dp clk xp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcn dn clk xn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* cross-coupled NMOS
* Low-Vt devices start regeneration while dn and dp are still high, which
* saves about 15 ps at ss_hot. 7 um rather than 5 recovers the tail pair's
* load on dn and dp.
xln outn outp dn vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xlp outp outn dp vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

* cross-coupled PMOS
xpn outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* precharge
* Both outputs must agree within a millivolt at the next edge, or the
* residue reads as input hysteresis.
xrn  outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrp  outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrdn dn   clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrdp dp   clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends strongarm_core

* strongarm with the estimated wire loads of an undrawn copy
.subckt strongarm inp inn auxp auxn clk outp outn vdd vss
xcore inp inn auxp auxn clk outp outn dn dp xp xn tail vdd vss strongarm_core

* wire estimates, from the drawn slicer pair's extraction
* Couplings of more than 0.3 fF inside the comparator stay couplings, as
* extracted: lumped to ground they slow the inputs' settling after each kick.
cwire_outn   outn vss  1.8f
cwire_outp   outp vss  1.8f
cvdd_outn    outn vdd  2.6f
cvdd_outp    outp vdd  2.6f
ccpl_out     outp outn 1.3f
ccpl_outn_dn outn dn   0.9f
ccpl_outp_dp outp dp   0.9f
ccpl_outn_ck outn clk  0.5f
ccpl_outp_ck outp clk  0.7f
cwire_dn     dn   vss  1.1f
cwire_dp     dp   vss  1.0f
cvdd_dn      dn   vdd  0.4f
cvdd_dp      dp   vdd  0.4f
ccpl_d       dn   dp   0.7f
ccpl_dn_tail dn   tail 1.9f
ccpl_dp_tail dp   tail 1.9f
ccpl_dn_inp  dn   inp  0.6f
ccpl_dp_inn  dp   inn  0.7f
cwire_tail   tail vss  2.9f
ccpl_tail_ip tail inp  0.9f
ccpl_tail_in tail inn  0.8f
ccpl_tail_ck tail clk  0.5f
cwire_xp     xp   vss  1.5f
cwire_xn     xn   vss  1.5f
cwire_auxp   auxp vss  2.0f
cwire_auxn   auxn vss  2.0f

.ends strongarm
