* ------------------------------------------------------------------------------
* sr_latch.spice : set-reset latch behind the StrongARM
* ------------------------------------------------------------------------------

.subckt sr_latch_core s_b r_b q qb s r sd rd vdd vss

* input inverters
* The comparator outputs see only these gates, whose load does not depend on
* the stored state. A latch driven straight from the outputs gave 3 mV of
* hysteresis. Skewed for a fast rising edge, so near a tie the loser's
* inverter rises partway and q moves by up to 0.2 V without switching.
xps s s_b vdd vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
xns s s_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpr r r_b vdd vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87  as=0.87  pd=6.58 ps=6.58
xnr r r_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pull-up gate drive, skewed for a fast falling edge
xpsd sd s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsd sd s vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprd rd r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnrd rd r vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output drivers, 10 fF and a mux gate
xpq  q  sd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnq  q  r  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xpqb qb rd vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnqb qb s  vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58

* keepers
xkpq  q  qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xknq  q  qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkpqb qb q  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xknqb qb q  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends sr_latch_core

* sr_latch with the estimated wire loads of an undrawn copy
.subckt sr_latch s_b r_b q qb vdd vss
xcore s_b r_b q qb s r sd rd vdd vss sr_latch_core

* wire estimates, from the drawn slicer pair's extraction, couplings of
* more than 0.3 fF kept
cwire_q     q   vss  1.4f
cwire_qb    qb  vss  0.9f
cvdd_q      q   vdd  2.0f
cvdd_qb     qb  vdd  1.5f
ccpl_q      q   qb   0.9f
ccpl_q_r    q   r    0.6f
ccpl_qb_s   qb  s    0.3f
ccpl_qb_r   qb  r    0.3f
cwire_s     s   vss  1.6f
cwire_r     r   vss  1.4f
cvdd_s      s   vdd  0.9f
cvdd_r      r   vdd  1.0f
ccpl_s_r    s   r    0.5f
ccpl_s_sb   s   s_b  0.5f
ccpl_r_rb   r   r_b  0.5f
ccpl_s_sd   s   sd   0.6f
ccpl_r_rd   r   rd   0.7f
cwire_sd    sd  vss  0.7f
cwire_rd    rd  vss  0.7f
cvdd_sd     sd  vdd  1.0f
cvdd_rd     rd  vdd  1.0f

.ends sr_latch
