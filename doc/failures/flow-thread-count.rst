Flow: one thread under signoff
==============================

flow/run.sh took the flow's thread count from nproc. signoff starts every bench with
OMP_NUM_THREADS=1, which nproc obeys, so in the clean-clone run of c940aac the flow ran on one
thread, and its detailed router's first iteration alone took about 30 minutes of wall time while
the other cores stood idle.

The thread count, the unit tests' workers and the sign-off's jobs now come from the processors
that are online (``getconf _NPROCESSORS_ONLN``), which no such variable moves, and the core count
follows the CPU affinity, so a run pinned with taskset sets them as a machine of that size. The
flow takes at most four threads (doc/ci_runtime.rst).
