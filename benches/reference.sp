coeffshift CPU reference, a kit inverter chain at 1 GHz
* ------------------------------------------------------------------------------
* reference.sp : fixed CPU reference deck for run-time comparisons
* ------------------------------------------------------------------------------
* A chain of kit inverters with fanout-of-three loads, clocked at 1 GHz. Its
* netlist and options never change, so the CPU seconds it takes measure the
* host, and a whole run's CPU can be given as a multiple of it.

.lib "@MODELS@" tt
.temp 27
.option method=gear

.subckt inv in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* stage of the chain: one inverter driving two dummy loads beside the next stage
.subckt stage in out vdd vss
x1 in out vdd vss inv
xl1 out d1 vdd vss inv
xl2 out d2 vdd vss inv
.ends

vdd vdd 0 1.8
vin in 0 pulse(0 1.8 0.2n 60p 60p 440p 1n)
xs1 in n1 vdd 0 stage
xs2 n1 n2 vdd 0 stage
xs3 n2 n3 vdd 0 stage
xs4 n3 n4 vdd 0 stage
xs5 n4 n5 vdd 0 stage
xs6 n5 n6 vdd 0 stage
xs7 n6 n7 vdd 0 stage
xs8 n7 n8 vdd 0 stage
xs9 n8 n9 vdd 0 stage
xs10 n9 n10 vdd 0 stage
xs11 n10 n11 vdd 0 stage
xs12 n11 n12 vdd 0 stage
xs13 n12 n13 vdd 0 stage
xs14 n13 n14 vdd 0 stage
xs15 n14 n15 vdd 0 stage
xs16 n15 n16 vdd 0 stage
xs17 n16 n17 vdd 0 stage
xs18 n17 n18 vdd 0 stage
xs19 n18 n19 vdd 0 stage
xs20 n19 n20 vdd 0 stage
xs21 n20 n21 vdd 0 stage
xs22 n21 n22 vdd 0 stage
xs23 n22 n23 vdd 0 stage
xs24 n23 n24 vdd 0 stage
xs25 n24 n25 vdd 0 stage
xs26 n25 n26 vdd 0 stage
xs27 n26 n27 vdd 0 stage
xs28 n27 n28 vdd 0 stage
xs29 n28 n29 vdd 0 stage
xs30 n29 n30 vdd 0 stage
xs31 n30 n31 vdd 0 stage
xs32 n31 n32 vdd 0 stage
xs33 n32 n33 vdd 0 stage
xs34 n33 n34 vdd 0 stage
xs35 n34 n35 vdd 0 stage
xs36 n35 n36 vdd 0 stage
xs37 n36 n37 vdd 0 stage
xs38 n37 n38 vdd 0 stage
xs39 n38 n39 vdd 0 stage
xs40 n39 n40 vdd 0 stage

.control
set num_threads=1
tran 2p 20n
meas tran delay trig v(in) val=0.9 rise=5 targ v(n40) val=0.9 rise=5
echo "reference_delay_s = $&delay"
quit
.endc
.end
