#!/usr/bin/env python3
# Gate netlist to SPICE

import argparse
import json
import os
import re
import sys
from collections import Counter
from pathlib import Path

SUPPLIES = {"VGND": "vss", "VNB": "vss", "VPWR": "vdd", "VPB": "vdd"}
CELL_PREFIX = "sky130_fd_sc_hd__"
TIE_CELL = "sky130_fd_sc_hd__conb_1"


class NetlistError(Exception):
    pass


def bus(name, width):
    return [f"{name}_{bit}" for bit in range(width - 1, -1, -1)]


def weight_ports(prefix=""):
    return [f"{prefix}i_sign", *bus(f"{prefix}i_mag", 4), f"{prefix}q_sign", *bus(f"{prefix}q_mag", 4)]


# Subcircuit ports of each top, in the order of its RTL
INTERFACES = {
    "bilrot_ctrl": ["clk", "rst_n", "load", *bus("phase", 5), *weight_ports()],
    "bilrot_dual_ctrl": ["clk", "rst_n", "load_a", *bus("phase_a", 5), "load_b", *bus("phase_b", 5),
                         *weight_ports("a_"), *weight_ports("b_")],
}


def kit_cells_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    path = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise NetlistError(f"kit cell netlist {path} is missing")
    return path


def read_pin_orders(path):
    """Return {cell: [pins]} from the .subckt lines of a SPICE library."""
    orders = {}
    current = None
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if current is not None and line.startswith("+"):
            orders[current].extend(line[1:].split())
            continue
        current = None
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            current = fields[1]
            orders[current] = fields[2:]
    if not orders:
        raise NetlistError(f"no .subckt lines found in {path}")
    return orders


def spice_name(name):
    name = re.sub(r"\[(\d+)\]", r"_\1", name.lstrip("\\"))
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def port_nets(module, interface):
    """Map each port bit to its SPICE port name, whether buses were split or not.

    The ports, in the order the RTL declares them, must be the interface's.
    """
    names = {}
    order = []
    for port, info in module["ports"].items():
        bits = info["bits"]
        if len(bits) == 1:
            labels = [spice_name(port)]
        else:
            offset = info.get("offset", 0)
            indices = [offset + i for i in range(len(bits))]
            if info.get("upto"):
                indices.reverse()
            labels = [f"{spice_name(port)}_{i}" for i in indices]
        # Yosys lists a bus's bits from the right end of its declaration
        order += labels[::-1]
        for bit, label in zip(bits, labels):
            if isinstance(bit, str):
                raise NetlistError(f"port {label} is tied to constant {bit!r}, it needs a driver cell")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {label} share one net, it needs a buffer")
            names[bit] = label
    found = sorted(names.values())
    if found != sorted(interface):
        missing = sorted(set(interface) - set(found))
        extra = sorted(set(found) - set(interface))
        raise NetlistError(f"port list differs from the interface, missing {missing}, extra {extra}")
    if order != interface:
        first = next(index for index, (got, want) in enumerate(zip(order, interface)) if got != want)
        raise NetlistError(f"port {first + 1} is {order[first]}, the interface puts {interface[first]} there")
    return names


def internal_nets(module, taken):
    names = {}
    used = set(taken.values()) | {"vdd", "vss"}
    for netname, info in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        if info.get("hide_name"):
            continue
        for i, bit in enumerate(info["bits"]):
            if isinstance(bit, str) or bit in taken or bit in names:
                continue
            label = spice_name(netname if len(info["bits"]) == 1 else f"{netname}_{i}")
            if label in used:
                continue
            names[bit] = label
            used.add(label)
    return names


def pin_directions(design, cell):
    directions = cell.get("port_directions")
    if directions:
        return directions
    library = design["modules"].get(cell["type"], {}).get("ports", {})
    return {pin: info["direction"] for pin, info in library.items()}


def convert(design, pin_orders, top="bilrot_ctrl"):
    if top not in INTERFACES:
        raise NetlistError(f"no interface is known for {top}")
    if top not in design.get("modules", {}):
        raise NetlistError(f"module {top} is not in the netlist")
    module = design["modules"][top]
    ports = port_nets(module, INTERFACES[top])
    nets = dict(ports)
    nets.update(internal_nets(module, ports))

    def net(bit):
        if isinstance(bit, str):
            raise NetlistError(f"constant {bit!r} on a cell pin, map it with {TIE_CELL}")
        if bit not in nets:
            nets[bit] = f"n{bit}"
        return nets[bit]

    # Write one instance per kit cell
    lines = []
    counts = Counter()
    drivers = Counter()
    loads = set()
    for index, (name, cell) in enumerate(module["cells"].items(), start=1):
        kind = cell["type"]
        if not kind.startswith(CELL_PREFIX):
            raise NetlistError(f"cell {name} is {kind}, not a kit cell")
        if kind not in pin_orders:
            raise NetlistError(f"cell {name} is {kind}, which has no SPICE subcircuit in the kit")
        connections = cell["connections"]
        directions = pin_directions(design, cell)
        unknown = sorted(set(connections) - set(pin_orders[kind]))
        if unknown:
            raise NetlistError(f"cell {name} ({kind}) has pins {unknown} that the kit subcircuit lacks")

        nodes = []
        for pin in pin_orders[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            direction = directions.get(pin)
            if direction not in ("input", "output"):
                raise NetlistError(f"cell {name} ({kind}) pin {pin} has no known direction")
            if pin not in connections:
                if direction == "input":
                    raise NetlistError(f"cell {name} ({kind}) input {pin} is not connected")
                nodes.append(f"nc_u{index}_{pin}")
                continue
            bits = connections[pin]
            if len(bits) != 1:
                raise NetlistError(f"cell {name} pin {pin} has {len(bits)} bits")
            nodes.append(net(bits[0]))
            if direction == "output":
                drivers[bits[0]] += 1
            else:
                loads.add(bits[0])
        lines.append(f"Xu{index} {' '.join(nodes)} {kind}")
        counts[kind] += 1

    # Check drivers of outputs and internal nets
    inputs = {bit for port, info in module["ports"].items() if info["direction"] == "input" for bit in info["bits"]}
    outputs = {bit for port, info in module["ports"].items() if info["direction"] == "output" for bit in info["bits"]}
    for bit in sorted(outputs | loads):
        expected = 0 if bit in inputs else 1
        if drivers[bit] != expected:
            raise NetlistError(f"net {nets.get(bit, bit)} has {drivers[bit]} drivers, expected {expected}")
    return lines, counts


def main():
    parser = argparse.ArgumentParser(description="Write the synthesised control logic as a SPICE subcircuit of kit cells.")
    parser.add_argument("--top", default="bilrot_ctrl", choices=sorted(INTERFACES), help="top module")
    parser.add_argument("json", type=Path, help="Yosys JSON netlist")
    parser.add_argument("spice", type=Path, help="SPICE file to write")
    args = parser.parse_args()

    try:
        pin_orders = read_pin_orders(kit_cells_path())
        design = json.loads(args.json.read_text())
        lines, counts = convert(design, pin_orders, args.top)
    except (NetlistError, OSError, json.JSONDecodeError, KeyError) as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        return 1

    total = sum(counts.values())
    text = [
        f"* Generated by scripts/netlist_spice.py from the Yosys netlist of rtl/{args.top}.sv. Do not edit.",
        "* Kit cells come from sky130_fd_sc_hd and are not included here.",
        f"* {total} cells",
        "",
        f".subckt {args.top} {' '.join(INTERFACES[args.top])} vdd vss",
        *lines,
        f".ends {args.top}",
        "",
    ]
    args.spice.parent.mkdir(parents=True, exist_ok=True)
    args.spice.write_text("\n".join(text))

    for kind, count in sorted(counts.items()):
        print(f"netlist_spice: {count:3d} {kind}")
    print(f"netlist_spice: wrote {args.spice} with {total} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
