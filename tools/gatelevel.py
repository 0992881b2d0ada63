#!/usr/bin/env python3
"""SPICE netlist of a routed block from its gate-level Verilog and SPEF.

Each cell instance calls the kit's own SPICE subcircuit, with VPWR and VPB
on vdd and VGND and VNB on vss, and each net gets its total routed
capacitance from the SPEF as one capacitor to vss. Only the subcircuits
that the block uses are copied from the kit's library.
"""

import argparse
import re
import sys
from pathlib import Path

SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
HEADER = re.compile(r"module\s+(\w+)\s*\(([^()]*)\)", re.S)
DECLARATION = re.compile(r"(input|output|wire)\s+(?:\[(\d+):(\d+)\]\s*)?(\\\S+|\w+)", re.S)
INSTANCE = re.compile(r"(sky130_\w+)\s+(\\\S+|\w+)\s*\((.*)\)", re.S)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(\\\S+\s|[\w\[\]]+)?\s*\)", re.S)
SPEF_UNITS = {"PF": 1e-12, "FF": 1e-15}


class NetlistError(Exception):
    pass


def plain(name):
    """A Verilog or SPEF name without its escapes."""
    return name.replace("\\", "").strip()


def parse_verilog(text):
    """Module name, port bits with their direction, and instances of one flat module."""
    text = re.sub(r"//[^\n]*", "", text)
    *statements, last = [s.strip() for s in text.split(";")]
    if last != "endmodule":
        raise NetlistError("the netlist does not end with endmodule")
    header = HEADER.fullmatch(statements[0]) if statements else None
    if not header:
        raise NetlistError("no module header")
    name = header.group(1)
    ports, nets, instances = {}, set(), []
    for statement in statements[1:]:
        match = DECLARATION.fullmatch(statement)
        if match:
            kind, msb, lsb, base = match.groups()
            base = plain(base)
            bits = [base] if msb is None else [f"{base}[{i}]" for i in range(int(lsb), int(msb) + 1)]
            nets.update(bits)
            if kind != "wire":
                ports.update((bit, kind) for bit in bits)
            continue
        match = INSTANCE.fullmatch(statement)
        if not match:
            raise NetlistError(f"garbled statement: {statement[:60]!r}")
        cell, instance, body = match.groups()
        pins = {}
        for part in (p.strip() for p in body.split(",")):
            connection = CONNECTION.fullmatch(part)
            if not connection:
                raise NetlistError(f"{plain(instance)}: garbled connection {part!r}")
            if connection.group(2):
                pins[connection.group(1)] = plain(connection.group(2))
        instances.append((cell, plain(instance), pins))
    return name, ports, nets, instances


def parse_spef(text):
    """Total capacitance in farads of each net of a SPEF file."""
    unit, names, totals = None, {}, {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["*C_UNIT"]:
            if len(fields) != 3 or fields[2].upper() not in SPEF_UNITS:
                raise NetlistError(f"SPEF: unknown capacitance unit in {line!r}")
            unit = float(fields[1]) * SPEF_UNITS[fields[2].upper()]
        elif len(fields) == 2 and re.fullmatch(r"\*\d+", fields[0]) and not totals:
            names[fields[0]] = plain(fields[1])
        elif fields[:1] == ["*D_NET"]:
            if unit is None or len(fields) != 3:
                raise NetlistError(f"SPEF: garbled net line {line!r}")
            totals[names.get(fields[1], plain(fields[1]))] = float(fields[2]) * unit
    if unit is None:
        raise NetlistError("SPEF: no *C_UNIT line")
    return totals


def kit_subcircuits(text):
    cells, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            current = words[1]
            cells[current] = {"pins": words[2:], "lines": [line]}
        elif current:
            cells[current]["lines"].append(line)
            if words[:1] == [".ends"]:
                current = None
    return cells


def node(net, ports):
    # a port bit such as latched[3] becomes latched3, any other net keeps word characters only
    match = re.fullmatch(r"(\w+)\[(\d+)\]", net)
    if net in ports and match:
        return match.group(1) + match.group(2)
    return re.sub(r"\W", "_", net)


def write(verilog, spef, kit, order):
    name, ports, nets, instances = parse_verilog(verilog)
    totals = parse_spef(spef)
    cells = kit_subcircuits(kit)

    nodes = {}
    for net in nets:
        spice = node(net, ports)
        if spice in nodes.values() or spice in SUPPLY_PINS.values():
            raise NetlistError(f"net {net} collides with another as {spice}")
        nodes[net] = spice
    expected = sorted(nodes[bit] for bit in ports) + ["vdd", "vss"]
    if sorted(order) != sorted(expected):
        raise NetlistError(f"ports {' '.join(order)} are not those of {name}: {' '.join(expected)}")

    lines = [f".subckt {name} {' '.join(order)}"]
    used = []
    for cell, instance, pins in instances:
        if cell not in cells:
            raise NetlistError(f"{instance}: cell {cell} is not in the kit's SPICE library")
        if cell not in used:
            used.append(cell)
        unknown = set(pins) - set(cells[cell]["pins"])
        if unknown:
            raise NetlistError(f"{instance}: {cell} has no pin {' '.join(sorted(unknown))}")
        label = re.sub(r"\W", "_", instance)
        terminals = []
        for pin in cells[cell]["pins"]:
            if pin in SUPPLY_PINS:
                terminals.append(SUPPLY_PINS[pin])
            elif pin in pins:
                if pins[pin] not in nodes:
                    raise NetlistError(f"{instance}: net {pins[pin]} is not declared")
                terminals.append(nodes[pins[pin]])
            else:
                terminals.append(f"{label}_{pin.lower()}_open")
        lines.append(f"x{label} {' '.join(terminals)} {cell}")

    lines.append("* routed wire capacitance")
    for index, (net, farads) in enumerate(sorted(totals.items())):
        if net not in nodes:
            raise NetlistError(f"SPEF net {net} is not in the netlist")
        if farads > 0:
            lines.append(f"cw{index} {nodes[net]} vss {farads:.4g}")
    lines.append(f".ends {name}")

    for cell in used:
        lines += [""] + cells[cell]["lines"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("verilog", type=Path)
    parser.add_argument("spef", type=Path)
    parser.add_argument("spice", type=Path, help="the netlist to write")
    parser.add_argument("--kit", type=Path, required=True, help="the kit's SPICE library of the cells")
    parser.add_argument("--ports", required=True, help="subcircuit ports in order, vdd and vss among them")
    args = parser.parse_args(argv)
    try:
        text = write(args.verilog.read_text(), args.spef.read_text(), args.kit.read_text(), args.ports.split())
    except (NetlistError, OSError) as error:
        print(f"gatelevel: {error}", file=sys.stderr)
        return 1
    args.spice.parent.mkdir(parents=True, exist_ok=True)
    args.spice.write_text(f"* {args.verilog} as the kit's standard cells, with routed wire loads\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
