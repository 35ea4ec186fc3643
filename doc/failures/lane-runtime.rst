Lane: first run past the time-out
=================================

The first lane at tt (232 bits, 5 ps largest step) had not finished after signoff's 30 minutes.
The log showed the sparse solver, which signoff's compatibility mode selects, and a 4 ns slice of
the deck took 107 s to expand the kit's device subcircuits before any analysis.

The deck now sets ``.option klu``, takes 10 ps as the largest step and runs 192 bits (32 of
warm-up, 144 compared after the pipeline fills). The same lane then finished in 823 CPU-s, still
above the bench's 720. The step limit is set by the strobe path. Against a 5 ps limit on the strobe
deck alone, the pad edges move by 0.1 and 0.15 ps at 10 and 20 ps, the dqs_rx output by 0.3 and
1.4 ps and the delay line's output by 1.9 and 6.8 ps on average, because the integration error
builds up along the line's slow loaded stages. The strobe bench and the lane share the 10 ps
limit, so the lane's clk_even lies within 2 to 4 ps of the model's instant.

Every cheaper setting tried since, with its saving and what it moved, is listed in
doc/ci_runtime.rst, section 3. The transient's 1.5 CPU-s a bit and the bench's 720 stand in
signoff/pending.
