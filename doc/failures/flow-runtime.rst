Flow: run time of the detailed router
=====================================

The flow bench must finish within 15 minutes of wall time. With two
threads (NUM_CORES fixed at 2) on a machine whose eight cores were all
busy with other simulations, ``signoff sim signoff/coeffshift.toml flow``
was stopped at its 45-minute limit in the third iteration of the detailed
router, and no figure was printed. The steps up to that point took the
times below (Elapsed and CPU lines of build/flow/logs).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Step
     - 2 threads, wall, s
     - 4 threads, wall, s
     - 4 threads, CPU, s
   * - synthesis (1_*)
     - 57
     - 59
     - 55
   * - floorplan (2_*)
     - 31
     - 33
     - 33
   * - placement (3_*), of which global placement
     - 286 (198)
     - 363 (271)
     - 460 (357)
   * - clock tree and repair (4_1_cts)
     - 82
     - 78
     - 97
   * - global route, of which pin access
     - 439 (220)
     - 283 (147)
     - 493
   * - detailed route
     - about 1,800, stopped
     - 1,118
     - 2,996
   * - fill, final report, GDS
     - not reached
     - 64
     - 77
   * - whole bench (wall_s, cpu_s)
     - over 2,700
     - 2,044
     - 4,252

The detailed router takes more than half of the run and most of its CPU
time. It runs pin access again (320 unique instances, 2.0 minutes on four
threads), then its first iteration leaves about 5,000 violations, the
next two leave about 2,200 each, and the fourth and fifth reach 168 and 0.
After that pass check_antennas finds 6 to 7 nets over the limit, and the
stock repair adds diodes and routes again. That second route only repairs
around the diodes (1.2 minutes on four threads) after its own pin access
(1.1 minutes).

NUM_CORES now defaults to the machine's core count (nproc). The router,
pin access and global routing scale with it. Global placement gained no
wall time from four threads on a loaded machine and spent 1.7 times the
CPU. The run on four threads met every row: no routing
or antenna violation, 0.091 ns of setup and 0.272 ns of hold at the slow
corner, 1.065 ns and 0.091 ns at the fast one.

An attempt to avoid the second route skipped the stock antenna repair
after global routing (SKIP_ANTENNA_REPAIR) and put diodes alone on every
net within 20 % of its limit in a hook (repair_antennas -diode_only
-ratio_margin 20). It placed 67 diodes but left one net over the met1 side
ratio, which only a jumper could fix, and the detailed route still broke
the rule on 6 nets, so the second route ran as before. The four-thread run
above carried that hook. It is not kept, so the settings of that time gave the
layout of the earlier runs (0.084, 0.270, 1.055 and 0.088 ns). The
router's convergence was the same with and without it.

The bench still misses its 15 minutes on four threads when the machine is
loaded. Its limit is now 120 minutes, twice an estimated 57 minutes on two
threads. A run with the committed settings on two threads was not made.

Routing layers and utilisation
------------------------------

Global routing on the settings above filled met1 and met2 to about half of
their capacity and met3 and met4 to about a tenth, with the platform's
adjustment of 0.2 on every layer. Three set-ups were run with four threads
each, two at a time, while the machine carried one or two other jobs (load
5 to 13 on eight cores). Each ran from synthesis, with every other setting
as committed.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Run
     - Floorplan and placement
     - Global routing adjustment
   * - A
     - CORE_UTILIZATION 30, PLACE_DENSITY 0.50 (raised by the placer to
       0.54), padding kept, core 306,062 um2
     - platform's, 0.2 on met1 to met5
   * - B
     - as before, 40 % and 0.60 (raised to 0.67, then 0.72), core
       229,900 um2
     - flow/fastroute.tcl: 0.5 on met1, 0.4 on met2, 0.1 on met3 to met5
   * - C
     - as A
     - as B

The steps took the times below (Elapsed and CPU lines of the flow's logs,
seconds). The whole run was timed with /usr/bin/time.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Step
     - A, wall
     - A, CPU
     - B, wall
     - B, CPU
   * - synthesis (1_*)
     - 62
     - 62
     - 60
     - 60
   * - floorplan (2_*)
     - 32
     - 34
     - 31
     - 33
   * - placement (3_*), of which global placement
     - 159 (90)
     - 257 (163)
     - 175 (107)
     - 312 (220)
   * - clock tree and repair (4_1_cts)
     - 45
     - 82
     - 58
     - 87
   * - global route
     - 186
     - 474
     - 195
     - 473
   * - detailed route
     - 751
     - 2,459
     - 786
     - 2,459
   * - fill, final report, GDS
     - 63
     - 75
     - 54
     - 66
   * - whole run
     - 1,337
     - 3,481
     - 1,398
     - 3,529

Global routing gave the layer use below (usage of the adjusted capacity).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Run
     - met1
     - met2
     - met3
     - met4
   * - A
     - 40 %
     - 42 %
     - 4.9 %
     - 5.9 %
   * - B
     - 62 %
     - 60 %
     - 17 %
     - 20 %
   * - C
     - 54 %
     - 51 %
     - 12 %
     - 13 %

B moved about a fifth of the detailed wire from met1 and met2 to met3 and
met4 (82,800 um against 29,300 um in A). The detailed router left the
violations below after each iteration. Pin access before the first route
took 53 s in A and 76 s in B. After the first route check_antennas found
13 nets (A) and 15 nets (B) over the limit, and the stock repair routed
again after 61 s and 64 s of pin access.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Run
     - First route, violations (wall time)
     - Route after the antenna repair
   * - earlier runs
     - about 5,000, 2,200, 2,200, 168, 0
     - not counted
   * - A
     - 4,519 (158 s), 1,940 (142 s), 1,712 (122 s), 91 (70 s), 1, 1, 0
       (31 s for the last three), 531 s in all
     - 123, 28, 18, 0, 129 s in all
   * - B
     - 3,288 (145 s), 1,072 (130 s), 939 (110 s), 51 (64 s), 2 (36 s), 0,
       488 s in all
     - 423, 129, 108, 14, 0, 115 s in all
   * - C
     - 3,269 (114 s), 1,017 (110 s), 800 (78 s), stopped
     - not reached

Every figure of A and B met its row.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - earlier runs
     - A
     - B
   * - route_violations
     - 0
     - 0
     - 0
   * - antenna_violations
     - 0
     - 0
     - 0
   * - setup_slack_slow_ns
     - 0.084
     - 0.219
     - 0.235
   * - hold_slack_slow_ns
     - 0.270
     - 0.280
     - 0.298
   * - setup_slack_fast_ns
     - 1.055
     - 1.020
     - 1.046
   * - hold_slack_fast_ns
     - 0.088
     - 0.099
     - 0.100

Both changes cut the violations of the first iterations, B more than A,
but neither cut the number of iterations. The first three iterations
took about two minutes each on four threads whatever their violation
count, and they make up most of the router's time.
The route after the antenna repair remains and costs about three minutes.
A and B finished in 22 and 23 minutes, against 34 minutes for the earlier
four-thread run on a more heavily loaded machine. No run of the earlier
settings was made beside them, so the load, not the settings, may account
for that difference. Setup slack at the slow corner rose to 0.22 ns (A)
and 0.24 ns (B). The shorter wires on met3 and met4 may explain B's gain,
but the cause was not traced.

B is committed (flow/fastroute.tcl, FASTROUTE_TCL in config.mk) because
it keeps the floorplan, gives the best slow setup slack and the fewest
violations per iteration. C and a run of the committed settings through
``signoff sim signoff/coeffshift.toml flow`` were both ended by a signal
from outside the flow after 17 minutes, C in the fourth iteration of the
first route and the sign-off run in the third. The sign-off run had repeated B's counts of 3,288 and
1,072 exactly. Neither run printed figures. The bench keeps its limit of
120 minutes, since none of these runs came within 15 minutes.

Fewer full-die iterations, or a route without the second pass after the
antenna repair, must come next. Diodes placed in a hook after global
routing did not avoid the second pass (see above). The router's own
options and the padding have not been measured.

Stage metrics and placement-driven changes
------------------------------------------

The stock flow now runs with SKIP_REPORT_METRICS = 1 (flow/config.mk).
Every step from floorplan to the final report called report_metrics, an
STA pass with its reports, which nothing in the project reads: the bench
reads 5_route_drc.rpt, drt_antennas.log and the two corner reports of
flow/corner_reports.tcl, which the final step still writes. The layout is
the same as before, so every figure is unchanged. The other changes below
moved the placement and were not kept, because each one pushed the slow
setup slack towards or below zero at global routing.

The runs are listed below. Each ran from synthesis with the committed
settings except where the table says otherwise, in its own working copy,
never more than three threads at once in all. Runs 2 and 3 used one
thread each, side by side.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - Run
     - Settings
     - End
   * - 1
     - as committed before (40 %, PLACE_DENSITY 0.60, padding 2 and 1,
       flow/fastroute.tcl), NUM_CORES 3
     - complete
   * - 2
     - GPL_ROUTABILITY_DRIVEN 0, met1 0.6 and met2 0.5 in
       flow/fastroute.tcl
     - stopped in the first router iteration
   * - 3
     - as 2, and CORE_UTILIZATION 30 with PLACE_DENSITY 0.50
     - stopped at the start of detailed routing
   * - 4
     - GPL_ROUTABILITY_DRIVEN 0, SKIP_REPORT_METRICS 1, the shared
       code adders below, NUM_CORES 3
     - stopped after the first router iteration
   * - 5
     - SKIP_REPORT_METRICS 1 and the shared code adders, NUM_CORES 3
     - stopped at the start of detailed routing
   * - 6
     - SKIP_REPORT_METRICS 1, NUM_CORES 3 (``signoff sim``)
     - complete

A one-thread run of run 4's settings, and one with
CELL_PAD_IN_SITES_DETAIL_PLACEMENT 2 added, were stopped in global
routing and in placement to free their cores, and gave no figure.

The steps took the CPU seconds below (user and system, Elapsed and CPU
lines of build/flow/logs). The machine carried a load of 6 to 9 on its
eight cores from other simulations throughout, and the load alone moves
these figures: pin access before global routing took 151 CPU-s in run 1
and 234 CPU-s in run 4 on three threads for about the same design (284
and 280 unique instances). Global placement on three threads spent twice
the CPU time of one thread on the same work (34 against 9 CPU-s for the
placement without pins).

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Step
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
   * - synthesis (1_*)
     - 55
     - 61
     - 61
     - 58
     - 55
     - 60
   * - floorplan (2_*)
     - 31
     - 32
     - 32
     - 21
     - 19
     - 20
   * - global placement (3_3)
     - 300
     - 86
     - 88
     - 162
     - 214
     - 288
   * - rest of placement (3_1, 3_2, 3_4, 3_5)
     - 110
     - 75
     - 76
     - 57
     - 58
     - 57
   * - clock tree and repair (4_1)
     - 75
     - 73
     - 86
     - 55
     - 65
     - 68
   * - global route and repair (5_1)
     - 340
     - 533
     - 585
     - 531
     - 543
     - 540
   * - detailed route (5_2)
     - 1,980
     - 
     - 
     - 
     - 
     - 2,716
   * - fill, final report, GDS
     - 81
     - 
     - 
     - 
     - 
     - 44
   * - whole run, CPU-s (wall, s)
     - 3,010 (1,512)
     - 
     - 
     - 
     - 
     - 3,841 (2,072)

Global placement in run 1 ran 25 routability iterations and two timing
iterations, with a weighted congestion of 1.37 after the first and 1.03
at best (iteration 22), against a target of 1.01. Run 5's placement gave
up after 12 iterations at 1.05. Without the loop (runs 2 to 4) global
placement took 86 to 162 CPU-s, but the repair after global routing
showed what each placement did to the slow corner. The table gives its
global route, and its worst setup slack and endpoint once it stopped
(it aims at 0.1 ns).

.. list-table::
   :header-rows: 1
   :widths: 10 18 18 54

   * - Run
     - Wire, mm
     - Slack, ns
     - Worst endpoint
   * - 1
     - 563
     - 0.064
     - codes.code_ep[6]
   * - 2
     - 556
     - 0.025
     - reg_rdata[14]
   * - 3
     - 605
     - −0.117
     - lms.one[13]
   * - 4
     - 524
     - −0.127
     - lms.vref[12]
   * - 5
     - 530
     - −0.208
     - lms.vref[12]

Run 1 ends at 0.235 ns after detailed routing from 0.064 ns here, so run
3 and the two runs with the shared code adders would have ended near or
below 0 ns, and run 2 near 0.2 ns. Run 3's larger die lengthens the
register read and the LMS paths. Runs 4 and 5 share one netlist, whose
LMS stage 6 maps and places differently. Each was stopped once this was
seen.

The detailed router of run 1 repeated the counts of B above: 3,288,
1,072, 939, 51, 2 and 0 violations, 306, 284, 278, 149 and 30 CPU-s for
the first five iterations after 159 CPU-s of pin access. check_antennas
then found 15 nets over the limit, 19 diodes were placed, and the second
route took 255 CPU-s of pin access and 423, 129, 108, 14 and 0
violations (153, 148, 45, 51 and 10 CPU-s), about 660 CPU-s in all. Run
2's first iteration had 527 violations at 30 % of the die against 526 in
run 1, so the lower met1 and met2 capacity did not ease the router. Run
4's first iteration left 3,167 violations against 3,288 in 523 CPU-s,
under a heavier load than run 1's 306.

The shared code adders (coeffshift_codes with one saturating adder a
slicer for both calibration and run, and the error centre of the case
summed from held accumulators) cut the flow's netlist from 9,407 to 9,129
cells and the global route from 563 to 530 mm. They were proved equal to
the committed module from reset by k-induction in Yosys (sat -tempinduct
on a miter of both), and the logic bench gave 0 failed checks of 184 with
cal_fail flagged and the reset test 0 unknown outputs. They are not in
the flow because of the slack above. A synthesis of that netlist alone with
ABC_AREA = 1 gave 11,243 cells against 9,129 (85,266 against 89,248 µm²),
so more nets for the router, and was not placed.

The FIFO keeps its depth of 8. The writer sees a word as read only after
the write pointer has crossed to clk (two stages and up to one clk
period), the read has been made, and the read pointer has crossed back
(two rx_clk stages and up to one period): 28 to 36 ns, or 3.5 to 4.5
words at one word every 8 ns, before a late capture of either
synchroniser or the skew between the two reset releases adds to it. A
depth of 4 would flag an overflow at some phases of rx_clk against clk
without any lost word.

Run 6 (``NUM_CORES=3 signoff sim signoff/coeffshift.toml flow``) gave the
same layout as run 1: 25 routability iterations, 0.064 ns at the end of
the repair after global routing, the same router counts in both routes,
and the same 15 antenna nets and 19 diodes. Its step times came under a
heavier load than run 1's. The first router iteration took 541 CPU-s
against 306 for the same work, and pin access 281 and 275 CPU-s against
159 and 255. The steps that called report_metrics took less time even so
(floorplan, the rest of placement and the final report, 121 against 222
CPU-s). The bench printed wall_s = 2,069.8 and cpu_s = 3,835.4 with the
figures below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - B above
     - run 1
     - run 6
   * - route_violations
     - 0
     - 0
     - 0
   * - antenna_violations
     - 0
     - 0
     - 0
   * - setup_slack_slow_ns
     - 0.235
     - 0.235
     - 0.235
   * - hold_slack_slow_ns
     - 0.298
     - 0.298
     - 0.298
   * - setup_slack_fast_ns
     - 1.046
     - 1.046
     - 1.046
   * - hold_slack_fast_ns
     - 0.100
     - 0.100
     - 0.100

The bench remains far above 1,500 CPU-s. About two thirds of it is the
detailed router, whose first three iterations each route the whole die
and whose route after the antenna repair costs another pin access and
about 660 CPU-s. The slow setup slack is what keeps placement changes
out. The slowest paths (the register read, the code sums and LMS stage 6)
end the repair after global routing within 0.1 ns of its margin, and
every change of netlist or placement tried here moved them by 0.1 to
0.3 ns. Once that slack has been raised, the routability loop can be
dropped again (86 to 162 CPU-s of placement against 300) and the shared
code adders tried again.

OpenMP threads that wait passively
----------------------------------

OpenROAD runs its parallel steps on OpenMP threads, which by default wait
for their next piece of work by spinning. In the whole CI run of 1dc817d
the flow ran on eight threads beside sixteen sign-off jobs and took 3,920
CPU-s for 1,664 s of wall time. Global placement (3_3_place_gp) was run
twice on the placed design of that run's clean clone, on eight threads of
an idle machine: 263.6 s user and 14.5 s system for 84.1 s of wall time by
default, 131.7 and 17.9 s for 95.4 s with OMP_WAIT_POLICY set to PASSIVE.
Both runs wrote the same database, byte for byte, after the same 2,700
iterations.

The whole CI run of b889d51 carried PASSIVE in flow/run.sh, and under that
run's load it cost more, not less. Global placement took 219 s of wall time
and 145 CPU-s against 94 s and 148 CPU-s in the run of 1dc817d, global
routing 348 s and 491 CPU-s against 242 s and 473, and the first detailed
route 9 minutes 32 s and 31 minutes 17 s of CPU time against 5 minutes
10 s and 20 minutes 59 s, with the same violations after every iteration
(3,288, 1,072, 939, 51, 2 and 0). A sleeping thread waits for a core that
the sign-off jobs hold, so every parallel region ends late. The setting
was taken out again, and the flow runs as in the run of 1dc817d.

Register read, code sums and the repair margin
----------------------------------------------

The bench on main as it stood (56225c0), run with ``taskset -c 4-7
signoff sim signoff/coeffshift.toml flow`` on four threads (flow-1),
repeated run 6 above: 25 routability iterations, 0.064 ns at the end of
the repair after global routing, 3,288, 1,072, 939, 51, 2 and 0
violations in the first route and 423, 129, 108, 14 and 0 in the route
after the antenna repair. Its five worst setup paths on clk at the slow
corner were four register reads, reg_addr to reg_rdata (0.235 to 0.268
ns), and Vref into the error centres of coeffshift_codes (0.249 ns).
During the repair after global routing the worst endpoints were the
checker's count, the register read, LMS stages 3, 4 and 6 and the code
sums.

Five changes were made, all of them kept:

- LMS stage 4 is split. The half-word extremes of h1 are registered
  before the word's extremes, the h1 sum and the rebalance counts, so a
  word's update lands seven cycles after the word instead of six. A
  restart drops the same five words as before. The module was
  simulated beside the one of main on 60,000 clk cycles of random words,
  presets and restarts, with h1 driven near both ends. h1, one, zero,
  Vref, apply and out_of_range matched the old module's one cycle
  earlier, except in the one or two cycles before each preset, which
  overwrites the accumulators, and the case outputs matched cycle by
  cycle. The
  same simulation with the restart dropping six words found 33,099
  mismatches, so it sees that difference. ``make synth`` rose from 8,703
  to 8,911 cells.
- The shared code adders of run 4 and 5 above (8,597 cells with the
  register).
- Every code sum is only as wide as its range, 10 bits for vref ± h1 +
  trim (−79 to 333) and 11 bits for an error centre with its offset (−590
  to 844), in place of 12. The error centre is formed by one two-input
  adder from vref + h1, vref − h1 and −one held a cycle before, in place
  of a three-input sum with two negations. ``make synth`` gives 8,518
  cells. Both code changes were proved equal to the module of main from
  reset by k-induction in Yosys (sat -tempinduct on a miter of both, all
  registers reset to zero). The proof fails when the data sums are cut to
  9 bits.
- buffer_ports took the kit's delay cell, sky130_fd_sc_hd__clkdlybuf4s15_1,
  for all 44 input and 122 output buffers, and repair kept most of them.
  The register read crossed two (0.44 ns at reg_addr and 0.53 ns at
  reg_rdata in flow-1). BUFFER_PORTS_ARGS now names buf_4.
- The repair after the clock tree and after global routing aims at 0.3 ns
  of setup slack (SETUP_SLACK_MARGIN) in place of 0.1 ns.

The logic bench on the new logic (rtl-1) gave 0 failures in 184 checks of
31 cases, with 278,318 words and a code latency of 7 words as before, in
375.7 CPU-s.

The runs below each ran from synthesis. flow-1, flow-2 and flow-3 are
``signoff sim`` runs on four threads, pinned to the same four cores.
During flow-1's global routing and first detailed route a one-thread
Icarus simulation ran unpinned for about twelve minutes, so part of flow-1's CPU
and wall time may be that load. The router's pass and violation counts
do not depend on it. A2 and B1 called flow/run.sh with NUM_CORES=2, side
by side on those four cores, and were timed with /usr/bin/time, so their
CPU and wall times are not comparable with the others.

.. list-table::
   :header-rows: 1
   :widths: 10 50 40

   * - Run
     - Logic and flow
     - Threads
   * - flow-1
     - main (56225c0)
     - 4, signoff sim
   * - A2
     - stage 4 register, shared and narrow code sums
     - 2, flow/run.sh
   * - B1
     - as A2, and port buffers of buf_4
     - 2, flow/run.sh
   * - flow-2
     - as B1, and repair to 0.3 ns (7ab7bd4)
     - 4, signoff sim
   * - flow-3
     - as flow-2, and GPL_ROUTABILITY_DRIVEN 0
     - 4, signoff sim

The flow's own figures follow (logs and reports of each run, seconds are
user and system CPU of each step).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - flow-1
     - A2
     - B1
     - flow-2
     - flow-3
   * - cells after synthesis
     - 9,407
     - 9,254
     - 9,254
     - 9,254
     - 9,254
   * - routability iterations
     - 25
     - 17
     - 21
     - 20
     - 0
   * - global placement, CPU-s
     - 327
     - 166
     - 181
     - 146
     - 96
   * - slack after repair at the tree, ns
     - 0.060
     - −0.011
     - 0.089
     - 0.135
     - 0.180
   * - slack after repair at global routing, ns
     - 0.064
     - −0.090
     - 0.063
     - 0.256
     - 0.147
   * - global route, mm
     - 563
     - 535
     - 535
     - 536
     - 527
   * - first route, violations after each pass
     - 3,288, 1,072, 939, 51, 2, 0
     - 3,712, 929, 779, 41, 0
     - 3,393, 976, 657, 21, 0
     - 3,173, 895, 651, 51, 0
     - 3,530, 944, 806, 68, 1, 1, 0
   * - routes after antenna repair
     - 423, 129, 108, 14, 0
     - 299, 135, 118, 0, then 18, 7, 5, 0
     - 480, 162, 125, 0
     - 355, 140, 149, 0
     - 261, 86, 56, 1, 1, 0
   * - detailed route, CPU-s
     - 3,016
     - 3,354
     - 2,639
     - 2,310
     - 2,583
   * - whole run, CPU-s
     - 4,196.7
     - 4,368.9
     - 3,590.2
     - 3,140.6
     - 3,399.1
   * - whole run, wall, s
     - 1,655.8
     - 2,686
     - 2,212
     - 1,093.4
     - 1,194.1

The bench's rows came out as below. Every run met every row.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - flow-1
     - A2
     - B1
     - flow-2
     - flow-3
   * - route_violations
     - 0
     - 0
     - 0
     - 0
     - 0
   * - antenna_violations
     - 0
     - 0
     - 0
     - 0
     - 0
   * - setup_slack_slow_ns
     - 0.235
     - 0.089
     - 0.195
     - 0.407
     - 0.163
   * - hold_slack_slow_ns
     - 0.298
     - 0.301
     - 0.171
     - 0.208
     - 0.218
   * - setup_slack_fast_ns
     - 1.046
     - 1.060
     - 1.179
     - 1.163
     - 1.126
   * - hold_slack_fast_ns
     - 0.100
     - 0.103
     - 0.045
     - 0.044
     - 0.032

The new logic alone (A2) moved the placement, and its five worst paths
were all register reads from reg_addr[0], 0.089 to 0.265 ns. The port
buffers (B1) brought the worst read to 0.195 ns. Its fifth worst path was
LMS stage 4 into the new register (0.329 ns). The repair margin let the
repair after global routing end at 0.256 ns, with lms.vref[12] its worst
endpoint, in place of 0.063 ns, and flow-2 ends at 0.407 ns, again on the
register read (reg_addr[4] to reg_rdata[2]), with its five worst paths
all register reads. Hold at the fast corner fell from 0.100 to 0.044 ns
once the input ports no longer passed a delay cell. Its worst paths
there start at the clk reset synchroniser. The first route of every new
run ended after five passes against six, and flow-2 spent 2,310 CPU-s in
the detailed router against 3,016. A2 needed a third route, because one
net still broke an antenna rule after the second.

flow-3 took back the placement without the routability loop on top of
flow-2. Global placement fell from 146 to 96 CPU-s, but the router needed
seven passes in the first route and six after the antenna repair, so the
whole run cost 3,399 CPU-s and 1,194 s against 3,141 CPU-s and 1,093 s.
The repair after global routing ended at 0.147 ns on reg_rdata[1], and
the run at 0.163 ns, with all five worst paths register reads from
reg_addr[0]. It is not kept, and the routability loop stays.

flow-2's settings are committed, and a project row now asks the bench for
at least 0.3 ns of setup slack at the slow corner (flow_setup_slow_room in
signoff/coeffshift.toml). The register read holds the worst slow paths in
every run of this section. It lies in coeffshift_regs, whose read mux of
the whole block's state runs from the reg_addr pins to the reg_rdata pins
within 5.4 ns, so a placement that spreads that mux takes the slack below
0.3 ns again. Against flow-1 the bench spends 1,056 CPU-s and 562 s less,
mostly in the detailed router (2,310 against 3,016 CPU-s, with one pass
fewer in each route) and in global placement (146 against 327 CPU-s).

With the PRBS7 generator, the failure flags and the settings taken at training start
--------------------------------------------------------------------------------------

The logic of the generator, the checker's lock, the failure flags and the
training settings sampled at the start of a training added about 1,000
cells to the netlist of flow-2 above, and the flow settings of flow-2 no
longer held 0.3 ns. Three ``signoff sim`` runs of the merged logic
followed, the first two on four threads and the third on eight, as CI
runs it. Every run had 0 routing and antenna violations.

.. list-table::
   :header-rows: 1
   :widths: 12 44 14 30

   * - Run
     - Logic
     - Setup, slow, ns
     - Worst paths
   * - merged-1
     - flow-2's logic with the generator, checker, flags and sampled
       settings, 9,584 cells after synthesis
     - −0.490
     - register read, reg_addr[3] to reg_rdata[1], through the subtractors
       that turned the address into a trim or code index
   * - merged-2
     - trims and codes picked by the low address bits, 9,370 cells
     - −1.050
     - h1's limit test in the LMS update, mapped to a ripple of eight maj3
       cells (0.66 ns each) in the loop from h1 back to h1
   * - merged-3
     - h1's limit tests split at bit 6 into two short comparisons and a
       select, 9,342 cells
     - 0.198
     - LMS stage 1, word_in_block against DROP into the kept steps (0.198
       to 0.236 ns); the rx_clk reset recovery into the packer next (0.282)

merged-3 meets every locked flow row (hold 0.282 ns slow and 0.044 ns
fast, setup 1.132 ns fast) but not the project's own 0.3 ns, which stands
in signoff/pending with this figure. Its worst paths are spread over
stage 1 of the LMS update and the rx_clk reset's release, so no single
change was found to close the rest here. A registered "past DROP" flag
beside the block counter would take the comparison off the stage 1 path,
and the reset release into the packer is next. On eight threads the run
took 5,260 CPU-s and 1,215 s, against 3,141 CPU-s and 1,093 s for flow-2
on four threads.

A registered "past DROP" flag beside the LMS block counter (set when the
counter reaches DROP, cleared at each block's start and at a restart)
takes the comparison of word_in_block with DROP off stage 1. The logic
bench gave 0 failures in 214 checks with it. Its flow run on eight
threads (room-1) ended at 0.172 ns of setup slack at the slow corner, hold
0.231 ns slow and 0.039 ns fast, setup 1.152 ns fast, with no routing or
antenna violation, in 5,076 CPU-s and 1,120 s. Its five worst paths are
now register reads of BLOCK, whose read value is the larger of BLOCK and
DROP + 16 formed between the registers and reg_rdata, so that value
would have to be held in a register of its own next.

Run room-2 holds that value in a register: a write of BLOCK or DROP also
writes the larger of BLOCK and DROP + 16, so neither the register read
nor the start of a training compares them. The packer's data flops lost
their reset, which had reached 40 flops from the rx_clk reset's release
within one rx_clk period, and the packer passes no word on until its
second completed word, so that no word holds an rx word from before the
release. The logic bench gave 0 failures in 214 checks (rtl 347.7 CPU-s)
and the reset test 0 unknown outputs in 19. On four threads room-2
ended at 0.305 ns of setup slack at the slow corner, hold 0.226 ns slow
and 0.048 ns fast, setup 1.160 ns fast, with no routing or antenna
violation, in 3,372 CPU-s and 1,193 s. ``make synth`` gives 9,487 cells
(the flow's own synthesis 10,632, and 11,485 after repair). Its worst paths are the LMS update's h1 sum (0.305
ns), the checker's consistency count (0.364 ns) and the register read
(0.432 ns); the rx_clk reset release now has 1.973 ns to spare.

Room-1 on eight threads took 5,076 CPU-s and 1,120 s, and room-2 on four
3,372 CPU-s and 1,193 s, so the flow's threads stop at four (flow/run.sh),
on a machine of eight cores or more.

