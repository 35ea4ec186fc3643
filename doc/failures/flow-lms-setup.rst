Flow: stage 4 of the LMS update over clk at the slow corner
===========================================================

The stock OpenROAD flow routed coeffshift_ctrl with no DRC or antenna violation and met hold at
both corners and setup at the fast corner, but setup at the slow corner
(sky130_fd_sc_hd__ss_100C_1v60 with the 5 % derate, the kit's nearest slow view) stayed about
0.9 ns short of the 8 ns of clk.

Cause. The worst paths all ended in stage 4 of coeffshift_lms (second_h1_low_margin,
second_h1_high_margin, second_rebalances). They started at a middle_min or middle_max register
and passed two levels of signed minimum or maximum, the select on middle_previous_wanted and the
seven-bit subtraction of h1_sum, whose carry ripples through maj3 cells at about 0.7 ns each: 7.5
ns of logic behind 1.0 ns of clock to output and 0.3 ns of setup. OpenSTA on the routed layout
found five more endpoints below zero, among them the FIFO memory read (−0.069 ns), which the SDC
timed between clk and rx_clk edges because it bounded only the Gray pointers.

Flow settings alone did not close it. Each attempt was a run of flow/run.sh, and the flow is
deterministic (a repeat gave the same six figures).

- The kit's adder map, 40 % utilisation: −4.46 ns after the repair at the tree, then stopped.
- No adder map: −1.32 ns on stage 4 and −2.14 ns on reg_rdata after global routing.
- Port budgets of 1.5 ns in and 1.0 ns out, 50 %, 5 um core margin: routed, −0.904 ns.
- Adders wrapped for architecture swaps in repair: −3.16 ns after the tree.
- Synthesis on the slow Liberty, 0.1 ns uncertainty, 45 %: routed, −0.908 ns.
- 40 % with two sites of placement padding: routed, −0.940 ns.

Fix. Stage 4 was mended in the RTL with the same values in the same stage registers. The margins
and bounds of h1 are the extremes of ±prefix and ±suffix sums formed in stage 3, and one compare
on the margins picks both, with no subtraction after the extremes. One − zero after a word is 0 or
u with the sign of the word's last kept step, so each rebalance count is half the level sum, give
or take one. A simulation of the old and new modules side by side over two million clk cycles of
random words, with h1 driven into both ends, found every stage 4 register and output equal.
``make synth`` fell from 9,887 to 8,703 cells. The FIFO memory read and the overflow flag are
bounded as crossings, and repair aims at 0.1 ns of setup slack. The seventh run met all six rows
of bench flow: 0.084 ns of setup and 0.270 ns of hold at the slow corner, 1.055 and 0.088 ns at the
fast one, no routing or antenna violation.
