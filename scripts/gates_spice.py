"""A module of a yosys gate-level netlist as a SPICE subcircuit of the kit's standard cells.

    python3 scripts/gates_spice.py NETLIST MODULE SUBCKT OUT [--kit SPICE]
"""
import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from waitune_meas.netlist import NetlistError, read_subckts  # noqa: E402

SUPPLIES = {"vpwr": "vdd", "vpb": "vdd", "vgnd": "vss", "vnb": "vss"}
IDENTIFIER = r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*"
NET = re.compile(rf"^({IDENTIFIER})\s*(?:\[(\d+)\])?$")


class GateNetlistError(NetlistError):
    pass


# VERILOG

def statements(text):
    """The netlist's statements up to each ';', comments dropped; endmodule stands alone."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\bendmodule\b", "endmodule;", text)
    parts = [" ".join(part.split()) for part in text.split(";")]
    if parts[-1]:
        raise GateNetlistError(f"text after the last statement: {parts[-1][:60]!r}")
    return [part for part in parts[:-1] if part]


def net_name(text):
    """SPICE node of a Verilog net or bit: count[3] becomes count_3."""
    match = NET.match(text.strip())
    if not match:
        raise GateNetlistError(f"unsupported connection {text.strip()!r}")
    name = match.group(1).lstrip("\\").lower()
    return name if match.group(2) is None else f"{name}_{match.group(2)}"


def declared_nets(kind, body):
    """Nets of an input, output or wire declaration by name, their bits spelled out."""
    match = re.fullmatch(rf"{kind}\s*(?:\[(\d+):(\d+)\])?\s*(.+)", body)
    if not match:
        raise GateNetlistError(f"unreadable declaration {body!r}")
    names = [net_name(name) for name in match.group(3).split(",")]
    if match.group(1) is None:
        return {name: [name] for name in names}
    high, low = int(match.group(1)), int(match.group(2))
    step = -1 if high >= low else 1
    return {name: [f"{name}_{bit}" for bit in range(high, low + step, step)] for name in names}


def read_module(text, module):
    """Ports, cell instances and assignments of one module."""
    found = None
    for statement in statements(text):
        if found is None:
            match = re.fullmatch(rf"module\s+{re.escape(module)}\s*\((.*)\)", statement)
            if match:
                header = [net_name(port) for port in match.group(1).split(",")]
                found = {"ports": {}, "cells": [], "assigns": []}
            continue
        if statement == "endmodule":
            break
        keyword = statement.split()[0]
        if keyword in ("input", "output"):
            found["ports"].update(declared_nets(keyword, statement))
        elif keyword == "wire":
            declared_nets("wire", statement)
        elif keyword == "assign":
            match = re.fullmatch(r"assign\s+(.+?)\s*=\s*(.+)", statement)
            if not match:
                raise GateNetlistError(f"unreadable assignment {statement!r}")
            found["assigns"].append((net_name(match.group(1)), net_name(match.group(2))))
        else:
            match = re.fullmatch(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", statement)
            if not match:
                raise GateNetlistError(f"unreadable statement {statement[:80]!r}")
            pins = {}
            for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", match.group(3)):
                if not net.strip():
                    raise GateNetlistError(f"{match.group(2)}: pin {pin} left open")
                pins[pin.lower()] = net_name(net)
            found["cells"].append((match.group(1).lower(), match.group(2).lstrip("\\"), pins))
    else:
        if found is None:
            raise GateNetlistError(f"no module {module} in the netlist")
        raise GateNetlistError(f"module {module} has no endmodule")
    if not header or sorted(header) != sorted(found["ports"]):
        raise GateNetlistError(f"module {module}: header ports {header} against declared "
                               f"{sorted(found['ports'])}")
    found["ports"] = [bit for port in header for bit in found["ports"][port]]
    if not found["cells"]:
        raise GateNetlistError(f"module {module} has no cells")
    return found


# SPICE

def joined_nets(ports, assigns):
    """Every net's node once assignments are merged, ports keeping their own names. Two ports
    joined by an assignment keep both names, tied by a 0 V source."""
    node = {}

    def find(net):
        while node.get(net, net) != net:
            net = node[net]
        return net

    ties = []
    for left, right in assigns:
        a, b = find(left), find(right)
        if a == b:
            continue
        if a in ports and b in ports:
            ties.append((left, right))
            continue
        if a in ports:
            node[b] = a
        else:
            node[a] = b
    return find, ties


def subckt_text(module, name, kit_cells, source):
    find, ties = joined_nets(module["ports"], module["assigns"])
    lines = [f"* Generated by scripts/gates_spice.py from {source}; do not edit.",
             f".subckt {name} {' '.join(module['ports'])} vdd vss"]
    for cell, instance, pins in module["cells"]:
        if cell not in kit_cells:
            raise GateNetlistError(f"{instance}: {cell} is no cell of the kit's SPICE")
        nodes = []
        for port in kit_cells[cell].ports:
            if port in SUPPLIES:
                nodes.append(SUPPLIES[port])
            elif port in pins:
                nodes.append(find(pins.pop(port)))
            else:
                raise GateNetlistError(f"{instance}: pin {port} of {cell} is not connected")
        if pins:
            raise GateNetlistError(f"{instance}: {cell} has no pin {', '.join(pins)}")
        label = re.sub(r"\W", "", instance) or "cell"
        lines.append(f"x{label} {' '.join(nodes)} {cell}")
    for left, right in ties:
        lines.append(f"v{left} {left} {right} 0")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("module")
    parser.add_argument("subckt")
    parser.add_argument("out")
    parser.add_argument("--kit", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"),
        "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    parser.add_argument("--source", help="what the first line names as the source")
    args = parser.parse_args(argv)
    try:
        netlist = Path(args.netlist).read_text()
        kit = read_subckts(Path(args.kit).read_text())
        module = read_module(netlist, args.module)
        source = args.source or f"module {args.module} of {args.netlist}"
        text = subckt_text(module, args.subckt.lower(), kit, source)
    except (OSError, NetlistError) as err:
        print(f"gates_spice: {err}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
