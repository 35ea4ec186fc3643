CI: wall time and CPU time of the whole run
===========================================

A clean-clone run of 630bea9 took about two hours on a machine of this kind
and failed, because the flow bench ran into its 45-minute limit. Its benches
alone summed 385 CPU-minutes under that run's load. CI stops a run at 120
minutes, and the specification aims it at 30 minutes on 8 cores, which with
a machine of 2 cores means at most 240 CPU-minutes for the whole run.

Changes to the run
------------------

The table gives each change with the note that records its runs.

.. list-table::
   :header-rows: 1
   :widths: 34 40 26

   * - Part
     - Change
     - Note
   * - trim bench
     - 33 to 35 decisions a sample instead of 69, shorter transients, KLU
     - trim-runtime.rst
   * - pair bench
     - fingers merged, KLU: 16 to 18 CPU-s a corner instead of 358 to 379
     - pair-runtime.rst
   * - cal bench
     - 20 ns instead of 40 ns, KLU: about 100 CPU-s a corner instead of 330
     - bench-runtime.rst
   * - delay, slicer, pattern
     - KLU, saved vectors, shorter runs: 8 to 13 CPU-s each
     - bench-runtime.rst
   * - rtl bench and logic training
     - clocks and rx words in a Verilog wrapper, one Python step a clk cycle:
       354 CPU-s instead of 603 under the same load
     - rtl-runtime.rst
   * - backend bench
     - 80 bits fed instead of 96, saved vectors only: about 15 % less
     - backend-runtime.rst
   * - aperture, pulse and noise runs
     - fewer operating points, the lane's 10 ps step in the pulse run, 20
       sweep offsets instead of 28: about 25 % less for the aperture bench
     - blocks-runtime.rst
   * - flow
     - threads from the machine, global routing kept off met1 and met2: 23
       instead of 34 minutes on 4 threads, setup slack at the slow corner
       0.235 ns instead of 0.084
     - flow-runtime.rst
   * - make test
     - unit tests on every core beside the sign-off, both configurations at
       once, two sign-off jobs a core so that the five faults each get three
     - this note

Two failures of the new run were found in clean-clone runs and are recorded
in flow-job-server.rst: the flow's make inherited the outer make's job
server, and nproc gave the flow one thread under signoff.

CPU seconds under load
----------------------

Benches cost more CPU seconds when every core is busy. The small pair deck
took 9.8 CPU-s alone and 10.8 to 11.0 with 8 or 16 copies at once, but the
larger decks grow far more: the lane bench took 1,153 to 1,343 CPU-s a corner
in the clean-clone run of 93704c7 (two jobs a core) against 614 to 718 in the
run of fd83af3 (one job a core, on another machine of this kind), and a trim
sample 41 to 96 against 40 to 44 in runs beside two others. How much of that
comes from two jobs a core rather than from a busy machine was not measured.
ngspice's own "analysis time" follows the wall clock, so the lane's
transient_cpu_s, which was read from it, is now taken from the process.

The table gives the CPU seconds of every bench in the clean-clone run of
93704c7 (two jobs a core, 8 cores). Its main sign-off ended after 45 minutes,
with the flow last.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Bench
     - Runs
     - CPU-s in all
   * - flow (8 threads, 33.4 minutes of wall time)
     - 1
     - 4,457
   * - lane
     - 3
     - 3,702
   * - trim
     - 60
     - 3,238
   * - blocks
     - 3
     - 2,082
   * - backend
     - 3
     - 1,819
   * - flip
     - 3
     - 1,168
   * - dac
     - 3
     - 613
   * - pattern
     - 1
     - 563
   * - aperture
     - 3
     - 540
   * - rtl
     - 1
     - 402
   * - cal
     - 3
     - 291
   * - delay
     - 2
     - 178
   * - slicer, channel, reset
     - 5
     - 39
   * - all benches of the main sign-off
     - 91
     - 19,092

The whole .ci/run took 59.9 minutes of wall time and 390.3 CPU-minutes on 8
cores: the unit tests beside the sign-off, the main sign-off of 45 minutes,
then the five faults side by side with three jobs each in 14.7 minutes. The
slicer_pair configuration ran beside them and ended SIGNOFF PASS. Both
targets are missed and stand in signoff/pending as ci-time.

Whole run within 200 CPU-minutes
--------------------------------

A machine of this kind is set at 2 cores, and CI stops a run at 120
minutes, so the whole .ci/run must stay within 200 CPU-minutes, about 100
minutes on 2 cores. The core count now follows the CPU affinity (nproc
without signoff's OMP_NUM_THREADS), so a run pinned with taskset sets its
sign-off jobs, its unit-test workers and the flow's threads as a machine of
that size would. Every bench, sample count, corner, check and fault of the
run before stays in.

The table gives each change of this round with the saving that its own
runs measured, and the note that records them. The runs were made beside
other simulations, so only the pairs run side by side compare closely.

.. list-table::
   :header-rows: 1
   :widths: 26 50 24

   * - Part
     - Change and measured saving
     - Note
   * - blocks bench and the fault that reruns it
     - noise check moved to the aperture bench, frozen noise runs started
       from the window run's solution, training's threshold sums in plain
       floats: 640, 638 and 777 CPU-s a corner before against 414, 373 and
       527 after; the fault dac_bits23_swap reruns 741 CPU-s less over its
       three corners, while the aperture bench costs about 250 CPU-s a
       corner more
     - blocks-runtime.rst
   * - dac bench and the two faults that rerun it
     - slicer trip points moved to the cal bench (67 of the dac bench's 102
       CPU-s at tt); each DAC fault reruns about 110 to 200 CPU-s less
     - blocks-runtime.rst
   * - flip bench
     - its check runs in the blocks bench on that bench's block runs: flip.sp
       and two Python runs, about 93 CPU-s a corner, in place of 253 to 358
       CPU-s a corner for the whole flip bench
     - flip-runtime.rst
   * - trim bench
     - both SR latches and the dfe_mux latch in every operating point's
       nodeset, so no sample falls back to gmin stepping: 27 % less on four
       samples at ff_cold side by side, 3 % at tt
     - trim-runtime.rst
   * - deserialisers
     - one pair of clock phases for each register bank: 2,106 against
       1,926 transistor instances in the lane, whose transient at tt took
       870.8 against 791.4 CPU-s side by side
     - deser-device-count.rst
   * - flow
     - stock metrics of every step left out (121 against 222 CPU-s for
       those steps); OpenMP threads that wait passively halved the global
       placer's CPU time on an idle machine but cost more CPU and wall time
       under CI's load, and were taken out again
     - flow-runtime.rst

Under its own load the whole run of 1dc817d, which carried every change
above but the passive wait and the trip points in the cal bench, took 44.6
minutes of wall time and 300.1 CPU-minutes on 8 cores, exit 0, against
315.6 in a clean-clone run of 2c2861f on this kind of machine and 390.3
in the project's own run of 93704c7. Its benches took the CPU seconds
below, the main sign-off 2,125 s and the five faults 506 s.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Bench
     - Runs
     - CPU-s in all
   * - flow (8 threads, 1,664 s of wall time)
     - 1
     - 3,920
   * - lane
     - 3
     - 3,203
   * - trim
     - 60
     - 2,446
   * - backend
     - 3
     - 1,640
   * - blocks (with the flip check)
     - 3
     - 1,550
   * - aperture (with the noise check)
     - 3
     - 1,305
   * - pattern
     - 1
     - 484
   * - cal
     - 3
     - 323
   * - rtl
     - 1
     - 308
   * - dac
     - 3
     - 171
   * - delay
     - 2
     - 146
   * - slicer, channel, reset
     - 5
     - 46
   * - all benches of the main sign-off
     - 89
     - 15,542
   * - faults: blocks at three corners, dac at three corners twice, rtl twice
     - 11
     - 1,937

The clean-clone run of b889d51 carried the trip points in the cal bench
and the flow's passive OpenMP wait. It took 55.6 minutes of wall time and
358.9 CPU-minutes, exit 0, the main sign-off 2,518 s and the five faults
779 s. Every design figure equalled the run of 1dc817d, but the same
benches on the same netlists cost 18,148 CPU-s against 15,542: the trim
samples 3,088 against 2,446 with the same decks, the lane 3,795 against
3,203. The machine's own state thus moves a whole run by about a sixth,
more than most single changes of this round save. The cal bench grew from
323 to 838 CPU-s with the trip points, which the dac bench no longer
reruns in its faults. The flow's passive wait is taken out again
(flow-runtime.rst), so the flow runs as in the run of 1dc817d.

With the PRBS7 generator, the failure flags and the decision point
------------------------------------------------------------------

The clean-clone run of 16e63b5 carried the logic's PRBS7 generator and
locking checker, the failure flags, the settings taken at training start,
the LMS register after stage 4, the narrower code sums, the flow's port
buffers and 0.3 ns repair target (flow-runtime.rst), and the lane's
margin read at each comparator's own decision point. It took 50.3
minutes of wall time and 332.2 CPU-minutes, exit 0, the main sign-off
2,403 s and the five faults 553 s. Its benches took 17,124 CPU-s in all.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Bench
     - CPU-s, 1dc817d
     - CPU-s, 16e63b5
   * - flow (8 threads)
     - 3,920
     - 4,853
   * - lane
     - 3,203
     - 3,264
   * - trim
     - 2,446
     - 2,427
   * - backend
     - 1,640
     - 1,653
   * - blocks (with the flip check)
     - 1,550
     - 1,575
   * - aperture (with the noise check)
     - 1,305
     - 1,355
   * - cal
     - 323
     - 720
   * - pattern
     - 484
     - 500
   * - rtl
     - 308
     - 402
   * - dac, delay, slicer, channel, reset
     - 363
     - 375

The flow grew by 933 CPU-s and its wall time from 27.7 to 32.2 minutes.
About 1,000 more cells of logic took its first route from five passes
back to six, and on eight threads the same layout cost 5,260 CPU-s alone
against 3,141 on four threads for the smaller logic, so the flow's
threads are a lever of their own. The cal bench carries the slicer trip
points (as in the run of b889d51), and the rtl bench its eight new cases.

With the tail bench, the parked strobe and the flow on four threads
--------------------------------------------------------------------

The clean-clone run of b2d4da5 added the tail bench (three corners) and
its fault, ran the delay bench from a parked strobe, and ran the flow on
four threads instead of eight (flow/run.sh). It took 52.8 minutes of
wall time and 308.5 CPU-minutes, exit 0, the main sign-off 2,275 s and
the six faults 830 s. Its benches took 15,672 CPU-s in all. A run of
57a4f7a, with other work on the machine for its first hour, took 60.5
minutes and 302.7 CPU-minutes with every design figure equal.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Bench
     - CPU-s, 16e63b5
     - CPU-s, b2d4da5
   * - flow
     - 4,853 (8 threads)
     - 3,431 (4 threads)
   * - lane
     - 3,264
     - 3,250
   * - trim
     - 2,427
     - 2,340
   * - backend
     - 1,653
     - 1,640
   * - blocks (with the flip check)
     - 1,575
     - 1,504
   * - aperture (with the noise check)
     - 1,355
     - 1,181
   * - cal
     - 720
     - 658
   * - pattern
     - 500
     - 451
   * - tail (new)
     - none
     - 379
   * - delay (with the parked start)
     - in the last row
     - 325
   * - rtl
     - 402
     - 283
   * - dac, slicer, channel, reset
     - 375, delay included
     - 230

The flow on four threads took 1,422 CPU-s less, and its wall time fell
from 32.2 to 30.0 minutes, so it did not lengthen the run. The tail bench and
the longer delay bench added 540 CPU-s, and the faults' phase grew from
553 to 830 s; at its end the flip checks of dac_bits23_swap's blocks
bench ran alone. The lane's step study on the full-swing delay line
(DR-45) did not give the 20 ps limit: it moved clk_even by 5.3 to 9.1 ps
against the 1 ps needed (lane-step-full-swing-line.rst), so that lever
is gone.

What would close the rest
-------------------------

The run of 1dc817d is 100 CPU-minutes over the budget, that of 16e63b5
132. The levers left, with what their own runs measured or what an
estimate from them gives:

- The flow's threads. The merged logic's flow took 5,260 CPU-s on eight
  threads and the smaller logic 3,141 on four, each alone on the
  machine. Fewer threads than cores lengthen the whole run's critical
  path unless the flow starts first.
- The flow's placement. The register after LMS stage 4's min/max, the
  shared and narrowed code sums, port buffers without the delay cell and
  a repair margin of 0.3 ns took the flow bench on four threads from
  4,197 to 3,141 CPU-s and its slow setup slack from 0.235 to 0.407 ns
  (flow-runtime.rst), before the generator, flags and sampled settings
  brought it back to 0.198 ns. Placement without the routability loop then cost
  more in the detailed router than it saved (3,399 CPU-s) and left 0.163
  ns, so the loop stays. The detailed router, two thirds of the flow,
  follows the amount of wiring, so a smaller LMS (46 % of the cells) is
  the larger lever there.
- The lane's step limit, once the delay line has full-swing loads
  (DR-25, DR-45): a 20 ps limit would cut the lane's time points by about
  a fifth, some 700 CPU-s over three corners.
- One sign-off job a core instead of two. A clean-clone run of 2c2861f
  with eight jobs spent 240 CPU-minutes on its benches against 263 with
  sixteen, but its faults ran their corners one after another and the
  whole run took 73 minutes. With the blocks bench now cheaper that cost
  is smaller, and it was not measured again.
- The logic bench and the trainings in Icarus (308 CPU-s for the rtl bench,
  twice that in its faults, and 34 CPU-s a training in six bench runs):
  Icarus spends about a third of its time loading vectors in the always_comb
  blocks of coeffshift_lms, _train, _codes and _regs.
- The aperture bench now carries the noise check (about 180 CPU-s a
  corner) beside its own runs. The check must stay at every corner.

These add up to about 40 to 60 CPU-minutes on the run of 1dc817d, so the
budget also needs the lane's and the flow's own size to come down: the
lane's transistor count times its time points, and the logic's wiring.
