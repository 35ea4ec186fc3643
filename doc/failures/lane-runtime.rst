Lane: first run past the time-out
=================================

The first lane at tt (232 bits, 5 ps largest step) had not finished after signoff's 30 minutes.
The log showed the sparse solver, which the compatibility mode selects, and a 4 ns slice of the
deck took 107 s to expand the kit's device subcircuits before any analysis.

The deck now sets `.option klu`, takes 10 ps as the largest step, and runs 192 bits (32 of
warm-up, 144 compared after the pipeline fills). The same lane then finished in 823 CPU seconds.
That is still above the bench's budget of 720, and the overrun stands in signoff/pending.
