#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# extraction_table.py : schematic against extracted pair, per corner
# ------------------------------------------------------------------------------
"""Prints the reStructuredText table of doc/extraction.rst from two runs'
spec folders (build/signoff/coeffshift/spec), schematic first."""

import math
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ff_cold")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(log):
    """The name = number lines of one bench's command.log."""
    if not log.is_file():
        raise SystemExit(f"extraction_table: missing {log}")
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found


def figure(spec, bench, corner, name):
    found = figures(spec / bench / corner / "command.log")
    if name not in found:
        raise SystemExit(f"extraction_table: {bench} at {corner} printed no {name}")
    return found[name]


def offsets(spec, corner):
    """RMS and worst raw offset over the trim bench's samples at one corner."""
    samples = sorted((spec / "trim").glob(f"{corner}_sample_*"))
    if not samples:
        raise SystemExit(f"extraction_table: no trim samples at {corner} in {spec}")
    raw = []
    for sample in samples:
        found = figures(sample / "command.log")
        for name in ("raw_offset_p_mv", "raw_offset_n_mv"):
            if name not in found:
                raise SystemExit(f"extraction_table: {sample.name} printed no {name}")
            raw.append(found[name])
    rms = math.sqrt(sum(value * value for value in raw) / len(raw))
    return rms, max(abs(value) for value in raw), len(samples)


def rows(schematic, extracted):
    table = []
    for corner in CORNERS:
        cells = [corner]
        for spec in (schematic, extracted):
            rms, worst, count = offsets(spec, corner)
            cells.append([
                figure(spec, "slicer", corner, "ctoq_ps"),
                rms, worst, count,
                figure(spec, "dac", corner, "settle_tau_ns"),
                figure(spec, "lane", corner, "vmargin_mv"),
            ])
        table.append(cells)
    return table


def render(table):
    head = ("Corner", "Clock to Q (ps)", "Offset RMS (mV)", "Offset worst (mV)",
            "Samples", "DAC step tau (ns)", "Lane margin (mV)")
    lines = []
    for corner, schematic, extracted in table:
        cells = [corner]
        for index, form in enumerate(("{:.1f}", "{:.2f}", "{:.2f}", "{:.0f}", "{:.1f}", "{:.1f}")):
            cells.append(f"{form.format(schematic[index])} / {form.format(extracted[index])}")
        lines.append(cells)
    widths = [max(len(str(row[i])) for row in [head] + lines) for i in range(len(head))]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(str(h).ljust(w) for h, w in zip(head, widths)), rule]
    out += ["  ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip() for row in lines]
    out.append(rule)
    return "\n".join(out)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: extraction_table.py SCHEMATIC_SPEC EXTRACTED_SPEC")
    print(render(rows(Path(argv[1]), Path(argv[2]))))


if __name__ == "__main__":
    main(sys.argv)
