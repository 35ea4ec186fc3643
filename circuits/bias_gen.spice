* ------------------------------------------------------------------------------
* bias_gen.spice : DAC unit-current bias tracking VDDQ
* ------------------------------------------------------------------------------

.subckt bias_gen nbias vddq vss

* divider, vt = VDDQ / 3
xrd1 vddq dv1 vss sky130_fd_pr__res_high_po w=0.35 l=60
xrd2 dv1  vt  vss sky130_fd_pr__res_high_po w=0.35 l=60
xrd3 vt   vss vss sky130_fd_pr__res_high_po w=0.35 l=60

* R_B, ten thr_dac R_T segments in series (114 kohm at tt)
* The loop holds x at vt, so R_B carries 2/3 VDDQ / R_B = 20 unit currents
* and LSB = R_T * I_LSB = VDDQ / 600 whatever the poly sheet resistance.
xrb1  vddq rb1 vss sky130_fd_pr__res_high_po w=1 l=34
xrb2  rb1  rb2 vss sky130_fd_pr__res_high_po w=1 l=34
xrb3  rb2  rb3 vss sky130_fd_pr__res_high_po w=1 l=34
xrb4  rb3  rb4 vss sky130_fd_pr__res_high_po w=1 l=34
xrb5  rb4  rb5 vss sky130_fd_pr__res_high_po w=1 l=34
xrb6  rb5  rb6 vss sky130_fd_pr__res_high_po w=1 l=34
xrb7  rb6  rb7 vss sky130_fd_pr__res_high_po w=1 l=34
xrb8  rb7  rb8 vss sky130_fd_pr__res_high_po w=1 l=34
xrb9  rb8  rb9 vss sky130_fd_pr__res_high_po w=1 l=34
xrb10 rb9  x   vss sky130_fd_pr__res_high_po w=1 l=34

* reference, 20 DAC units behind a replica switch
xsref x    vddq  dref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20
xmref dref nbias vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=20 m=20

* OTA tail bias, about 4 uA
xrt  pb vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=25
xpb  pb   pb vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt  tail pb vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OTA, PMOS pair for inputs near VDDQ / 3
* The pair sits in its own well at the tail so that body effect leaves the
* tail device enough drain voltage at 1.71 V.
xp1 o1    x  tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 nbias vt tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 o1    o1 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4
xn2 nbias o1 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=4 m=4

* loop compensation on nbias
xcc nbias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire estimates
cwire_x    x     vss 5f
cwire_vt   vt    vss 5f
cwire_tail tail  vss 5f
cwire_o1   o1    vss 3f
cwire_nb   nbias vss 20f

.ends bias_gen
