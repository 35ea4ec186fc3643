* ------------------------------------------------------------------------------
* clk_gen.spice : complementary slicer clocks from the delayed strobe
* ------------------------------------------------------------------------------

.subckt clk_gen in clk_even clk_odd vdd vss

* input buffer, strong enough that both splitter halves see fast edges
xp0  a  in vdd vdd sky130_fd_pr__pfet_01v8 w=5.4  l=0.15 ad=1.566 as=1.566 pd=11.38 ps=11.38
xn0  a  in vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58

* phase splitter: pass gate against one inverter
* The inverter's P/N of 2.8 sets the clocks' duty cycle. At 1.2 um clk_even
* came out 8 to 16 ps short of half a period.
xtn  a  vdd e1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xtp  a  vss e1 vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xp1  o1 a   vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38
xn1  o1 a   vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* even buffers, taper about 2.8, sized for about 180 fF a clock
xp2  e2       e1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.4   l=0.15 ad=1.566  as=1.566  pd=11.38  ps=11.38
xn2  e2       e1 vss vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xp3  e3       e2 vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xn3  e3       e2 vss vss sky130_fd_pr__nfet_01v8 w=5.4   l=0.15 ad=1.566  as=1.566  pd=11.38  ps=11.38
xp4  clk_even e3 vdd vdd sky130_fd_pr__pfet_01v8 w=42  l=0.15 ad=12.18  as=12.18  pd=84.58 ps=84.58
xn4  clk_even e3 vss vss sky130_fd_pr__nfet_01v8 w=15   l=0.15 ad=4.35  as=4.35  pd=30.58 ps=30.58

* odd buffers, same sizes
xp5  o2       o1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.4   l=0.15 ad=1.566  as=1.566  pd=11.38  ps=11.38
xn5  o2       o1 vss vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xp6  o3       o2 vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xn6  o3       o2 vss vss sky130_fd_pr__nfet_01v8 w=5.4   l=0.15 ad=1.566  as=1.566  pd=11.38  ps=11.38
xp7  clk_odd  o3 vdd vdd sky130_fd_pr__pfet_01v8 w=42  l=0.15 ad=12.18  as=12.18  pd=84.58 ps=84.58
xn7  clk_odd  o3 vss vss sky130_fd_pr__nfet_01v8 w=15   l=0.15 ad=4.35  as=4.35  pd=30.58 ps=30.58

* cross-coupled pairs between the halves, after stages 2 and 3
* They hold e3/o3 to 2 ps, so each clock's own final edge sets the skew. The
* stage-3 PMOS of 5.2 um balances clk_even rising against clk_odd falling
* between the hot-slow and cold-fast corners. No pair sits on e1/o1: there it
* fought the pass gate and stretched clk_even's high time by up to 170 ps.
xk3p e2 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.2  l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
xk3n e2 o2 vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xk4p o2 e2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.2  l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98
xk4n o2 e2 vss vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xk5p e3 o3 vdd vdd sky130_fd_pr__pfet_01v8 w=5.4    l=0.15 ad=1.566  as=1.566  pd=11.38 ps=11.38
xk5n e3 o3 vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xk6p o3 e3 vdd vdd sky130_fd_pr__pfet_01v8 w=5.4    l=0.15 ad=1.566  as=1.566  pd=11.38 ps=11.38
xk6n o3 e3 vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58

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
