* ------------------------------------------------------------------------------
* dqs_delay.spice : switched-load strobe delay line, 6-bit code
* ------------------------------------------------------------------------------

.subckt dqs_delay in out c0 c1 c2 c3 c4 c5 vdd vss

* Load cells are transmission gates into NMOS gate capacitors, so a switched-in
* capacitor swings rail to rail with its stage node and holds no charge from
* one edge to the next. Bit 0 has two unit cells (0.7 x 0.2 um capacitor),
* bits 1 to 5 have 2^k double cells (1.4 x 0.2 um), which share one gate
* between two units and so halve the gates' junction load. Every bit sits on
* stage pairs of both polarities, so a code loads rising and falling edges
* alike. Codes 0 and 63 keep the duty cycle, but mid-range codes shorten
* clk_even's high time, most near code 32. Bit 5 loads stages 1-2, 5-6, 9-10
* and 13-14, the lower bits the pairs in between, four cells a node.
*
* The line must settle between strobe edges. From a parked strobe the first
* edge enters a line whose nodes sit exactly at the rails, where the later
* ones find each node a few mV short of its rail, so the first edge is late
* by the sum. Stage inverters 2.5/1.1 um: 2/1 um stages made it 9.8 ps late
* at ss_hot and code 63 (with 0.17 um capacitors), and a stronger PMOS, which
* helps, put the duty error of clk_even at 14 to 32 ps at ss_hot.

* code complements for the gates' PMOS, static
xcp0     cb0    c0    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcn0     cb0    c0    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp1     cb1    c1    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcn1     cb1    c1    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp2     cb2    c2    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcn2     cb2    c2    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp3     cb3    c3    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcn3     cb3    c3    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp4     cb4    c4    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcn4     cb4    c4    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp5     cb5    c5    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcn5     cb5    c5    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input buffer, sized as a stage
xip      n0     in    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58 ps=5.58
xin      n0     in    vss    vss  sky130_fd_pr__nfet_01v8 w=1.1  l=0.15 ad=0.319  as=0.319  pd=2.78 ps=2.78
cw0      n0     vss   0.5f

* Per double cell: NMOS gate 0.42 um and PMOS gate 0.84 um, the PMOS doubled
* because it alone carries the capacitor over the top of the swing. A unit
* cell keeps a 0.42 um PMOS, since with 0.84 um its gate alone weighed 1.7
* units and the step into code 32 fell to 0.3 ps. Where a node holds
* several cells of one bit, mirrored pairs share the drain on the stage node,
* so those drains count half their area. Wire estimates: 0.5 fF for the hop
* to the next stage, 0.3 fF a double cell and 0.2 fF a unit cell along the
* node (about 3 and 2 um of met1).

* stage 1
xp1      n1     n0    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58 ps=5.58
xn1      n1     n0    vss    vss  sky130_fd_pr__nfet_01v8 w=1.1  l=0.15 ad=0.319  as=0.319  pd=2.78 ps=2.78
xs1_5    n1     c5    k1_5   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=4
xt1_5    n1     cb5   k1_5   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=4
xc1_5    vss    k1_5  vss    vss  sky130_fd_pr__nfet_01v8 w=1.4  l=0.2  ad=0.406  as=0.406  pd=3.38 ps=3.38 m=4
cw1      n1     vss   1.7f

* stage 2
xp2      n2     n1    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58 ps=5.58
xn2      n2     n1    vss    vss  sky130_fd_pr__nfet_01v8 w=1.1  l=0.15 ad=0.319  as=0.319  pd=2.78 ps=2.78
xs2_5    n2     c5    k2_5   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=4
xt2_5    n2     cb5   k2_5   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=4
xc2_5    vss    k2_5  vss    vss  sky130_fd_pr__nfet_01v8 w=1.4  l=0.2  ad=0.406  as=0.406  pd=3.38 ps=3.38 m=4
cw2      n2     vss   1.7f

* stage 3
xp3      n3     n2    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58 ps=5.58
xn3      n3     n2    vss    vss  sky130_fd_pr__nfet_01v8 w=1.1  l=0.15 ad=0.319  as=0.319  pd=2.78 ps=2.78
xs3_4    n3     c4    k3_4   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=2
xt3_4    n3     cb4   k3_4   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=2
xc3_4    vss    k3_4  vss    vss  sky130_fd_pr__nfet_01v8 w=1.4  l=0.2  ad=0.406  as=0.406  pd=3.38 ps=3.38 m=2
xs3_3    n3     c3    k3_3   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt3_3    n3     cb3   k3_3   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc3_3    vss    k3_3  vss    vss  sky130_fd_pr__nfet_01v8 w=1.4  l=0.2  ad=0.406  as=0.406  pd=3.38 ps=3.38
xs3_2    n3     c2    k3_2   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt3_2    n3     cb2   k3_2   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc3_2    vss    k3_2  vss    vss  sky130_fd_pr__nfet_01v8 w=1.4  l=0.2  ad=0.406  as=0.406  pd=3.38 ps=3.38
cw3      n3     vss   1.7f

* stage 4
xp4      n4     n3    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58 ps=5.58
xn4      n4     n3    vss    vss  sky130_fd_pr__nfet_01v8 w=1.1  l=0.15 ad=0.319  as=0.319  pd=2.78 ps=2.78
xs4_4    n4     c4    k4_4   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=2
xt4_4    n4     cb4   k4_4   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=2
xc4_4    vss    k4_4  vss    vss  sky130_fd_pr__nfet_01v8 w=1.4  l=0.2  ad=0.406  as=0.406  pd=3.38 ps=3.38 m=2
xs4_3    n4     c3    k4_3   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt4_3    n4     cb3   k4_3   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc4_3    vss    k4_3  vss    vss  sky130_fd_pr__nfet_01v8 w=1.4  l=0.2  ad=0.406  as=0.406  pd=3.38 ps=3.38
xs4_2    n4     c2    k4_2   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt4_2    n4     cb2   k4_2   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc4_2    vss    k4_2  vss    vss  sky130_fd_pr__nfet_01v8 w=1.4  l=0.2  ad=0.406  as=0.406  pd=3.38 ps=3.38
cw4      n4     vss   1.7f

* stage 5
xp5      n5     n4    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58 ps=5.58
xn5      n5     n4    vss    vss  sky130_fd_pr__nfet_01v8 w=1.1  l=0.15 ad=0.319  as=0.319  pd=2.78 ps=2.78
xs5_5    n5     c5    k5_5   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=4
xt5_5    n5     cb5   k5_5   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=4
xc5_5    vss    k5_5  vss    vss  sky130_fd_pr__nfet_01v8 w=1.4  l=0.2  ad=0.406  as=0.406  pd=3.38 ps=3.38 m=4
cw5      n5     vss   1.7f

* stage 6
xp6      n6     n5    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58 ps=5.58
xn6      n6     n5    vss    vss  sky130_fd_pr__nfet_01v8 w=1.1  l=0.15 ad=0.319  as=0.319  pd=2.78 ps=2.78
xs6_5    n6     c5    k6_5   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=4
xt6_5    n6     cb5   k6_5   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=4
xc6_5    vss    k6_5  vss    vss  sky130_fd_pr__nfet_01v8 w=1.4  l=0.2  ad=0.406  as=0.406  pd=3.38 ps=3.38 m=4
cw6      n6     vss   1.7f

* stage 7
xp7      n7     n6    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58 ps=5.58
xn7      n7     n6    vss    vss  sky130_fd_pr__nfet_01v8 w=1.1  l=0.15 ad=0.319  as=0.319  pd=2.78 ps=2.78
xs7_4    n7     c4    k7_4   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=2
xt7_4    n7     cb4   k7_4   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=2
xc7_4    vss    k7_4  vss    vss  sky130_fd_pr__nfet_01v8 w=1.4  l=0.2  ad=0.406  as=0.406  pd=3.38 ps=3.38 m=2
xs7_3    n7     c3    k7_3   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt7_3    n7     cb3   k7_3   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc7_3    vss    k7_3  vss    vss  sky130_fd_pr__nfet_01v8 w=1.4  l=0.2  ad=0.406  as=0.406  pd=3.38 ps=3.38
xs7_1    n7     c1    k7_1   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt7_1    n7     cb1   k7_1   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc7_1    vss    k7_1  vss    vss  sky130_fd_pr__nfet_01v8 w=1.4  l=0.2  ad=0.406  as=0.406  pd=3.38 ps=3.38
cw7      n7     vss   1.7f

* stage 8
xp8      n8     n7    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58 ps=5.58
xn8      n8     n7    vss    vss  sky130_fd_pr__nfet_01v8 w=1.1  l=0.15 ad=0.319  as=0.319  pd=2.78 ps=2.78
xs8_4    n8     c4    k8_4   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=2
xt8_4    n8     cb4   k8_4   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=2
xc8_4    vss    k8_4  vss    vss  sky130_fd_pr__nfet_01v8 w=1.4  l=0.2  ad=0.406  as=0.406  pd=3.38 ps=3.38 m=2
xs8_3    n8     c3    k8_3   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt8_3    n8     cb3   k8_3   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc8_3    vss    k8_3  vss    vss  sky130_fd_pr__nfet_01v8 w=1.4  l=0.2  ad=0.406  as=0.406  pd=3.38 ps=3.38
xs8_1    n8     c1    k8_1   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt8_1    n8     cb1   k8_1   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc8_1    vss    k8_1  vss    vss  sky130_fd_pr__nfet_01v8 w=1.4  l=0.2  ad=0.406  as=0.406  pd=3.38 ps=3.38
cw8      n8     vss   1.7f

* stage 9
xp9      n9     n8    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58 ps=5.58
xn9      n9     n8    vss    vss  sky130_fd_pr__nfet_01v8 w=1.1  l=0.15 ad=0.319  as=0.319  pd=2.78 ps=2.78
xs9_5    n9     c5    k9_5   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=4
xt9_5    n9     cb5   k9_5   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=4
xc9_5    vss    k9_5  vss    vss  sky130_fd_pr__nfet_01v8 w=1.4  l=0.2  ad=0.406  as=0.406  pd=3.38 ps=3.38 m=4
cw9      n9     vss   1.7f

* stage 10
xp10     n10    n9    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58 ps=5.58
xn10     n10    n9    vss    vss  sky130_fd_pr__nfet_01v8 w=1.1  l=0.15 ad=0.319  as=0.319  pd=2.78 ps=2.78
xs10_5   n10    c5    k10_5  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=4
xt10_5   n10    cb5   k10_5  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=4
xc10_5   vss    k10_5 vss    vss  sky130_fd_pr__nfet_01v8 w=1.4  l=0.2  ad=0.406  as=0.406  pd=3.38 ps=3.38 m=4
cw10     n10    vss   1.7f

* stage 11
xp11     n11    n10   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58 ps=5.58
xn11     n11    n10   vss    vss  sky130_fd_pr__nfet_01v8 w=1.1  l=0.15 ad=0.319  as=0.319  pd=2.78 ps=2.78
xs11_4   n11    c4    k11_4  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=2
xt11_4   n11    cb4   k11_4  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=2
xc11_4   vss    k11_4 vss    vss  sky130_fd_pr__nfet_01v8 w=1.4  l=0.2  ad=0.406  as=0.406  pd=3.38 ps=3.38 m=2
xs11_3   n11    c3    k11_3  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt11_3   n11    cb3   k11_3  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc11_3   vss    k11_3 vss    vss  sky130_fd_pr__nfet_01v8 w=1.4  l=0.2  ad=0.406  as=0.406  pd=3.38 ps=3.38
xs11_2   n11    c2    k11_2  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt11_2   n11    cb2   k11_2  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc11_2   vss    k11_2 vss    vss  sky130_fd_pr__nfet_01v8 w=1.4  l=0.2  ad=0.406  as=0.406  pd=3.38 ps=3.38
cw11     n11    vss   1.7f

* stage 12
xp12     n12    n11   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58 ps=5.58
xn12     n12    n11   vss    vss  sky130_fd_pr__nfet_01v8 w=1.1  l=0.15 ad=0.319  as=0.319  pd=2.78 ps=2.78
xs12_4   n12    c4    k12_4  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=2
xt12_4   n12    cb4   k12_4  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=2
xc12_4   vss    k12_4 vss    vss  sky130_fd_pr__nfet_01v8 w=1.4  l=0.2  ad=0.406  as=0.406  pd=3.38 ps=3.38 m=2
xs12_3   n12    c3    k12_3  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt12_3   n12    cb3   k12_3  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc12_3   vss    k12_3 vss    vss  sky130_fd_pr__nfet_01v8 w=1.4  l=0.2  ad=0.406  as=0.406  pd=3.38 ps=3.38
xs12_2   n12    c2    k12_2  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt12_2   n12    cb2   k12_2  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc12_2   vss    k12_2 vss    vss  sky130_fd_pr__nfet_01v8 w=1.4  l=0.2  ad=0.406  as=0.406  pd=3.38 ps=3.38
cw12     n12    vss   1.7f

* stage 13
xp13     n13    n12   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58 ps=5.58
xn13     n13    n12   vss    vss  sky130_fd_pr__nfet_01v8 w=1.1  l=0.15 ad=0.319  as=0.319  pd=2.78 ps=2.78
xs13_5   n13    c5    k13_5  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=4
xt13_5   n13    cb5   k13_5  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=4
xc13_5   vss    k13_5 vss    vss  sky130_fd_pr__nfet_01v8 w=1.4  l=0.2  ad=0.406  as=0.406  pd=3.38 ps=3.38 m=4
cw13     n13    vss   1.7f

* stage 14
xp14     n14    n13   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58 ps=5.58
xn14     n14    n13   vss    vss  sky130_fd_pr__nfet_01v8 w=1.1  l=0.15 ad=0.319  as=0.319  pd=2.78 ps=2.78
xs14_5   n14    c5    k14_5  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=4
xt14_5   n14    cb5   k14_5  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=4
xc14_5   vss    k14_5 vss    vss  sky130_fd_pr__nfet_01v8 w=1.4  l=0.2  ad=0.406  as=0.406  pd=3.38 ps=3.38 m=4
cw14     n14    vss   1.7f

* stage 15
xp15     n15    n14   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58 ps=5.58
xn15     n15    n14   vss    vss  sky130_fd_pr__nfet_01v8 w=1.1  l=0.15 ad=0.319  as=0.319  pd=2.78 ps=2.78
xs15_4   n15    c4    k15_4  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=2
xt15_4   n15    cb4   k15_4  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=2
xc15_4   vss    k15_4 vss    vss  sky130_fd_pr__nfet_01v8 w=1.4  l=0.2  ad=0.406  as=0.406  pd=3.38 ps=3.38 m=2
xs15_3   n15    c3    k15_3  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt15_3   n15    cb3   k15_3  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc15_3   vss    k15_3 vss    vss  sky130_fd_pr__nfet_01v8 w=1.4  l=0.2  ad=0.406  as=0.406  pd=3.38 ps=3.38
xs15_0   n15    c0    k15_0  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt15_0   n15    cb0   k15_0  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc15_0   vss    k15_0 vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.2  ad=0.203  as=0.203  pd=1.98 ps=1.98
cw15     n15    vss   1.6f

* stage 16
xp16     n16    n15   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58 ps=5.58
xn16     n16    n15   vss    vss  sky130_fd_pr__nfet_01v8 w=1.1  l=0.15 ad=0.319  as=0.319  pd=2.78 ps=2.78
xs16_4   n16    c4    k16_4  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=2
xt16_4   n16    cb4   k16_4  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=2
xc16_4   vss    k16_4 vss    vss  sky130_fd_pr__nfet_01v8 w=1.4  l=0.2  ad=0.406  as=0.406  pd=3.38 ps=3.38 m=2
xs16_3   n16    c3    k16_3  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt16_3   n16    cb3   k16_3  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc16_3   vss    k16_3 vss    vss  sky130_fd_pr__nfet_01v8 w=1.4  l=0.2  ad=0.406  as=0.406  pd=3.38 ps=3.38
xs16_0   n16    c0    k16_0  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt16_0   n16    cb0   k16_0  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc16_0   vss    k16_0 vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.2  ad=0.203  as=0.203  pd=1.98 ps=1.98
cw16     n16    vss   1.6f

* output buffer, sized as a stage
* Its sensitivity to the n16 edge then matches that of the stages, so codes 0
* and 63 keep the duty cycle.
xop      out    n16   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58 ps=5.58
xon      out    n16   vss    vss  sky130_fd_pr__nfet_01v8 w=1.1  l=0.15 ad=0.319  as=0.319  pd=2.78 ps=2.78
cwo      out    vss   3f

.ends dqs_delay
