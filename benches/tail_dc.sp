coeffshift tail equaliser levels over tail codes from operating points
* ------------------------------------------------------------------------------
* tail_dc.sp : settled tail levels at held clocks and decisions
* ------------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include params.spice

* supplies
vvdd  vdd  0 {vdd}
vvddq vddq 0 {vddq}
vvss  vss  0 0

* bias
xbias nbias vddq vss bias_gen

* clk_even held high, so the odd decision drives the RC
vce   clk_even 0 {vdd}
vco   clk_odd  0 0
vde   dec_even 0 0
vdo   dec_odd  0 {vdd}

* code bits from sources that the loop below sets
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 0

xtail dec_even dec_odd clk_even clk_odd t0 t1 t2 t3 t4 t5 p0 p1 p2 nbias
+ te_p te_n to_p to_n vdd vss tail_eq

.control
set num_threads=1
@LOOP@
.endc
.end
