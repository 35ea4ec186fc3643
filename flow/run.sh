#!/bin/sh
# ------------------------------------------------------------------------------
# run.sh : coeffshift_ctrl through the OpenROAD flow scripts
# ------------------------------------------------------------------------------

set -eu

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

cd "$(dirname "$0")/.."
work="$(pwd)/build/flow"

# Without targets the whole flow runs afresh. Targets of the flow's Makefile
# run on what build/flow already holds.
if [ $# -eq 0 ]; then
    rm -rf "$work"
    set -- all
fi
mkdir -p "$work"

# The flow's own Makefile runs one step at a time and threads each step
# itself, so a job server inherited from an outer make -j must not reach it.
# Its threads follow the cores that this process may run on (nproc follows
# the CPU affinity), less signoff's OMP_NUM_THREADS=1 for the benches,
# which would bring nproc down to one, and stop at four. Eight threads
# cost half as much CPU again for the same wall time (runs room-1 and
# room-2 in doc/ci_runtime.rst).
cores=$(env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
[ "$cores" -le 4 ] || cores=4
unset MAKEFLAGS MFLAGS MAKELEVEL

export TMPDIR=/tmp
exec make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$(pwd)/flow/config.mk" \
    WORK_HOME="$work" \
    RESULTS_DIR="$work/results" \
    LOG_DIR="$work/logs" \
    REPORTS_DIR="$work/reports" \
    OBJECTS_DIR="$work/objects" \
    NUM_CORES="${NUM_CORES:-$cores}" \
    "$@"
