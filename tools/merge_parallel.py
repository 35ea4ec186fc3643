#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# merge_parallel.py : parallel MOS fingers of an extracted netlist as one
# ------------------------------------------------------------------------------
"""Writes a copy of a Magic netlist in which MOS devices of one model, w and l
on the same gate, bulk and pair of channel nets become one device with m and
mult set to their count. Junction areas and perimeters are averaged with each
finger turned to the kept device's orientation, so their sum is unchanged.
Every capacitor and every other element is copied as it stands."""

import re
import sys
from collections import OrderedDict

JUNCTION = ("ad", "as", "pd", "ps")


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)


class NetlistError(Exception):
    pass


def number(text):
    """A SPICE number, with its scale suffix."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any element")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(line):
    """Name, nets (d g s b), model and parameters of a MOS line, else None."""
    fields = line.split()
    if not fields or fields[0][0] not in "Xx" or len(fields) < 6 or "fet" not in fields[5]:
        return None
    params = OrderedDict()
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"unparsed field {field!r} in: {line}")
        key, value = field.split("=", 1)
        try:
            params[key.lower()] = number(value)
        except ValueError:
            raise NetlistError(f"parameter {key} is not a number in: {line}") from None
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"MOS line without {key}: {line}")
    if params.get("m", 1) != 1 or params.get("mult", 1) != 1:
        raise NetlistError(f"already multiplied: {line}")
    return fields[0], fields[1:5], fields[5], params


def merge(text):
    lines = logical_lines(text)
    groups = OrderedDict()
    out = []
    for line in lines:
        mos = parse_mos(line)
        if mos is None:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = mos
        key = (model, params["w"], params["l"], gate, bulk, frozenset((drain, source)))
        if key not in groups:
            groups[key] = (len(out), name, drain, source, model, gate, bulk, [])
            out.append(None)
        kept_drain = groups[key][2]
        turned = dict(params)
        if drain != kept_drain:
            turned["ad"], turned["as"] = params.get("as", 0.0), params.get("ad", 0.0)
            turned["pd"], turned["ps"] = params.get("ps", 0.0), params.get("pd", 0.0)
        groups[key][7].append(turned)
    for key, (index, name, drain, source, model, gate, bulk, fingers) in groups.items():
        count = len(fingers)
        values = [f"w={key[1]:g}", f"l={key[2]:g}"]
        for field in JUNCTION:
            values.append(f"{field}={sum(f.get(field, 0.0) for f in fingers) / count:.6g}")
        values += [f"mult={count}", f"m={count}"]
        out[index] = " ".join([name, drain, gate, source, bulk, model] + values)
    return "\n".join(out) + "\n", len(groups)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: merge_parallel.py EXTRACTED.spice MERGED.spice")
    try:
        with open(argv[1]) as source:
            text = source.read()
        merged, kept = merge(text)
    except (OSError, NetlistError) as error:
        raise SystemExit(f"merge_parallel: {error}")
    if kept == 0:
        raise SystemExit(f"merge_parallel: no MOS device in {argv[1]}")
    with open(argv[2], "w") as sink:
        sink.write(merged.replace(" extracted by Magic", " extracted by Magic, parallel fingers merged by tools/merge_parallel.py", 1))
    print(f"merge_parallel: {kept} MOS devices written to {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
