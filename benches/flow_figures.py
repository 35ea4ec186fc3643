# ------------------------------------------------------------------------------
# flow_figures.py : figures of one OpenROAD flow run
# ------------------------------------------------------------------------------
"""python3 benches/flow_figures.py REPORTS_DIR

Prints "name = number" lines for the flow bench from the flow's own reports:
the detailed router's DRC report, the antenna check after routing, and the
final timing report of each corner.
"""

import pathlib
import re
import sys

CORNERS = ("slow", "fast")

DRC_REPORT = "5_route_drc.rpt"
ANTENNA_REPORT = "drt_antennas.log"
TIMING_REPORT = "6_timing_{corner}.rpt"


class ReportError(Exception):
    """A report that is missing or that cannot be read in full."""


def read_report(path):
    try:
        return pathlib.Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise ReportError(f"{path}: {error}") from error


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

DRC_LINES = (
    re.compile(r"violation type: \S.*"),
    re.compile(r"srcs:( \S+)*"),
    re.compile(r"congestion information: .*"),
    re.compile(r"bbox = \( *-?[0-9.]+, *-?[0-9.]+ *\) - \( *-?[0-9.]+, *-?[0-9.]+ *\) on Layer \S+"),
)


def route_violations(text):
    """Violations in a DRC report of detailed_route. An empty report is a
    clean route. Each violation opens with its type and carries a bbox."""
    violations = 0
    boxes = 0
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        if not any(pattern.fullmatch(line) for pattern in DRC_LINES):
            raise ReportError(f"DRC report line {number} is not understood: {line!r}")
        if line.startswith("violation type:"):
            violations += 1
        elif line.startswith("bbox"):
            boxes += 1
    if boxes != violations:
        raise ReportError(f"DRC report holds {violations} violations but {boxes} boxes")
    return violations


# ------------------------------------------------------------------------------
# Antennas
# ------------------------------------------------------------------------------

ANTENNA_LINES = (
    re.compile(r"Net: \S+"),
    re.compile(r"Pin: +\S+ \(\S+\)"),
    re.compile(r"Layer: \S+"),
    re.compile(r"(Partial|Cumulative) area ratio: +-?[0-9.]+"),
    re.compile(r"Required ratio: +-?[0-9.]+ \((Gate|Side|Cumulative|Cumulative side) area\)"
               r"( \(VIOLATED\))?"),
)


def antenna_violations(text):
    """Nets that break an antenna rule, from check_antennas -report_file,
    which lists only violating nets. An empty report is a clean check."""
    nets = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        if not any(pattern.fullmatch(line) for pattern in ANTENNA_LINES):
            raise ReportError(f"antenna report line {number} is not understood: {line!r}")
        if line.startswith("Net:"):
            nets.append(0)
        elif not nets:
            raise ReportError(f"antenna report line {number} comes before any net")
        elif line.endswith("(VIOLATED)"):
            nets[-1] += 1
    if any(count == 0 for count in nets):
        raise ReportError("antenna report lists a net with no violated ratio")
    return len(nets)


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

PATH_TYPE = re.compile(r"Path Type: (max|min)")
PATH_CORNER = re.compile(r"Corner: (\S+)")
SLACK = re.compile(r"(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)")


def worst_slacks(text, corner):
    """Worst setup (max) and hold (min) slack over the paths of a
    report_checks report of one corner."""
    blocks = re.split(r"^Startpoint:", text, flags=re.MULTILINE)
    if len(blocks) < 2:
        raise ReportError(f"timing report of {corner} holds no path")
    if blocks[0].strip():
        raise ReportError(f"timing report of {corner} opens with text before its first path")

    worst = {"max": None, "min": None}
    for index, block in enumerate(blocks[1:], start=1):
        kinds = PATH_TYPE.findall(block)
        corners = PATH_CORNER.findall(block)
        slacks = SLACK.findall(block)
        if len(kinds) != 1 or len(slacks) != 1:
            raise ReportError(f"path {index} of {corner} lacks one path type and one slack")
        if corners != [corner]:
            raise ReportError(f"path {index} of {corner} is timed at corner {corners}")
        value, verdict = float(slacks[0][0]), slacks[0][1]
        if (verdict == "MET") != (value >= 0.0):
            raise ReportError(f"path {index} of {corner}: slack {value} reads {verdict}")
        kind = kinds[0]
        if worst[kind] is None or value < worst[kind]:
            worst[kind] = value

    for kind, name in (("max", "setup"), ("min", "hold")):
        if worst[kind] is None:
            raise ReportError(f"timing report of {corner} has no {name} path")
    return worst["max"], worst["min"]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(reports):
    reports = pathlib.Path(reports)
    values = {
        "route_violations": route_violations(read_report(reports / DRC_REPORT)),
        "antenna_violations": antenna_violations(read_report(reports / ANTENNA_REPORT)),
    }
    for corner in CORNERS:
        text = read_report(reports / TIMING_REPORT.format(corner=corner))
        setup, hold = worst_slacks(text, corner)
        values[f"setup_slack_{corner}_ns"] = setup
        values[f"hold_slack_{corner}_ns"] = hold
    return values


def main(argv):
    if len(argv) != 1:
        print("usage: python3 benches/flow_figures.py REPORTS_DIR", file=sys.stderr)
        return 2
    try:
        values = figures(argv[0])
    except ReportError as error:
        print(f"flow_figures.py: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
