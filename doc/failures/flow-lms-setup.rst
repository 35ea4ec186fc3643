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
same run. A few paths of the FIFO memory read, the Vref update, train.phase
and codes.code_el end up to 0.09 ns below zero in that run as well.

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
   * - 40 % with two sites of placement padding (the committed settings)
     - routed
     - −0.940

The flow is deterministic: the signoff run of bench flow with the committed
settings gave −0.940 ns again, with the other five figures equal too.
Utilisation, padding, the synthesis library and the uncertainty each moved
the figure by a few hundredths of a nanosecond, because every placement
and repair ends on an equally deep stage 4. What remains lies in the RTL. Stage 4 fits only if the subtraction leaves it, either formed
beside the minimum and maximum tree from the suffix sums and middle_total,
or taken in a register stage of its own at the cost of one clk cycle of
update latency, which lms.py and the logic bench would then have to
follow. The flow cannot make either change.
