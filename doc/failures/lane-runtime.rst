Lane: first run past the time-out
=================================

The first lane at tt (232 bits, 5 ps largest step) had not finished after signoff's 30 minutes.
The log showed the sparse solver, which the compatibility mode selects, and a 4 ns slice of the
deck took 107 s to expand the kit's device subcircuits before any analysis.

The deck now sets `.option klu`, takes 10 ps as the largest step, and runs 192 bits (32 of
warm-up, 144 compared after the pipeline fills). The same lane then finished in 823 CPU seconds.
That is still above the bench's budget of 720, and the overrun stands in signoff/pending.

Lane: transient cost a bit
==========================

The lane's transient took 415 to 439 CPU seconds for 192 bits (2.16 to 2.29 s a bit) in the
first runs of this lane at three corners. At tt it took 11,507 time points, of which 11,056 were
accepted, so the 10 ps step limit sets nearly every step, and 3.9 Newton iterations a point.
Device evaluation took 301 of its 415 seconds, the solver 47 and ngspice kept 2.2 GB of vectors.

Every attempt below ran the first 30 ns (60 bits) of the tt lane with the same stimulus and codes.
Each was judged against the full evaluation with a 10 ps limit on the clk_even edges and on the
comparator inputs and slicer input at 17 even edges. CPU seconds move by about 10 % with the
machine's load.

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 30

   * - Attempt
     - CPU s
     - Points
     - Against the full evaluation
   * - full evaluation, 5 ps initial and 10 ps largest step, every vector kept
     - 126.3
     - 3,601
     - reference
   * - ``.save`` of the read vectors only
     - 122.2
     - 3,601
     - identical, 1.6 GB instead of 1.8 GB
   * - 20 ps largest step
     - 104.4
     - 2,817
     - clk_even 6.9 ps, inputs 4 mV, rejected
   * - 40 ps largest step, 10 ps initial
     - 107.5
     - 2,923
     - clk_even 10.9 ps, rejected
   * - Gear integration, 10 ps and 20 ps largest step
     - 147
     - 4,323
     - slower, rejected
   * - truncation tolerance 1, 20 ps and 40 ps largest step
     - over 220
     -
     - stopped, slower
   * - truncation tolerance 3 at 15 ps, 4 at 13 ps
     - 131, 113
     - 4,386, 3,720
     - clk_even 1.3 to 1.8 ps, rejected
   * - device bypass
     - 105.1
     - 3,601
     - clk_even 0.15 ps, inputs 0.2 mV
   * - bypass, abstol 1e-10 A, vntol 10 µV
     - 96.5
     - 3,601
     - clk_even 0.37 ps, inputs 0.58 mV, slicer input 0.17 mV
   * - the same with reltol 2e-3
     - 89.5
     - 3,387
     - clk_even 1.0 ps, inputs 2.2 mV, rejected
   * - the same with a 12 ps largest step
     - 90.7
     - 3,322
     - clk_even 1.2 ps, inputs 3.6 mV, rejected
   * - the same with a 10 ps initial step or a 2 ps minimum breakpoint gap
     - 106
     - 3,600
     - no change
   * - drivers as behavioural sources with the same corners, which set no breakpoints
     - 116.0
     - 3,200
     - clk_even 0.39 ps, inputs 2.2 mV, rejected

Device bypass with the looser tolerances then ran the whole lane at three corners in 313, 335
and 333 CPU seconds (1.63, 1.75 and 1.73 s a bit at tt, ss_hot and ff_cold, the machine loaded).
tt and ss_hot compared 144 bits without error, but at ff_cold both even slicers' latches stayed at
one from the third decision on, with the trained codes and with the codes of the first run alike.
Bypass alone did the same. The likely cause is that bypass keeps a device's last linearisation
while its terminals move less than the tolerance, which a comparator deciding from near balance
cannot afford. Bypass is left off.

The looser tolerances without bypass gave no saving (130.6 CPU seconds for the same 30 ns).

The strobe deck alone shows where the step limit matters. Against a 5 ps limit, the pad edges
move by 0.1 ps at 10 ps and 0.15 ps at 20 ps, the dqs_rx output by 0.3 and 1.4 ps, and the
delay line's output by 1.9 and 6.8 ps on average. The integration error builds up along the
delay line's slow, switched-load stages, so the whole lane must keep the step that the delay line
needs. The strobe bench and the lane share the 10 ps limit, so the model's instant and the lane's
clock agree (the lane prints clk_even within 2 to 4 ps of the model's instant).

The lane now keeps only the vectors its figures read, with the step limit and tolerances of the
first lane. In its three corner runs, made side by side with other simulations on the machine,
the transient took 452, 475 and 476 CPU seconds (2.35, 2.48 and 2.48 s a bit at tt, ss_hot and
ff_cold) and the whole bench 635, 617 and 710 CPU seconds. The same runs repeated on a busier
machine gave the same figures in 558, 569 and 654 CPU seconds (2.91 to 3.41 s a bit) and 684,
671 and 811 for the whole bench, so CPU seconds grow by a third with the load and the bench's
720 is not held under it. The transient stays above the 1.5 s a bit that the architecture aims
at, and both stand in signoff/pending.

The block runs that the lane bench makes before its transient (aperture, pulse, DAC table,
strobe instants and training) were cut from 499 to 424 CPU seconds at tt
(doc/failures/blocks-runtime.rst), with the same codes, so the transient deck is unchanged. The
transient itself was not changed again. On a machine loaded to 11 to 18 on 8 cores, the tt lane
before this change did not finish within signoff's 30 minutes. The same deck with the new
block runs, run by hand on the same machine, took 868 CPU seconds and 987 s of wall time for its
11,502 points (4.5 s a bit), and gave the figures of the first runs (no bit errors in 144,
75.17 mV, 6.234 pJ/bit, 34.47 mW from vtt, clk_even 0.95 ps from the model's instant). The lane
figures read from that run with the old and the new block runs' files are identical. Under such
a load the bench takes about 1,300 CPU seconds, so neither its 720 nor the transient's 1.5 s a
bit is held, and its 30 minutes are not twice what it takes.

The deserialisers now take one pair of clock phases for each register bank
(doc/failures/deser-device-count.rst), which brings the lane from 2,106 to 1,926 transistor
instances. Run side by side at tt on the same machine, the transient took 870.8 CPU seconds before
the change and 791.4 after (4.54 and 4.12 s a bit) over the same 11,502 time points, and the whole
bench 1,258 and 1,154. The 1.5 s a bit and the bench's 720 are still not met.

The strobe study was repeated on the full-swing delay line (doc/failures/delay-parked-start.rst),
on the strobe deck with the code held at 63 for 30 ns, against a 5 ps limit at each corner
(doc/failures/lane-step-full-swing-line.rst). A 20 ps limit moved clk_even by 8.25, 5.34 and 8.41
ps at tt, ss_hot and ff_cold, and 10 ps by 1.93, 1.41 and 2.45 ps (7.48, 7.87 and 9.07 ps at
20 ps with the lane's trained codes), so the new loads leave the integration error where the first
line had it, and the lane keeps its 10 ps limit.
