clk_gen: keepers on the splitter stretched clk_even
===================================================

The first clk_gen had cross-coupled keepers on every level of its two halves,
including e1/o1 right behind the pass gate. Its own deck, with a clean input,
showed skew below 5 ps, but the first `signoff sim signoff/coeffshift.toml
delay --corner ff_cold` printed a clk_even duty error of 157 ps. The keeper
on e1 fought the pass gate: a rising e1 had to overcome the keeper's NMOS
through a pass gate fed by a 1.2 um PMOS, so it came 110 ps after a falling
one. The skew check missed it because both clocks come from the same node.

The e1/o1 keepers are gone and the input buffer is 1/2.6 um. The inverter of
the odd half then set the duty cycle: at 1.2/0.6 um clk_even came out 8 to
16 ps short of half a period in the delay bench's clock runs. At 1.7/0.6 um
the same runs give -4.6 to +2.9 ps at the three corners and both end codes.
