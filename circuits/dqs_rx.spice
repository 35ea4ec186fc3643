* ------------------------------------------------------------------------------
* dqs_rx.spice : differential strobe receiver to CMOS clock
* ------------------------------------------------------------------------------

.subckt dqs_rx padt padc out vdd vss

* bias reference, about 95 uA
* Same poly as the loads, so the stage-1 swing I*R follows VDD and not the
* resistor corner.
xrb  vdd nb vss sky130_fd_pr__res_high_po w=0.69 l=19
xmb  nb  nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stage 1: resistor-loaded pair, 280 uA tail, gain about 3
xt1  t1 nb   vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5  ad=1.16 as=1.16 pd=8.58  ps=8.58  m=3
xi1  a1 padt t1  vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xi2  b1 padc t1  vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xr1  vdd a1 vss sky130_fd_pr__res_high_po w=0.69 l=5
xr2  vdd b1 vss sky130_fd_pr__res_high_po w=0.69 l=5

* stage 2: two mirror-loaded pairs of opposite sense, 180 uA tails
* The mirror makes one output edge slower than the other. The twin pair has
* its slow edge on the opposite clock edge, and the keepers below average them.
xt2  t2 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xi3  d2 b1 t2  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi4  o2 a1 t2  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1  d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2  o2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

xt3  t3 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xi5  d3 a1 t3  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi6  p2 b1 t3  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3  d3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4  p2 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CMOS inverters, cross-coupled keepers
* P/N of 2.5 balances the keeper fight for both edges. At P/N = 2 the falling
* node always won and the duty error was 17 ps.
xp5  o3 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xn5  o3 o2 vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xp7  p3 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xn7  p3 p2 vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xp8  o3 p3 vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xn8  o3 p3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp9  p3 o3 vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xn9  p3 o3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output buffer, and its twin as a balancing load on p3
xp6  out o3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn6  out o3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp10 q3  p3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn10 q3  p3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
cw1  a1  vss 3f
cw2  b1  vss 3f
cw3  o2  vss 2f
cw4  p2  vss 2f
cw5  o3  vss 2f
cw6  p3  vss 2f
cw7  q3  vss 3f
cw8  out vss 3f

.ends dqs_rx
