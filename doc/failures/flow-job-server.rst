Flow: an inherited job server
=============================

Once ``make test`` ran the unit tests and the sign-off side by side (``make -j 2 unit signoff``),
the flow bench failed within a second of its start in a clean-clone run, and the flow's own
Makefile stopped with "No rule to make target 2_1_floorplan.sdc". MAKEFLAGS, with the outer make's
job server, reached the flow's make through signoff and the bench, so the flow's steps ran in
parallel, and they are written to run one at a time.

The sign-off runs now start with MAKEFLAGS, MFLAGS and MAKELEVEL removed from their environment,
which also keeps the faults' ``make layout`` builds serial, and flow/run.sh removes them as well,
so ``make -j N flow`` is safe. ``make -j 2 flow`` then ran past the floorplan as before.
