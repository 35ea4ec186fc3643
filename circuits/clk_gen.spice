* ------------------------------------------------------------------------------
* clk_gen.spice : complementary slicer clocks from the delayed strobe
* ------------------------------------------------------------------------------

.subckt clk_gen in clk_even clk_odd vdd vss

* input buffer, strong enough that both splitter halves see fast edges
xp0  a  in vdd vdd sky130_fd_pr__pfet_01v8 w=2.6  l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
xn0  a  in vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

* phase splitter: pass gate against one inverter
xtn  a  vdd e1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xtp  a  vss e1 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xp1  o1 a   vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn1  o1 a   vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* even buffers, taper about 2.7
xp2  e2       e1 vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xn2  e2       e1 vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xp3  e3       e2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xn3  e3       e2 vss vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xp4  clk_even e3 vdd vdd sky130_fd_pr__pfet_01v8 w=14  l=0.15 ad=4.06  as=4.06  pd=28.58 ps=28.58
xn4  clk_even e3 vss vss sky130_fd_pr__nfet_01v8 w=5   l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58

* odd buffers, same sizes
xp5  o2       o1 vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xn5  o2       o1 vss vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xp6  o3       o2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.2 l=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
xn6  o3       o2 vss vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xp7  clk_odd  o3 vdd vdd sky130_fd_pr__pfet_01v8 w=14  l=0.15 ad=4.06  as=4.06  pd=28.58 ps=28.58
xn7  clk_odd  o3 vss vss sky130_fd_pr__nfet_01v8 w=5   l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58

* cross-coupled pairs between the halves, after stages 2 and 3
* They hold e3/o3 to 2 ps, so each clock's own final edge sets the skew. The
* stage-3 PMOS of 5.2 um balances clk_even rising against clk_odd falling
* between the hot-slow and cold-fast corners. No pair sits on e1/o1: there it
* fought the pass gate and stretched clk_even's high time by up to 170 ps.
xk3p e2 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xk3n e2 o2 vss vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xk4p o2 e2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xk4n o2 e2 vss vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xk5p e3 o3 vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xk5n e3 o3 vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xk6p o3 e3 vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xk6n o3 e3 vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

* wire estimates
cw1  e1       vss 2f
cw2  o1       vss 2f
cw3  e2       vss 2f
cw4  o2       vss 2f
cw5  e3       vss 3f
cw6  o3       vss 3f
cw7  clk_even vss 5f
cw8  clk_odd  vss 5f

.ends clk_gen
