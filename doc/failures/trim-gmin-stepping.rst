Trim bench: gmin stepping at every operating point
==================================================

Each decision of the trim deck starts a transient from its own operating point. With no starting
guess, ngspice fell back to gmin stepping on every one of them (142 notes in the log of the 69
decisions of that time), and sample 1 took 56 CPU-s at tt against a budget near 60.

The bench now solves one operating point first and passes nbias, VCAL and both threshold nodes to
the search as a ``.nodeset``. Guesses of nbias and VCAL off by 10 mV did not help, so the values
come from the same sample and corner. The same sample then took 32 CPU-s with no gmin stepping,
and every figure was unchanged.

In a run of all 20 samples at ff_cold, samples 2, 6, 11, 13 and 15 still fell back to gmin
stepping at every operating point and sample 12 at its two calibration decisions. These cost 50
to 67 CPU-s against 32 to 42 for the others, since gmin stepping takes about 630 Newton
iterations where a direct solution takes about 33. At clk low both SR latches of the pair and the
dfe_mux latch hold either state, and Newton did not converge from ngspice's own guess at their
nodes. On samples 2, 6, 13 and 15 gmin stepping then left one SR latch at its balanced point (qn
at 0.86 V and its complement at 0.83 V on sample 2). Setting the two SR latches alone moved the
failure to samples 14 and 18.

Every ``.nodeset`` now also sets the three latches (qp low, qn high, dec low, and their
complements), and the bias deck starts from fixed guesses (nbias at 0.86 V, VCAL and both
threshold nodes at the Vref code). No sample of the runs after fell back to gmin stepping, every
decision record read the same bits at the same codes on all 20 samples at tt and ff_cold, and the
worst residuals stayed 2.813 and 3.862 mV. Samples 1 to 4 at ff_cold took 102.3 CPU-s against
140.9, run side by side with the old deck.
