#!/usr/bin/env python3
"""Add estimated wire capacitance to an xschem netlist of a leaf cell.

Every net gets 1 fF plus 0.5 fF for each device terminal on it, to the
ground port, and a cell's .wires file (lines "NET FEMTOFARADS") adds its
long routes on top. The result is only for simulation, so LVS never sees
these capacitors.
"""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

BASE_FF = 1.0
PER_TERMINAL_FF = 0.5


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def terminals(line):
    tokens = line.split()
    nodes = []
    for token in tokens[1:]:
        if "=" in token:
            break
        nodes.append(token)
    # the last positional token is the model or subcircuit name
    return nodes[:-1]


def parse(text):
    ports = None
    counts = Counter()
    for line in logical_lines(text):
        stripped = line.strip()
        match = re.match(r"^\**\.subckt\s+(\S+)\s+(.*)$", stripped, re.IGNORECASE)
        if match:
            ports = match.group(2).split()
            continue
        if stripped[:1].upper() in ("X", "M", "C", "R"):
            counts.update(terminals(stripped))
    if ports is None:
        raise SystemExit("wireload: no subckt line found")
    return ports, counts


def read_extra(path):
    extra = {}
    if path is None or not path.exists():
        return extra
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise SystemExit(f"wireload: {path}:{number}: expected 'NET FEMTOFARADS'")
        extra[fields[0]] = float(fields[1])
    return extra


def annotate(text, ground, extra):
    ports, counts = parse(text)
    if ground not in ports:
        raise SystemExit(f"wireload: ground port {ground} is not a port")
    unknown = sorted(set(extra) - set(counts))
    if unknown:
        raise SystemExit(f"wireload: nets in the wires file not in the netlist: {' '.join(unknown)}")
    supplies = {ground, "vdd"}
    added = ["* estimated wire loads, simulation only"]
    for net in sorted(counts):
        if net in supplies:
            continue
        femto = BASE_FF + PER_TERMINAL_FF * counts[net] + extra.get(net, 0.0)
        added.append(f"cwire_{net} {net} {ground} {femto:g}f")
    lines = text.splitlines()
    for index in range(len(lines) - 1, -1, -1):
        if re.match(r"^\**\.ends", lines[index].strip(), re.IGNORECASE):
            return "\n".join(lines[:index] + added + lines[index:]) + "\n"
    raise SystemExit("wireload: no ends line found")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--wires", type=Path)
    parser.add_argument("--ground", default="vss")
    args = parser.parse_args(argv)
    text = args.netlist.read_text()
    args.output.write_text(annotate(text, args.ground, read_extra(args.wires)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
