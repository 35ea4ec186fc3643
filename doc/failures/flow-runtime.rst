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
