#!/usr/bin/env python3
"""Types out the flow's gate-level netlist of dac_registers as a SPICE subcircuit on the kit's cells."""

import argparse
import os
import re
import sys
from pathlib import Path

CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLIES = {"VPWR": "dvdd", "VPB": "dvdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"0": "vss", "1": "dvdd"}
# subcircuit port order, that of rtl/dac_registers.sv
PORTS = ["clk", "rst_n", "code_in", "code_load", "trim_in", "trim_select", "trim_load", "offset_in", "offset_load",
         "code", "trim1", "trim2", "trim3", "trim4", "trim5", "trim6", "trim7", "offset"]
# physical-only cells carry no logic and only load the supplies
PHYSICAL = re.compile(r"sky130_(fd|ef)_sc_hd__(fill|tapvpwrvgnd|decap|fakediode|diode)")

DECLARATION = re.compile(r"^\s*(input|output|wire)\s+(?:wire\s+)?(?:\[(\d+):(\d+)\]\s*)?([^;]+);", re.M)
INSTANCE = re.compile(r"^\s*(sky130_\w+)\s+(\S+)\s*\((.*?)\)\s*;", re.M | re.S)
PIN = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
ASSIGN = re.compile(r"^\s*assign\s+(.+?)\s*=\s*(.+?)\s*;", re.M)
CONSTANT = re.compile(r"^\d*'[bh]([01])$")


class NetlistError(ValueError):
    """The gate-level netlist holds something this script can't type out."""


def node(name):
    """A Verilog bit (\\code[3] , code[3], clk) as a SPICE node name (code3 for ports, code_3 for wires)."""
    name = name.strip()
    constant = CONSTANT.match(name)
    if constant:
        return CONSTANTS[constant[1]]
    if name.startswith("\\"):
        name = name[1:].strip()
    match = re.fullmatch(r"([A-Za-z_][\w$.]*)(?:\[(\d+)\])?", name)
    if not match:
        raise NetlistError(f"cannot read the net '{name}'")
    base, bit = match[1], match[2]
    base = base.replace("$", "_").replace(".", "_")
    return base if bit is None else f"{base}_{bit}"


def instance_name(name):
    """An escaped Verilog instance name (\\code[0]$_DFFE_PN0P_) as a SPICE name."""
    return re.sub(r"\W", "_", name.lstrip("\\")).strip("_")


def strip_comments(text):
    """The text without comments and attributes."""
    return re.sub(r"//[^\n]*|/\*.*?\*/|\(\*.*?\*\)", "", text, flags=re.S)


def read_module(text, top):
    """(ports in order, {port: width}, [(cell, instance, {pin: net})], {net: net}) of the top module."""
    text = strip_comments(text)
    module = re.search(rf"\bmodule\s+{re.escape(top)}\s*\((.*?)\)\s*;(.*?)\bendmodule", text, re.S)
    if not module:
        raise NetlistError(f"no module {top} in the netlist")
    body = module[2]
    directions = {}
    for kind, high, low, names in DECLARATION.findall(body):
        if kind == "wire":
            continue
        width = (int(high), int(low)) if high else None
        for name in names.split(","):
            directions[name.strip().lstrip("\\").strip()] = (kind, width)
    instances = []
    for cell, instance, pins in INSTANCE.findall(body):
        connections = {pin: net for pin, net in PIN.findall(pins)}
        if not connections and not PHYSICAL.match(cell):
            raise NetlistError(f"instance {instance} of {cell} has no pins that could be read")
        instances.append((cell, instance, connections))
    assigns = {}
    for left, right in ASSIGN.findall(body):
        if "{" in left or "{" in right:
            raise NetlistError(f"a concatenation in 'assign {left} = {right}' is not typed out")
        assigns[node(left)] = node(right)
    if not instances:
        raise NetlistError(f"module {top} holds no cell")
    return directions, instances, assigns


def port_bits(name, width):
    if width is None:
        return [name]
    high, low = width
    step = -1 if high >= low else 1
    return [f"{name}[{bit}]" for bit in range(high, low + step, step)]


def cell_subcircuits(library, cells):
    """The .subckt blocks of the named cells, and each cell's pin order."""
    text = library.read_text()
    blocks, pins = [], {}
    for cell in sorted(cells):
        match = re.search(rf"^\.subckt {re.escape(cell)} (.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise NetlistError(f"{cell} is not in {library}")
        pins[cell] = match[1].split()
        blocks.append(match[0])
    return blocks, pins


def type_out(verilog, library, top, port_order):
    directions, instances, assigns = read_module(verilog.read_text(), top)
    missing = [name for name in port_order if name not in directions]
    if missing:
        raise NetlistError(f"module {top} lacks the ports {missing}")

    def resolved(name):
        seen = set()
        while name in assigns and name not in seen:
            seen.add(name)
            name = assigns[name]
        return name

    ports = []
    for name in port_order:
        ports += [node(bit) for bit in port_bits(name, directions[name][1])]
    logic = [(cell, instance, pins) for cell, instance, pins in instances if not PHYSICAL.match(cell)]
    blocks, orders = cell_subcircuits(library, {cell for cell, _, _ in logic})

    lines = [f".subckt {top} dvdd vss " + " ".join(ports)]
    for cell, instance, connections in logic:
        nets = []
        for pin in orders[cell]:
            if pin in SUPPLIES:
                nets.append(SUPPLIES[pin])
            elif pin in connections:
                nets.append(resolved(node(connections[pin])) if connections[pin] else f"open_{instance_name(instance)}_{pin}")
            else:
                nets.append(f"open_{instance_name(instance)}_{pin}")
        lines.append(f"x{instance_name(instance)} " + " ".join(nets) + f" {cell}")

    # outputs that the netlist drives through an assign alone
    for port in ports:
        source = resolved(port)
        if source != port:
            lines.append(f"rassign_{port} {source} {port} 1m")
    lines.append(f".ends {top}")
    return blocks, lines, len(logic)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--top", default="dac_registers")
    parser.add_argument("--ports", default=" ".join(PORTS))
    arguments = parser.parse_args(argv)
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / CELL_LIBRARY
    try:
        if not arguments.verilog.is_file():
            raise NetlistError(f"{arguments.verilog} does not exist")
        if not library.is_file():
            raise NetlistError(f"{library} does not exist")
        blocks, lines, count = type_out(arguments.verilog, library, arguments.top, arguments.ports.split())
    except NetlistError as error:
        sys.exit(f"gate_netlist: {error}")
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text("\n".join([f"* {arguments.top} on sky130_fd_sc_hd, typed out by benches/gate_netlist.py "
                                           f"from {arguments.verilog.name}", "", *blocks, "", *lines]) + "\n")
    print(f"gate_netlist: {count} cells into {arguments.output}")


if __name__ == "__main__":
    main()
