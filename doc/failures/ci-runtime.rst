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
