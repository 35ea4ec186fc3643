# ------------------------------------------------------------------------------
# run_rtl.py : the logic bench, figures on stdout
# ------------------------------------------------------------------------------
"""python3 tb/run_rtl.py BUILD_DIR [TESTCASE ...]

Prints failures, checks, listed misses and cal_fail_flagged as
"name = value" lines. A crashed or missing case counts as a failed check.
A listed miss, a check written with the reason it fails, is counted apart
while it fails and as a failure once it passes.
"""

import json
import pathlib
import sys

from simulate import SimulationError, simulate

EXPECTED_CASES = 48


def main(argv):
    if not argv:
        print("usage: python3 tb/run_rtl.py BUILD_DIR [TESTCASE ...]", file=sys.stderr)
        return 2
    build_dir = pathlib.Path(argv[0]).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    checks_path = build_dir / "checks.jsonl"
    if checks_path.exists():
        checks_path.unlink()
    testcases = argv[1:] or None
    try:
        tests, crashed = simulate("test_ctrl", build_dir, {"COEFFSHIFT_CHECKS": str(checks_path)},
                                  testcase=testcases)
    except SimulationError as error:
        print(f"run_rtl.py: {error}", file=sys.stderr)
        tests, crashed = 0, 0

    entries = []
    if checks_path.exists():
        with open(checks_path, encoding="utf-8") as handle:
            entries = [json.loads(line) for line in handle if line.strip()]
    checks = [entry for entry in entries if "check" in entry]
    figures = {entry["figure"]: entry["value"] for entry in entries if "figure" in entry}
    failed = [entry for entry in checks if not entry["passed"] and "miss" not in entry]
    listed = [entry for entry in checks if not entry["passed"] and "miss" in entry]
    passing = [entry for entry in checks if entry["passed"] and "miss" in entry]

    expected = len(testcases) if testcases else EXPECTED_CASES
    missing = max(expected - tests, 0)
    for entry in failed:
        print(f"FAILED {entry['case']}: {entry['check']} ({entry['detail']})", file=sys.stderr)
    for entry in listed:
        print(f"LISTED MISS {entry['case']}: {entry['check']} ({entry['detail']}): "
              f"{entry['miss']}", file=sys.stderr)
    for entry in passing:
        print(f"FAILED {entry['case']}: {entry['check']} passes and is still listed as a miss",
              file=sys.stderr)
    if crashed or missing:
        print(f"{crashed} cases crashed and {missing} did not run", file=sys.stderr)

    words = sum(value for name, value in figures.items() if name.endswith(".words_simulated"))
    latency = max((value for name, value in figures.items()
                   if name.endswith(".code_latency_words")), default=-1)
    print(f"failures = {len(failed) + len(passing) + crashed + missing}")
    print(f"checks = {len(checks)}")
    print(f"listed_misses = {len(listed)}")
    print(f"cases = {tests}")
    print(f"cal_fail_flagged = {int(figures.get('cal_fail_flagged', 0))}")
    print(f"words_simulated = {words}")
    print(f"code_latency_words = {latency}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
