============
CI run time
============

1. Budgets
==========

CI runs ``.ci/run`` (``make test``): the unit tests beside the main sign-off, the slicer_pair
configuration, then the planted faults. A machine of this kind is set at 2 cores and CI stops a
run at 120 minutes (DR-48), so the whole run must stay within the budgets below (architecture
section 8). Every bench's time limit in signoff/coeffshift.toml is at least twice what it takes.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Item
     - Budget
   * - whole run
     - 200 CPU-minutes, and 30 minutes of wall time on 8 cores
   * - lane transient
     - 1.5 CPU-s a bit
   * - lane bench
     - 720 CPU-s a corner
   * - trim sample
     - 40 CPU-s
   * - back end bench
     - 120 CPU-s a corner
   * - flow bench
     - 15 minutes of wall time

CPU seconds depend on the host as much as on the design. Two hosts of this kind ran the same
clean clone of b2d4da5 in 308.5 and 121.4 CPU-minutes (DR-53), and the runs of 1dc817d and
b889d51, with every design figure equal and the same benches on the same netlists, differed by a
sixth. A figure is therefore compared
only with one from the same host, and best with one run side by side.

2. Runs by bench
================

The table gives the CPU seconds of every bench of the main sign-off in each whole run that the
runtime records name, on 8 cores. The host row reads "first" for the project's own runs and
"second" for the run of DR-53. The runs of 1dc817d, b889d51 and 16e63b5 do not record their host.
93704c7 ran two sign-off jobs a core and eight flow threads. A blank cell was not recorded.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 12 10

   * - Bench, CPU-s
     - 93704c7
     - 1dc817d
     - b889d51
     - 16e63b5
     - b2d4da5
     - b2d4da5
   * - host
     - first
     - 
     - 
     - 
     - first
     - second
   * - flow (threads)
     - 4,457 (8)
     - 3,920 (8)
     - 
     - 4,853 (8)
     - 3,431 (4)
     - 1,530 (4)
   * - lane, three corners
     - 3,702
     - 3,203
     - 3,795
     - 3,264
     - 3,250
     - 
   * - trim, 60 samples
     - 3,238
     - 2,446
     - 3,088
     - 2,427
     - 2,340
     - 
   * - backend
     - 1,819
     - 1,640
     - 
     - 1,653
     - 1,640
     - 
   * - blocks (with the flip check from 1dc817d)
     - 2,082
     - 1,550
     - 
     - 1,575
     - 1,504
     - 
   * - aperture (with the noise check from 1dc817d)
     - 540
     - 1,305
     - 
     - 1,355
     - 1,181
     - 
   * - flip (in blocks from 1dc817d)
     - 1,168
     - 
     - 
     - 
     - 
     - 
   * - cal (with the slicer trip points from b889d51)
     - 291
     - 323
     - 838
     - 720
     - 658
     - 
   * - pattern
     - 563
     - 484
     - 
     - 500
     - 451
     - 
   * - rtl
     - 402
     - 308
     - 
     - 402
     - 283
     - 
   * - tail
     - 
     - 
     - 
     - 
     - 379
     - 
   * - delay (from a parked strobe in b2d4da5)
     - 178
     - 146
     - 
     - 375, with the next row
     - 325
     - 
   * - dac, slicer, channel, reset
     - 652
     - 217
     - 
     - 
     - 230
     - 
   * - all benches of the main sign-off
     - 19,092
     - 15,542
     - 18,148
     - 17,124
     - 15,672
     - 
   * - main sign-off, wall, s
     - about 2,700
     - 2,125
     - 2,518
     - 2,403
     - 2,275
     - 
   * - faults, wall, s
     - 882 (five)
     - 506 (five)
     - 779 (five)
     - 553 (five)
     - 830 (six)
     - 
   * - whole run, wall, minutes
     - 59.9
     - 44.6
     - 55.6
     - 50.3
     - 52.8
     - 20.9
   * - whole run, CPU-minutes
     - 390.3
     - 300.1
     - 358.9
     - 332.2
     - 308.5
     - 121.4

The figures that the budgets name are given by corner in the next table, from the same runs.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14 10

   * - Figure
     - 93704c7
     - 1dc817d
     - b889d51
     - 16e63b5
     - b2d4da5
     - b2d4da5
   * - host
     - first
     - 
     - 
     - 
     - first
     - second
   * - lane transient, CPU-s a bit
     - 4.11 to 4.84
     - 3.53 to 4.05
     - 4.15 to 4.79
     - 3.68 to 4.20
     - 3.66 to 4.24
     - 1.55
   * - lane bench, CPU-s a corner
     - 1,153 to 1,343
     - 995 to 1,155
     - 1,179 to 1,371
     - 1,012 to 1,178
     - 1,014 to 1,174
     - 
   * - backend bench, CPU-s a corner
     - 524 to 684
     - 447 to 623
     - 496 to 735
     - 
     - 453 to 643
     - 
   * - trim sample, CPU-s (mean)
     - 41 to 96 (54)
     - 32 to 53 (41)
     - 37 to 71 (51)
     - 
     - 32 to 50 (39.0)
     - 13.9
   * - flow, wall, minutes
     - 33.4
     - 27.7
     - 31.6
     - 32.2
     - 30.0
     - 

The faults of 1dc817d (the blocks bench at three corners, the dac bench at three corners twice
and the rtl bench twice) took 1,937 CPU-s. A run of 57a4f7a, with other work on the first host for
its first hour, took 60.5 minutes and 302.7 CPU-minutes with every design figure of b2d4da5.
Earlier whole runs were a clean clone of 630bea9, which took about two hours and failed when the
flow bench reached its 45-minute limit (385 CPU-minutes of benches), and a clean clone of 2c2861f,
46.5 minutes and 315.6 CPU-minutes, whose blocks bench took 1,766 CPU-s for three corners, its dac
bench 456 and its flow 3,589.

Benches cost more CPU seconds when every core is busy. The pair deck took 9.8 CPU-s alone and 10.8
to 11.0 with 8 or 16 copies at once, while the lane bench took 1,153 to 1,343 CPU-s a corner in
the run of 93704c7 against 614 to 718 in a run of fd83af3 with one job a core on another host.
ngspice's own analysis time follows the wall clock, so the lane's transient_cpu_s is taken from
the process.

Single-bench runs outside CI give the following, each on one host at the load stated.

- Lane. The first runs at three corners took 415 to 439 CPU-s for the transient (2.16 to 2.29 a
  bit), of which device evaluation took 301 of 415 at tt over 11,507 time points. With only the
  read vectors saved it took 2.35 to 2.48 a bit, and 2.91 to 3.41 on a busier host. At a load of
  11 to 18 on 8 cores the tt transient took 868 CPU-s (4.5 a bit). On the full-swing delay line
  (cb184e3, a host less loaded than CI) it took 3.17 / 3.18 / 3.93 a bit and the bench 958 / 917 /
  1,032 CPU-s at tt / ss_hot / ff_cold.
- Back end. Every deck runs at the 10 ps step limit, so its cost follows its simulated time. The
  back end deck holds about 2,000 transistors and costs about 6 CPU-s a nanosecond, and the trip
  staircase 74.0 CPU-s for 12,330 points at ss_hot. The 120 cannot hold while the deck simulates
  the 44 ns that 180 compared bits need behind the pipeline.
- Tail. The bench runs one 36 ns transient a pole code (about 12.7 CPU-s each at tt) and operating
  points over the 64 tail codes at pole codes 0 and 7. It took 82.6 / 64.7 / 92.8 CPU-s at tt /
  ss_hot / ff_cold before the network's last capacitor change, and 112.7 / 90.0 / 129.6 on the
  final network on a busier host, against the 60 it aims at. Its limit is 15 minutes.
- Delay. The full-swing loads (144 device instances against 100) took the bench from 61.5 / 50.9
  / 70.6 to 76.3 / 70.4 / 88.9 CPU-s, run two at a time on cb184e3. The blocks bench on that
  commit took 401 / 388 / 495 CPU-s and the pattern bench 401 / 399 / 502.
- rtl. The PRBS7 generator's eight cases took the bench from 346 to 418 CPU-s on a host under
  changing load, trained_corner_tt alone 41.6 against 42.8 CPU-s run one after the other.
- Flow. On four threads of a loaded host the detailed router took 1,118 of the bench's 2,044 s
  and 2,996 of its 4,252 CPU-s. Global placement gained no wall time from four threads there and
  spent 1.7 times the CPU of two.

The clean-clone run of 1f09f37 (the summed LMS, the tail's training and the blocks bench that
trains the tail) ran on a third host, where the reference deck took 19.8 CPU-s, and gave the
figures of the following table. The whole run took 30.9 minutes and 173.8 CPU-minutes, 526 times
the deck. The run of b5efa1c, before these changes, took 156.7 CPU-minutes on a second host, 402
times its deck of 23.4 CPU-s.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Bench
     - CPU-s
     - Runs
   * - flow (4 threads)
     - 2,165
     - 1
   * - lane
     - 1,661
     - 3
   * - trim
     - 922
     - 60
   * - blocks
     - 888
     - 3
   * - backend
     - 811
     - 3
   * - aperture
     - 585
     - 3
   * - rtl
     - 323
     - 1
   * - cal
     - 291
     - 3
   * - pattern
     - 259
     - 1
   * - tail
     - 185
     - 3
   * - delay
     - 127
     - 3
   * - dac, slicer, channel, reset
     - 88
     - 8
   * - all benches of the main sign-off
     - 8,304
     - 

3. Levers tried
===============

The table gives every change tried on a bench's time with its measured saving, and whether it was
kept. A figure pair reads before against after. "Side by side" marks runs started together on one
host. Other pairs ran at different times, where load moved unchanged runs by up to a third.

.. list-table::
   :header-rows: 1
   :widths: 12 40 38 10

   * - Bench
     - Change
     - Measured
     - Kept
   * - lane
     - ``.option klu``, 10 ps largest step, 192 bits (doc/failures/lane-runtime.rst)
     - over signoff's 30 minutes against 823 CPU-s at tt
     - yes
   * - lane
     - ``.save`` of the read vectors only, first 30 ns at tt
     - 126.3 against 122.2 CPU-s, 1.8 against 1.6 GB, figures identical
     - yes
   * - lane
     - 20 ps or 40 ps largest step (10 ps initial)
     - 126.3 against 104.4 and 107.5 CPU-s for 30 ns, but clk_even moved 6.9 and 10.9 ps
     - no
   * - lane
     - Gear integration, truncation tolerance 1, 3 or 4
     - 147, over 220, 131 and 113 CPU-s, slower or clk_even moved up to 1.8 ps
     - no
   * - lane
     - device bypass with abstol 1e-10 A and vntol 10 µV
     - 96.5 CPU-s, but latches stuck at ff_cold (doc/failures/lane-device-bypass.rst)
     - no
   * - lane
     - the same with reltol 2e-3, or a 12 ps largest step
     - 89.5 and 90.7 CPU-s, inputs moved 2.2 and 3.6 mV
     - no
   * - lane
     - drivers as behavioural sources without breakpoints
     - 116.0 CPU-s, inputs moved 2.2 mV
     - no
   * - lane
     - block runs before the transient cut as in the blocks bench
     - 498.8 against 423.7 CPU-s at tt, same codes
     - yes
   * - lane
     - one pair of clock phases a deserialiser bank, 2,106 to 1,926 transistor instances
       (doc/failures/deser-device-count.rst)
     - transient 870.8 against 791.4 CPU-s (4.54 against 4.12 a bit), bench 1,258 against 1,154,
       tt side by side, same 11,502 time points
     - yes
   * - lane
     - 20 ps largest step on the full-swing delay line, strobe deck at code 63 for 30 ns
       (cb184e3)
     - 13.2 against 10.0 CPU-s at tt, but clk_even moved 8.25 / 5.34 / 8.41 ps at tt / ss_hot /
       ff_cold (1.93 / 1.41 / 2.45 at 10 ps), 7.48 / 7.87 / 9.07 ps at the trained codes
     - no
   * - lane
     - the extracted pair's parallel fingers merged (doc/failures/lane-drawn-fingers.rst)
     - 440 CPU-s for the tt transient in ``m`` form, one device a unit past 30 minutes and 4 GB
     - yes
   * - pulse
     - only the blocks on the pad, clocks tied low (doc/failures/lane-pulse-strobe-park.rst)
     - past 8 minutes against about 80 CPU-s at tt
     - yes
   * - dac
     - one operating point a code in a loop in place of 256 DACs on one nbias
       (doc/failures/dac-bench-parallel-op.rst)
     - stopped after ten CPU-minutes and 7 GB against about 20 CPU-s at tt
     - yes
   * - dac
     - trip-point transient at a 20 ps step limit in place of 5 ps
     - 192 against 87 CPU-s for the bench at tt
     - yes
   * - trim
     - 33 to 35 decisions a sample instead of 69, transients to 1.65 ns, KLU, near windows on the
       whole window's grid
     - 131.2 and 154.0 against 40.6 and 42.1 CPU-s at tt (samples 1, 2), 126.4 and 125.7 against
       43.5 and 41.2 at ss_hot side by side, every figure identical
     - yes
   * - trim
     - one operating point first, passed on as a ``.nodeset``
       (doc/failures/trim-gmin-stepping.rst)
     - sample 1 at tt 56 against 32 CPU-s
     - yes
   * - trim
     - every latch in the ``.nodeset``, fixed guesses for the bias deck, transients to 1.605 ns
     - samples 1 to 4 at ff_cold 140.9 against 102.3 CPU-s, at tt 123.4 against 119.4, side by
       side
     - yes
   * - trim
     - 50 ps largest step
     - raw_offset_n_mv moved 0.56 mV, residual_n_mv 0.75 mV at tt
     - no
   * - trim
     - several decisions in one transient, pad moved by ``alter``
     - 49 CPU-s for 58 decisions at tt, but the comparator keeps about 0.2 mV of its last decision
       at ss_hot
     - no
   * - trim
     - first residual windows of ±0.75 mV
     - two decisions fewer at tt and ff_cold, 39 to 45 decisions on four samples at ss_hot
     - no
   * - pair
     - parallel fingers merged, KLU (doc/failures/pair-runtime.rst)
     - 358 to 379 against 16 to 18 CPU-s a corner
     - yes
   * - cal
     - 20 ns in place of 40 ns, KLU, measured nodes only
     - 344.1 / 320.6 / 330.9 against 102.5 / 97.5 / 89.7 CPU-s at tt / ss_hot / ff_cold
     - yes
   * - cal
     - 10 ps step limit in place of 5 ps
     - half the transient, but input error and ripple fell 7 µV at tt
     - no
   * - pattern
     - both levels in one ngspice session, 100 ps past the energy window
     - 565.7 against 552.7 CPU-s at tt, energies equal to four decimals
     - yes
   * - delay
     - the code stepped by PWL sources in one run (doc/failures/clock-delay-sweep-cpu.rst)
     - 147 CPU-s at ff_cold against 70 to 80 a corner
     - yes
   * - delay
     - KLU and written nodes only
     - 78.2 against 65.9 CPU-s at ss_hot side by side
     - yes
   * - slicer
     - stop at 4.5 ns in place of 6 ns, KLU, read nodes only
     - 18.6 against 10.1 CPU-s at tt, 18.4 against 12.3 at ss_hot, side by side
     - yes
   * - flip
     - saved vectors only in flip.sp, aperture, pulse and strobe decks
     - 339.7 against 322.9 CPU-s at ss_hot, 357.8 against 341.2 at ff_cold, side by side (5 %)
     - yes
   * - flip
     - the flip check inside the blocks bench, on its block runs
     - about 93 CPU-s a corner in place of 253 to 358 for the flip bench
     - yes
   * - blocks
     - fewer operating points in the aperture and noise window runs
     - aperture runs 252.6 and 264.7 against 209.5 and 217.3 CPU-s at tt and ff_cold, 36
       figures identical
     - yes
   * - blocks
     - pulse run at the lane's 10 ps step in place of 5 ps
     - 93.5 against 51.3 CPU-s at tt, margins moved under 0.1 mV
     - yes
   * - blocks
     - aperture sweep over 20 offsets in place of 28
     - 209.5 and 217.3 against 162.0 and 171.8 CPU-s at tt and ff_cold
     - yes
   * - blocks
     - aperture sweep at a 20 ps step limit
     - 144 CPU-s and 4,627 points against 7,465, apertures moved 1.9 ps
     - no
   * - blocks
     - noise check to the aperture bench, slicer trip points to the cal bench, frozen noise runs
       from the window run's solution, threshold sums in plain floats
     - blocks 640.2 / 638.3 / 776.8 against 413.9 / 373.0 / 527.4 CPU-s at tt / ss_hot / ff_cold,
       aperture bench 157.9 / 174.9 / 203.0 against 462.3 / 415.7 / 503.7, dac bench 102.3
       against 65.0 at tt, fault dac_bits23_swap 2,055.3 against 1,314.3
     - yes
   * - blocks
     - ``.nodeset`` guesses for the jitter runs, the aperture paths run and the DAC table
     - jitter_frozen 45.7 against 17.0 CPU-s at ff_cold, DAC table 17 against 3.6 at tt, but
       clock_jitter_ps moved 0.0003 ps and the levels up to 87 µV
     - no
   * - blocks
     - KLU in strobe.sp, dac_step.sp and dac_trip.sp
     - 28.2 against 30.9, 29.6 against 31.3, 67.2 against 77.9 CPU-s, no saving
     - no
   * - backend
     - 80 bits fed in place of 96, saved vectors only
     - 596.9 / 722.3 / 793.2 against 505.3 / 623.8 / 647.7 CPU-s at ss_hot / tt / ff_cold, the
       runs before on a busier host
     - yes
   * - backend
     - 20 ps or 40 ps largest step
     - trip staircase 74.0 against 43.7 and 38.8 CPU-s at ss_hot, but trip points −4.25 and
       −3.75 mV or −4.25 and −4.75 against −3.25 and −2.25, setups moved 3.8 and 6.3 ps
     - no
   * - rtl
     - clocks and rx words in a Verilog wrapper, one Python step a clk cycle
       (doc/failures/rtl-runtime.rst)
     - 603.5 against 354.2 CPU-s, side by side
     - yes
   * - rtl
     - shorter pole search and adaptations in the seven tail cases
     - the tail cases first took the bench from 322 to 436 CPU-s, now 385 for 46 cases and 347,840
       words
     - yes
   * - tail
     - operating points at a decision of zero dropped, mirrored about tail code 0
     - 128 operating points left, 21.0 CPU-s
     - yes
   * - tail
     - 50 ps largest step in place of 20 ps
     - 12.7 against 12.6 CPU-s a transient
     - no
   * - tail
     - 40 PRBS7 bits in place of 64
     - 92.3 CPU-s, but the kernel fit read 1.56 mV at k = 1 against 0.17
     - no
   * - flow
     - NUM_CORES from the machine in place of 2
     - two threads stopped at 45 minutes, four threads 2,044 s and 4,252 CPU-s
     - yes
   * - flow
     - global routing kept off met1 and met2 (flow/fastroute.tcl)
     - 1,398 s and 3,529 CPU-s against 34 minutes under a heavier load, slow setup slack 0.235
       against 0.084 ns
     - yes
   * - flow
     - diodes on nets within 20 % of the antenna limit after global routing
     - the second detailed route ran as before
     - no
   * - flow
     - stock metrics of every step left out (SKIP_REPORT_METRICS)
     - 222 against 121 CPU-s for those steps, layout identical
     - yes
   * - flow
     - placement without the routability loop
     - global placement 146 against 96 CPU-s, but seven router passes, 3,141 against 3,399 CPU-s
     - no
   * - flow
     - OpenMP threads that wait passively
     - global placement on an idle host 278.1 against 149.6 CPU-s, but under CI's load the first
       detailed route 5 min 10 s against 9 min 32 s of wall time (b889d51)
     - no
   * - flow
     - LMS stage 4 registered, shared and narrowed code sums, port buffers of buf_4, repair to
       0.3 ns of setup slack
     - 4,196.7 against 3,140.6 CPU-s and 1,655.8 against 1,093.4 s, detailed route 3,016
       against 2,310
     - yes
   * - flow
     - four threads in place of eight (runs room-1 and room-2)
     - 5,076 CPU-s and 1,120 s on eight against 3,372 CPU-s and 1,193 s on four, and in CI 4,853
       (16e63b5) against 3,431 CPU-s (b2d4da5)
     - yes
   * - CI
     - one sign-off job a core in place of two (2c2861f)
     - 240 against 263 CPU-minutes of benches, but 73 minutes of wall time
     - no

The flow runs behind the flow levers above are given in the following table, each from synthesis
with the committed settings of its time except the change named. Violations are those left after
each pass of the first detailed route, and the slack is the worst setup slack at the slow corner
after the repair at global routing and at the end. Runs on three threads or fewer ran beside
other simulations at a load of 5 to 13 on eight cores, so their CPU seconds compare only within
the pairs named in the table above.

.. list-table::
   :header-rows: 1
   :widths: 9 31 9 21 10 10 10

   * - Run
     - Change
     - Placer iterations
     - First route, violations after each pass
     - Slack at global route, ns
     - Slack at the end, ns
     - CPU-s, wall s
   * - A
     - CORE_UTILIZATION 30, PLACE_DENSITY 0.50, four threads
     - 
     - 4,519, 1,940, 1,712, 91, 1, 1, 0
     - 
     - 0.219
     - 3,481, 1,337
   * - B
     - global routing capacity 0.5 on met1, 0.4 on met2, 0.1 above (kept)
     - 
     - 3,288, 1,072, 939, 51, 2, 0
     - 
     - 0.235
     - 3,529, 1,398
   * - C
     - A and B together
     - 
     - 3,269, 1,017, 800, stopped
     - 
     - 
     - 
   * - 1
     - B on three threads
     - 25
     - 3,288, 1,072, 939, 51, 2, 0
     - 0.064
     - 0.235
     - 3,010, 1,512
   * - 2
     - no routability loop, met1 0.6 and met2 0.5 (one thread)
     - 0
     - stopped in the first pass
     - 0.025
     - 
     - 
   * - 3
     - as 2 at 30 % and 0.50 (one thread)
     - 0
     - stopped
     - −0.117
     - 
     - 
   * - 4
     - no routability loop, no metrics, shared code adders
     - 0
     - 3,167, stopped
     - −0.127
     - 
     - 
   * - 5
     - no metrics, shared code adders
     - 12
     - stopped
     - −0.208
     - 
     - 
   * - 6
     - no metrics (kept), three threads
     - 25
     - 3,288, 1,072, 939, 51, 2, 0
     - 0.064
     - 0.235
     - 3,841, 2,072
   * - flow-1
     - main of 56225c0, four threads
     - 25
     - 3,288, 1,072, 939, 51, 2, 0
     - 0.064
     - 0.235
     - 4,197, 1,656
   * - A2
     - LMS stage 4 register, shared and narrowed code sums, two threads
     - 17
     - 3,712, 929, 779, 41, 0
     - −0.090
     - 0.089
     - 4,369, 2,686
   * - B1
     - A2 and port buffers of buf_4, two threads
     - 21
     - 3,393, 976, 657, 21, 0
     - 0.063
     - 0.195
     - 3,590, 2,212
   * - flow-2
     - B1 and repair to 0.3 ns, four threads (kept)
     - 20
     - 3,173, 895, 651, 51, 0
     - 0.256
     - 0.407
     - 3,141, 1,093
   * - flow-3
     - flow-2 without the routability loop
     - 0
     - 3,530, 944, 806, 68, 1, 1, 0
     - 0.147
     - 0.163
     - 3,399, 1,194
   * - room-1
     - logic with the generator, flags and past-DROP flag, eight threads
     - 
     - 
     - 
     - 0.172
     - 5,076, 1,120
   * - room-2
     - room-1 and the BLOCK register, four threads (kept)
     - 
     - 
     - 
     - 0.305
     - 3,372, 1,193

The flow's time is spent in its detailed router, about two thirds of the bench. Its first route
takes five or six passes over the whole block (3,288, 1,072, 939, 51, 2 and 0 violations), and
the antenna repair then places diodes and routes a second time (423, 129, 108, 14 and 0), about
660 CPU-s more. Every placement change tried to shorten it (spreading at 30 %, less met1 and met2
capacity, no routability loop, the shared code adders before the repair margin) took the slow
setup slack below 0.3 ns or below zero, which the project's row flow_setup_slow_room forbids.

4. What would close the rest
============================

The run of 1dc817d is 100 CPU-minutes over the budget, that of 16e63b5 132 and that of b2d4da5 on
the first host 108.5. On the second host b2d4da5 took 121.4 CPU-minutes and 20.9 minutes, within
both budgets, and its flow 1,530 CPU-s, its lane transient 1.55 CPU-s a bit and its trim sample 13.9
CPU-s. The levers left are these.

- A smaller LMS (DR-51), now taken. coeffshift_lms went from 4,210 cells to 2,360, but the tail's
  training added about 2,900 (coeffshift_tail and the training's search), and the flow maps each
  block with abc on its own to keep its adders fast, so the flow's netlist grew from 10,632 cells
  (b2d4da5) to 12,736 (f80e5ca). Side by side on a third host, four threads each with nothing
  else running and the reference deck at 19.6 CPU-s there, the flow of b2d4da5 took 1,436.6 CPU-s
  and 499 s and that of f80e5ca 1,733.0 CPU-s and 586 s, a fifth more rather than a saving. The
  same logic mapped flat in one netlist (12,303 cells) took 2,206.8 CPU-s alone and kept only
  0.064 ns of slow setup slack, so the per-block mapping stays.
- The lane's transistor count times its time points. The 10 ps step stays, because the delay
  line's slow loaded stages set the integration error. A 20 ps limit would have cut the lane's
  time points by about a fifth, some 700 CPU-s over three corners, but it moved clk_even by 5.3 to
  9.1 ps.
- One sign-off job a core, not measured again since the blocks bench became cheaper.
- Icarus in the rtl bench and the trainings (308 CPU-s for the bench, twice that in its faults, 34
  CPU-s a training in six bench runs), a third of whose time is spent loading vectors in the
  always_comb blocks of coeffshift_lms, _train, _codes and _regs.
- The back end bench's compared words and trip staircase levels, which change what it checks.

The levers left at the run of 1dc817d, the flow's four threads and the 20 ps step among them, were
estimated at 40 to 60 CPU-minutes in all. The flow's threads have been taken and the step ruled
out since, so the budget on the first host needs the lane and the logic to shrink. The noise check in the aperture bench (about 180
CPU-s a corner) stays at every corner. A fixed reference deck timed in the same run would give
each run's CPU as a multiple of it, so that hosts compare (DR-53).
