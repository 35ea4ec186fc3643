* ------------------------------------------------------------------------------
* dqs_delay.spice : switched-load strobe delay line, 6-bit code
* ------------------------------------------------------------------------------

.subckt dqs_delay in out c0 c1 c2 c3 c4 c5 vdd vss

* load cell: minimum NMOS switch and a 0.7 x 0.7 um NMOS gate capacitor
* Bit k owns 2^(k+1) cells, and one LSB of two cells adds about 11 ps at
* ff_cold and 14 ps at ss_hot. The line is shortest at fs, -40 C and 1.89 V,
* where 0.7 x 0.5 um cells gave 455 ps of range and these give 541 ps.
* Every bit sits on stage pairs of both polarities, so a code moves rising
* and falling edges alike and the duty cycle holds at any code. No node has
* more than eight cells, so its edge stays well inside the half period at
* ss_hot and code 63. Stage inverters 1/2 um, the same in every stage, so
* cells weigh alike. Bit 5 loads stages 1-2, 5-6, 9-10 and 13-14, the lower
* bits the pairs in between. A cell weighs more beside a loaded stage, so at
* ss_hot the step from code 31 to 32 is the smallest, about 1.4 ps.

* input buffer
xip      n0     in   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xin      n0     in   vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* stage 1
xp1      n1     n0   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xn1      n1     n0   vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xs1_5    n1     c5   k1_5   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 m=8
xc1_5    vss    k1_5 vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.7  ad=0.203  as=0.203  pd=1.98  ps=1.98 m=8
cw1      n1     vss    2f

* stage 2
xp2      n2     n1   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xn2      n2     n1   vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xs2_5    n2     c5   k2_5   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 m=8
xc2_5    vss    k2_5 vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.7  ad=0.203  as=0.203  pd=1.98  ps=1.98 m=8
cw2      n2     vss    2f

* stage 3
xp3      n3     n2   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xn3      n3     n2   vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xs3_4    n3     c4   k3_4   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 m=4
xc3_4    vss    k3_4 vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.7  ad=0.203  as=0.203  pd=1.98  ps=1.98 m=4
xs3_3    n3     c3   k3_3   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 m=2
xc3_3    vss    k3_3 vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.7  ad=0.203  as=0.203  pd=1.98  ps=1.98 m=2
xs3_2    n3     c2   k3_2   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 m=2
xc3_2    vss    k3_2 vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.7  ad=0.203  as=0.203  pd=1.98  ps=1.98 m=2
cw3      n3     vss    2f

* stage 4
xp4      n4     n3   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xn4      n4     n3   vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xs4_4    n4     c4   k4_4   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 m=4
xc4_4    vss    k4_4 vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.7  ad=0.203  as=0.203  pd=1.98  ps=1.98 m=4
xs4_3    n4     c3   k4_3   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 m=2
xc4_3    vss    k4_3 vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.7  ad=0.203  as=0.203  pd=1.98  ps=1.98 m=2
xs4_2    n4     c2   k4_2   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 m=2
xc4_2    vss    k4_2 vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.7  ad=0.203  as=0.203  pd=1.98  ps=1.98 m=2
cw4      n4     vss    2f

* stage 5
xp5      n5     n4   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xn5      n5     n4   vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xs5_5    n5     c5   k5_5   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 m=8
xc5_5    vss    k5_5 vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.7  ad=0.203  as=0.203  pd=1.98  ps=1.98 m=8
cw5      n5     vss    2f

* stage 6
xp6      n6     n5   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xn6      n6     n5   vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xs6_5    n6     c5   k6_5   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 m=8
xc6_5    vss    k6_5 vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.7  ad=0.203  as=0.203  pd=1.98  ps=1.98 m=8
cw6      n6     vss    2f

* stage 7
xp7      n7     n6   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xn7      n7     n6   vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xs7_4    n7     c4   k7_4   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 m=4
xc7_4    vss    k7_4 vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.7  ad=0.203  as=0.203  pd=1.98  ps=1.98 m=4
xs7_3    n7     c3   k7_3   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 m=2
xc7_3    vss    k7_3 vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.7  ad=0.203  as=0.203  pd=1.98  ps=1.98 m=2
xs7_1    n7     c1   k7_1   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 m=2
xc7_1    vss    k7_1 vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.7  ad=0.203  as=0.203  pd=1.98  ps=1.98 m=2
cw7      n7     vss    2f

* stage 8
xp8      n8     n7   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xn8      n8     n7   vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xs8_4    n8     c4   k8_4   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 m=4
xc8_4    vss    k8_4 vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.7  ad=0.203  as=0.203  pd=1.98  ps=1.98 m=4
xs8_3    n8     c3   k8_3   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 m=2
xc8_3    vss    k8_3 vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.7  ad=0.203  as=0.203  pd=1.98  ps=1.98 m=2
xs8_1    n8     c1   k8_1   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 m=2
xc8_1    vss    k8_1 vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.7  ad=0.203  as=0.203  pd=1.98  ps=1.98 m=2
cw8      n8     vss    2f

* stage 9
xp9      n9     n8   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xn9      n9     n8   vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xs9_5    n9     c5   k9_5   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 m=8
xc9_5    vss    k9_5 vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.7  ad=0.203  as=0.203  pd=1.98  ps=1.98 m=8
cw9      n9     vss    2f

* stage 10
xp10     n10    n9   vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xn10     n10    n9   vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xs10_5   n10    c5   k10_5  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 m=8
xc10_5   vss    k10_5 vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.7  ad=0.203  as=0.203  pd=1.98  ps=1.98 m=8
cw10     n10    vss    2f

* stage 11
xp11     n11    n10  vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xn11     n11    n10  vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xs11_4   n11    c4   k11_4  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 m=4
xc11_4   vss    k11_4 vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.7  ad=0.203  as=0.203  pd=1.98  ps=1.98 m=4
xs11_3   n11    c3   k11_3  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 m=2
xc11_3   vss    k11_3 vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.7  ad=0.203  as=0.203  pd=1.98  ps=1.98 m=2
xs11_2   n11    c2   k11_2  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 m=2
xc11_2   vss    k11_2 vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.7  ad=0.203  as=0.203  pd=1.98  ps=1.98 m=2
cw11     n11    vss    2f

* stage 12
xp12     n12    n11  vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xn12     n12    n11  vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xs12_4   n12    c4   k12_4  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 m=4
xc12_4   vss    k12_4 vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.7  ad=0.203  as=0.203  pd=1.98  ps=1.98 m=4
xs12_3   n12    c3   k12_3  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 m=2
xc12_3   vss    k12_3 vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.7  ad=0.203  as=0.203  pd=1.98  ps=1.98 m=2
xs12_2   n12    c2   k12_2  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 m=2
xc12_2   vss    k12_2 vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.7  ad=0.203  as=0.203  pd=1.98  ps=1.98 m=2
cw12     n12    vss    2f

* stage 13
xp13     n13    n12  vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xn13     n13    n12  vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xs13_5   n13    c5   k13_5  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 m=8
xc13_5   vss    k13_5 vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.7  ad=0.203  as=0.203  pd=1.98  ps=1.98 m=8
cw13     n13    vss    2f

* stage 14
xp14     n14    n13  vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xn14     n14    n13  vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xs14_5   n14    c5   k14_5  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 m=8
xc14_5   vss    k14_5 vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.7  ad=0.203  as=0.203  pd=1.98  ps=1.98 m=8
cw14     n14    vss    2f

* stage 15
xp15     n15    n14  vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xn15     n15    n14  vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xs15_4   n15    c4   k15_4  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 m=4
xc15_4   vss    k15_4 vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.7  ad=0.203  as=0.203  pd=1.98  ps=1.98 m=4
xs15_3   n15    c3   k15_3  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 m=2
xc15_3   vss    k15_3 vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.7  ad=0.203  as=0.203  pd=1.98  ps=1.98 m=2
xs15_0   n15    c0   k15_0  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xc15_0   vss    k15_0 vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.7  ad=0.203  as=0.203  pd=1.98  ps=1.98
cw15     n15    vss    2f

* stage 16
xp16     n16    n15  vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xn16     n16    n15  vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58
xs16_4   n16    c4   k16_4  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 m=4
xc16_4   vss    k16_4 vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.7  ad=0.203  as=0.203  pd=1.98  ps=1.98 m=4
xs16_3   n16    c3   k16_3  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42 m=2
xc16_3   vss    k16_3 vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.7  ad=0.203  as=0.203  pd=1.98  ps=1.98 m=2
xs16_0   n16    c0   k16_0  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xc16_0   vss    k16_0 vss    vss  sky130_fd_pr__nfet_01v8 w=0.7  l=0.7  ad=0.203  as=0.203  pd=1.98  ps=1.98
cw16     n16    vss    2f

* output buffer, sized as a stage
* Its sensitivity to the slow n16 edge then matches that of the stages, so
* the line keeps the duty cycle at any code. A 2/5.6 um buffer made the duty
* cycle move by 15 ps over the code range at ss_hot.
xop      out    n16  vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58
xon      out    n16  vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* wire estimates, 2 fF on each stage node above
cwo      out    vss    3f

.ends dqs_delay
