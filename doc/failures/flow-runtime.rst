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
above carried that hook. It is not kept, so the committed settings give the
layout of the earlier runs (0.084, 0.270, 1.055 and 0.088 ns). The
router's convergence was the same with and without it.

The bench still misses its 15 minutes on four threads when the machine is
loaded. Its limit is now 120 minutes, twice an estimated 57 minutes on two
threads. Fewer router iterations need a placement or layer set-up that
leaves fewer violations after the first iteration. Utilisation, padding,
the routing layer adjustment and the router's own options have not been
measured for run time yet, and a run with the committed settings on two
threads was not made.
