Deserialiser: clock phases in every flop
========================================

deser4 shifts its stream into four flops on clk_shift and loads them into four output flops on
clk_load. Each flop made its own clock phases with two inverters, so the five deserialisers held
40 flops of 22 devices, 940 of the lane's 2,106 transistor instances, with 20 flops and their
inverters switching at 1 GHz. The lane's transient missed its 1.5 CPU-s a bit (DR-44).

Each bank now takes one pair of phases, ckb and ck, driven once for its four flops (flop_bank, 16
devices, and flop_bank_out, 18 devices, which keeps the output inverter that isolates its storage
loop from the route to the logic). Both banks keep clocked keepers, so bits held when the strobe
parks stay put for the first load after it restarts. deser4 has 152 instances against 188, the
lane 1,926.

First cut. ck was taken from ckb through one more inverter. With four flops on each phase the two
were 69 to 96 ps apart, both latches of every flop were open through their PMOS devices for that
time, and at ff_cold the first flop's new output reached the second flop's master only 21 ps after
that master closed. ck now comes one stage from b3 and ckb two, with the ck stage the weaker, so
the phases cross within 40 ps. That margin is 95 / 123 / 81 ps at tt / ss_hot / ff_cold (97 / 137
/ 70 ps for the old flops), and 91 and 123 ps at fs (125 °C) and sf (−40 °C) at 1.71 V, from hand
runs of a small schematic deck (clk_div and two deser4, 60 ps clock edges). The first capture moved
10 to 33 ps later, towards the middle of the valid window.

Runs. The backend bench (``signoff sim``, schematics) gave setup 299.4 / 253.7 / 341.2 ps against
292.2 / 238.0 / 342.4 and hold 488.4 / 483.9 / 490.1 ps against 496.4 / 500.1 / 489.5, 180 bits
without error and a word lag of 8 at every corner. The lane at tt, before and after run side by
side (drawn pair extracted), compared 144 bits without error with a margin of 75.17 mV both
times, over 11,502 time points. Its transient took 791.4 CPU-s against 870.8 (4.12 against 4.54 a
bit, device evaluation 612.0 against 699.8 s) and the bench 1,153.9 against 1,257.9. ``make
energy`` at tt gave 5.996 pJ/bit against 6.234, the deserialisers 0.521 against 0.758 pJ/bit, and
no other block moved by more than 0.001 pJ/bit.
