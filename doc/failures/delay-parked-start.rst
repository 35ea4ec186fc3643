dqs_delay: loads with memory, and the first edge from a parked strobe
=====================================================================

The delay bench starts its code 63 clock run from the operating point with DQS_T low, as after a
parked strobe, and compares the delay of each of the first ten rising and falling edges (dly_in to
clk_even) with the median of the edges after them. Rows strobe_start_drift (within ±2 ps) and
strobe_start_lost (no edge lost) hold it at every corner. On the first line (``signoff sim`` of
delay on eab864e, schematic) the drift was 191.79 / 70.75 / 120.98 ps at tt / ss_hot / ff_cold,
and at ss_hot the first rising and falling edges never reached clk_even (two lost).

Cause. The load cells were NMOS switches into NMOS gate capacitors. A switch charges its
capacitor only to VDD − Vt within an edge and then further, by subthreshold current, over many
edges, so a cell's weight depended on the strobe's history.

Fix. Each cell is a transmission gate (NMOS 0.42 um, PMOS 0.84 um) into an NMOS gate capacitor,
which swings rail to rail with its node on every edge. Bits 1 to 5 use double cells (one gate, a
1.4 x 0.2 um capacitor) and bit 0 two unit cells with a 0.42 um PMOS, because with 0.84 um a unit
cell weighed 1.7 units and the step into code 32 fell to 0.3 ps. Stages are 2.5/1.1 um.

Run. The delay bench on cb184e3 (schematic) gave a drift of 5.25 / 6.88 / −1.66 ps, no lost edge,
a range of 696.6 / 934.4 / 549.9 ps (789.7 / 883.4 / 719.2 before), a largest step of 14.71 /
19.85 / 12.50 ps and a clk_even duty error of 5.21 / 7.51 / −7.39 ps. dqs_delay draws 0.695 /
0.652 / 0.741 mW at code 0 and 1.488 / 1.385 / 1.607 mW at code 63, 2 to 12 % more, because a
full-swing capacitor draws C·VDD² and the stages are stronger. At code 37 the new line draws 1.161
mW at tt against 1.087 (7 %), and ``make energy`` gave 0.645 pJ/bit for dqs_delay at the trained
code 47 against 0.543 at code 37. The lane, blocks and pattern benches on cb184e3 met every row,
with inner margins of 75.27 / 90.33 / 72.51 mV and dly_code 47 / 14 / 35.

Open. tt and ss_hot miss the drift row (signoff/pending). Each node of a loaded stage is still a
few mV short of its rail when the next edge arrives, while from a parked start the first edge
finds every node at its rail, so only the first edge is late (the second within 0.1 ps at tt). In
hand runs of the clock run at ss_hot and code 63, the first rising edge came 2.2 to 35.8 ps late
over ten sizings (6.9 ps with the kept one), and an eleventh lost pulses from code 40. Stronger stages did most: 4/1 um stages gave 2.2 and 3.0 ps but drew 38 to 49
% more power, and 3/0.8 um gave 3.4 ps with +31.9 ps of duty error at ss_hot. Spreading the cells
over 24 stages cut 6.9 to 5.7 ps only. No sizing met 2 ps with 500 ps of range at ff_cold and the
duty error within its 10 ps.
