#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# reference_cpu.py : CPU seconds of the fixed reference deck
# ------------------------------------------------------------------------------
"""python3 tools/reference_cpu.py DECK WORK_DIR

Runs benches/reference.sp in ngspice with one thread and prints
"reference_cpu_s = X" and "reference_delay_s = Y". The deck never changes,
so its CPU time measures the host: hosts of one kind differ by 2.5 times for
the same commit, and a whole run's CPU is compared between hosts as a
multiple of this figure. A run whose delay falls outside the chain's range
did not simulate what the figure stands for, and fails.
"""

import os
import pathlib
import re
import resource
import subprocess
import sys

MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
# 40 stages of a fanout-of-three inverter at tt: 2.2 ns
DELAY_RANGE_S = (1.5e-9, 3.0e-9)
DELAY_LINE = re.compile(r"^reference_delay_s\s*=\s*(\S+)\s*$", re.M)


class ReferenceError(Exception):
    pass


def delay_of(output):
    """The chain's delay from ngspice's output, checked against its range."""
    found = DELAY_LINE.findall(output)
    if len(found) != 1:
        raise ReferenceError(f"{len(found)} reference_delay_s lines in ngspice's output")
    try:
        delay = float(found[0])
    except ValueError as error:
        raise ReferenceError(f"unreadable delay '{found[0]}'") from error
    if not DELAY_RANGE_S[0] <= delay <= DELAY_RANGE_S[1]:
        raise ReferenceError(f"delay {delay:.4g} s outside {DELAY_RANGE_S}")
    return delay


def run(deck, work_dir):
    root = os.environ.get("PDK_ROOT")
    if not root or not (pathlib.Path(root) / MODELS).is_file():
        raise ReferenceError("PDK_ROOT does not hold the kit's combined model library")
    work_dir = pathlib.Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    text = pathlib.Path(deck).read_text(encoding="utf-8")
    if "@MODELS@" not in text:
        raise ReferenceError(f"{deck} has no @MODELS@ placeholder")
    local = work_dir / "reference.sp"
    local.write_text(text.replace("@MODELS@", str(pathlib.Path(root) / MODELS)), encoding="utf-8")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", local.name], cwd=work_dir, capture_output=True,
                            text=True, check=False)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        raise ReferenceError(f"ngspice exited {result.returncode}: {result.stderr[-400:]}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return cpu, delay_of(result.stdout)


def main(argv):
    if len(argv) != 2:
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    try:
        cpu, delay = run(*argv)
    except (ReferenceError, OSError) as error:
        print(f"reference_cpu.py: {error}", file=sys.stderr)
        return 1
    print(f"reference_cpu_s = {cpu:.2f}")
    print(f"reference_delay_s = {delay:.4e}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
