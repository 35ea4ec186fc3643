dqs_rx: keeper fight set the duty cycle
=======================================

The CMOS stage of dqs_rx first had a single mirror-loaded pair and one
inverter. A block deck at every corner header, with a 1 GHz sine of 80 mV
peak on each pad, gave duty errors of -2, +24 and -14 ps at tt, ss_hot and
ff_cold. The mirror makes the output's rising edge about 20 ps slower than
its falling edge, and the inverter's trip point sits off the middle of the
swing by an amount that moves with the corner.

A twin pair of opposite sense and cross-coupled keepers were added, so that
the slow edge of one pair meets the fast edge of the other. With inverters of
P/N = 2 the keeper pair still gave +13 to +19 ps, because the falling node of
the pair always won the fight and the rising node followed late. Inverters of
2.5/1 um with keepers of 2/0.5 um balance the fight. The same deck then gives
0.3, -2.2 and +2.2 ps, and the delay bench prints rx_duty_error_ps between
-0.1 and +4.6 ps at the three corners.
