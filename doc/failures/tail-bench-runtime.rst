Tail bench: CPU time
====================

The tail bench runs one transient of 36 ns for each of the eight pole codes,
with clk_gen, two dfe_mux and tail_eq (about 12.7 CPU-s each at tt), and
operating points over the 64 tail codes at pole codes 0 and 7. It took about
138 CPU-s a corner against the 60 it aims at.

Three cuts were tried at tt on the schematic.

- A step limit of 50 ps in place of 20 ps left the transient at 12.6 CPU-s
  against 12.7, because the clock edges set the step, and changed no figure
  by more than 0.1 mV. It was not kept.
- The operating points at a decision of zero were dropped, since the level
  there mirrors that at one about the level at tail code 0, where no current
  flows. That halves the operating points (21.0 CPU-s for the 128 left). It
  was kept.
- 40 PRBS7 bits in place of 64 took the bench to 92.3 CPU-s, but with 19
  samples a half for 11 unknowns the kernel fit read the tap at k = 1 as
  1.56 mV against 0.17 and the error as 5.15 mV against 3.94. 64 bits were
  kept.

The bench took 82.6 / 64.7 / 92.8 CPU-s at tt / ss_hot / ff_cold on the
network before its last capacitor change, and 112.7 / 90.0 / 129.6 on the
final network on a busier machine, still above the 60 it aims at. Its time
limit is 15 minutes, more than twice its wall time.
