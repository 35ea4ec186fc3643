Flow: stage 4 of the LMS update over clk at the slow corner
===========================================================

The stock OpenROAD flow routes coeffshift_ctrl with no DRC or antenna
violation and meets hold at both corners and setup at the fast corner, but
setup at the slow corner (sky130_fd_sc_hd__ss_100C_1v60 with the 5 % derate)
stays about 0.9 ns short of the 8 ns of clk. The kit has no Liberty at the
specification's slow corner (1.71 V, 125 °C), and ss_100C_1v60 is the
nearest slow view, lower in supply and in temperature. The worst paths all
end in stage 4 of coeffshift_lms (second_h1_low_margin, second_h1_high_margin,
second_rebalances). The worst of them start at a middle_min or middle_max
register and pass two levels of signed minimum or maximum, the select on middle_previous_wanted,
and the seven-bit subtraction of h1_sum, whose carry ripples through
maj3 cells at about 0.7 ns each. The routed path holds 7.5 ns of logic
behind 1.0 ns of clock to output and 0.3 ns of setup. The stages on either
side have little to give: the paths into the stage 3 registers end with
0.23 ns of slack and those out of the stage 4 registers with 0.47 ns in the
same run. OpenSTA on that run's routed layout and parasitics finds five
more endpoints below zero: the stage 6 sums of one (−0.367 ns) and of Vref
(−0.221 ns), the FIFO memory read (−0.069 ns), codes.code_el (−0.043 ns)
and train.phase (−0.026 ns). The memory read was timed as a path between
clk and rx_clk edges, because the SDC bounded only the Gray pointers.

Each attempt below was a run of flow/run.sh. A routed run's figure is the
worst setup slack in its slow-corner report, and a stopped run's is the
worst slack that its last repair printed.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Attempt
     - Reached
     - Setup slack, slow, ns
   * - platform settings, with the kit's adder map (full adder cells); 40 %
       utilisation, register port budgets of 2.5 ns in and out, 0.2 ns setup
       uncertainty
     - repair after the tree, then stopped
     - −4.46
   * - no adder map, so that abc maps the sums (ADDER_MAP_FILE empty)
     - repair after global routing, then stopped (flow-edge-pins)
     - −1.32 (stage 4), −2.14 (reg_rdata)
   * - register port budgets of 1.5 ns in and 1.0 ns out, 50 % utilisation,
       5 um core margin
     - routed
     - −0.904
   * - adders wrapped for architecture swaps in repair (SWAP_ARITH_OPERATORS
       with OPENROAD_HIERARCHICAL)
     - repair after the tree, then stopped
     - −3.16
   * - synthesis mapped on the slow Liberty, 0.1 ns setup uncertainty, 45 %
     - routed
     - −0.908
   * - 40 % with two sites of placement padding
     - routed
     - −0.940
   * - stage 4 restructured in the RTL, the FIFO memory read and the
       overflow flag bounded as crossings, setup repair to 0.1 ns of slack
       (SETUP_SLACK_MARGIN)
     - routed
     - 0.084

The flow is deterministic: the signoff run of bench flow with the settings
of the sixth attempt gave −0.940 ns again, with the other five figures equal
too. Utilisation, padding, the synthesis library and the uncertainty each
moved the figure by a few hundredths of a nanosecond, because every
placement and repair ends on an equally deep stage 4.

Stage 4 was mended in the RTL, with the same values in the same stage
registers. The margins and bounds of h1 are now the extremes of ±prefix and
±suffix sums formed in stage 3, and since a sample's bound and margin differ
by the word's h1 sum alone, one compare on the margins picks both. No
subtraction follows the extremes. The rebalance counts no longer pass a
tree of clamps: one − zero after a word is 0, or u with the sign of the
word's last kept step, so each count is half the level sum, give or take
one. A simulation of the old and new modules side by side on two million
clk cycles of random words, with h1 driven into both ends, found the stage 4
registers and every output equal, and the logic bench still matches lms.py on every word.
``make synth`` fell from 9,887 to 8,703 cells.

Before the seventh run the flow was taken only as far as the repair after
the clock tree, and OpenSTA with placement parasitics gave −0.90 ns there
on the old RTL and 0.00 ns on the new one. Repair then stopped on many
paths at exactly zero, so the seventh run also asks the repair for 0.1 ns of
margin, which the same partial run met on every path but the register read
port (0.01 ns). The seventh run met all six rows of bench flow: 0.084 ns of
setup and 0.270 ns of hold at the slow corner, 1.055 ns and 0.088 ns at the
fast one, no routing or antenna violation. Its worst setup path still ends
in stage 4 (middle_margin_min to second_h1_high).
