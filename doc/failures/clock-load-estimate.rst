clk_gen sized for too small a load
==================================

clk_gen was first sized for 60 fF on each clock. Charge-based estimates gave about 25 fF for a
StrongARM clock pin, 5.8 fF for a dfe_mux and 2.4 fF for a flop, so clk_even carries about 180 fF
and clk_odd about 115 fF with the wire estimates. With those loads the first clk_gen gave about
−40 ps of skew and 130 ps edges at ss_hot.

Every stage was scaled by about 3 (final stage 15/42 um), the delay and strobe benches now load
each clock with 180 fF, and rx_lane balances clk_odd with a gate-capacitor dummy of about 65 fF.
The delay bench at ss_hot gave the same range and steps after the change (736 ps, 13.7 ps).
