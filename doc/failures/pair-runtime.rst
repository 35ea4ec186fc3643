Pair bench: every finger a device
=================================

The pair bench simulates the drawn pair alone from signoff's own extraction of its layout, which
holds each finger as a device (2,028 MOS and 1,032 capacitors, 10,418 equations). Each run took
358 to 379 CPU-s a corner in a whole sign-off run on a loaded host, against about a minute
planned. At tt the log showed 295 s of expanding the kit's device subcircuits and parsing their
parameters, then 260 s of transient (elapsed).

The bench now merges the parallel fingers with tools/merge_parallel.py, as the lane's copy of
the pair does, and selects KLU. Mismatch is not simulated on this bench, so the merged deck is the
same circuit. On one deck at tt (``signoff sim signoff/slicer_pair.toml pair``, loaded host) the
whole bench took 364.2 CPU-s as extracted, 262.7 with KLU and 9.7 with the fingers merged as
well (1,198 equations, 4.2 ns transient), with clock to output 185.2 / 181.2 / 185.1 / 181.2 ps
(rise and fall of p and n) in every run. The bench keeps its 6 ns transient and takes 16 to 18
CPU-s a corner, with 185.2, 241.6 and 144.9 ps at tt, ss_hot and ff_cold in the whole run of
fd83af3.
