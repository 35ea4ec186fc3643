Trim bench: CPU time a sample
=============================

The trim bench runs 20 mismatch samples at each of tt, ss_hot and ff_cold
and was the largest CPU cost of the sign-off run. Each sample made 69
decisions, each one an operating point and a 2.45 ns transient whose second
clock edge decides, with a 20 ps largest step. The transient took 71 of
77 CPU-s on sample 1 at tt, and device evaluation 49 s of that. On a loaded
machine a sample took 100 to 210 CPU-s against a budget of 40.

Every decision is still the second edge of a transient from its own
operating point, on the same netlist, clock, pad source and loads, and the
extractor still reads every figure from the decision records alone. The
changes are listed below.

- `.option klu`, and only the six vectors that the deck reads are saved.
- The clock rises first at 0.1 ns and the outputs are read at the falling
  edge 0.5 ns after the second edge, so a transient ends at 1.65 ns. An
  output still between the rails there is read again 0.9 ns after the edge
  from a second transient to 2.05 ns, as before.
- Each offset search bisects a near window that lies on the grid of its
  whole window, so it ends in the same 0.094 mV cell as a bisection of the
  whole window. The raw windows are ±24 mV of ±96 mV (9 steps of 11) and
  the first residual windows ±1.5 mV of ±12 mV (5 steps of 8). A trip
  outside its near window is searched over the whole window.
- Window ends are read only where the bisection never saw one of the two
  outputs, and the two raw searches share their decisions while their
  brackets agree.
- The second residual windows are ±0.375 mV (3 steps) about the trip at the
  first pair of trims less one nominal LSB a code, on the grid of their own
  whole window. That estimate was within 0.19 mV on every sample below.
- The calibration search tries the two trims beside the crossing that the
  raw offset predicts, then one trim either side, and bisects what is left.
  It took 2 decisions instead of 5 on every sample below.

A sample now takes 33 to 35 decisions (figure trim.decisions). The table
gives the runs that measured it, one job each on the loaded machine. Every
figure that the extractor prints was identical between the old and new
deck, on both samples at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Old deck, CPU-s (samples 1, 2)
     - New deck, CPU-s (samples 1, 2)
     - Runs
   * - tt
     - 131.2, 154.0
     - 40.6, 42.1
     - 20 minutes apart
   * - ss_hot
     - 126.4, 125.7
     - 43.5, 41.2
     - started together
   * - ff_cold
     - 144.8, 213.2
     - 41.2, 81.5
     - 10 minutes apart

The same deck with 37 decisions, before the raw searches shared more than
their first decision and with 4 steps in the second residual windows, ran
together with the old deck at ss_hot (126.4 and 132.9 against 43.0 and
46.4) and at ff_cold (144.8 and 213.2 against 52.8 and 86.5).

CPU seconds moved by a third between runs of one deck on this machine.
Sample 2 at ff_cold costs twice sample 1 with either deck, because every
operating point of that sample falls back to gmin stepping in spite of the
`.nodeset` (33 of 33). A `.nodeset` of all 196 nodes from the bias point
removed it at the Vref codes only and left every figure of that sample
unchanged. It is not in the bench, because a latch at an operating point
may settle on either state from another starting guess.

The other decks of the project were not run. The unit tests of the
extractor, the run folders and the extraction table pass. Trip points
outside every near window, and a calibration guess three trims off, were
run once by hand at ff_cold sample 1: the whole-window searches and the
bisection took over, in 45 decisions, with every figure unchanged. Every
decision below VCAL read again 0.9 ns after the edge, forced by hand at tt
sample 1, gave every figure unchanged too.

Attempts that failed
--------------------

A 50 ps largest step moved raw_offset_n_mv by 0.56 mV and residual_n_mv by
0.75 mV at tt.

Several decisions in one transient, with the pad moved by `alter` while
the transient is paused after each falling edge, took 49 CPU-s for 58
decisions at tt and moved raw_offset_n_mv by 0.21 mV and residual_n_mv by
0.11 mV. Every clock edge lifts the threshold nodes by 6 µV at ss_hot, 8 µV
at tt and 14 µV at ff_cold, and they settle with the DACs' 90 ns, so the
trip point creeps through a long transient. At most three decisions a
transient, each transient opening with one edge that is not read, kept the
tt figures within one 0.094 mV cell but failed sample 1 at ss_hot. There
slicer n read 0 at 4.134 mV just after a decision of 1, with its
trip point near 3.91 mV, so the comparator remembers its previous decision
by about 0.2 mV at ss_hot, twice the bench's resolution. A decision must
follow an edge at its own input, which costs as much as the operating point
that the shared transient saves.
