Pair bench: every finger a device
=================================

The pair bench simulates the drawn pair alone from signoff's own extraction of
its layout. That netlist holds each finger as a device of its own (2,028 MOS
and 1,032 capacitors, 10,418 equations), and each run took 358 to 379 CPU-s a
corner in a whole sign-off run on a loaded machine, against about a minute
planned. The log showed where the time went: at tt, 295 s of expanding the
kit's device subcircuits and parsing their parameters, then 260 s of transient
(elapsed, on the loaded machine).

The bench now merges the parallel fingers with tools/merge_parallel.py, as the
lane's copy of the pair does, and selects KLU. Mismatch is not simulated on
this bench, so a merged finger set is the same circuit. The table gives the
runs at tt from one folder of `signoff sim signoff/slicer_pair.toml pair`,
each on the same deck, on the loaded machine.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Deck
     - CPU s
     - Equations
     - Clock to output, rise/fall p, rise/fall n, ps
   * - Magic's netlist as it stands (whole bench)
     - 364.2
     - 10,418
     - 185.2 / 181.2 / 185.1 / 181.2
   * - the same with KLU
     - 262.7
     - 10,418
     - 185.2 / 181.2 / 185.1 / 181.2
   * - KLU, transient cut from 6 ns to 4.2 ns
     - 223.0
     - 10,418
     - 185.2 / 181.2 / 185.1 / 181.2
   * - KLU, transient of 4.2 ns, fingers merged
     - 9.7
     - 1,198
     - 185.2 / 181.2 / 185.1 / 181.2

The bench keeps its 6 ns transient. Through signoff at the three corners it
now takes 16 to 18 CPU-s a corner, and clock to output is 185.2, 241.6 and
144.9 ps at tt, ss_hot and ff_cold, the figures of the whole run of fd83af3.
