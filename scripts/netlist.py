#!/usr/bin/env python3
"""Yosys JSON to SPICE netlist of kit standard cells."""

import argparse
import json
import os
import re
import sys

SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
SUPPLY_PORTS = ["VDD", "VSS"]


class NetlistError(Exception):
    pass


def default_kit():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                        "sky130_fd_sc_hd.spice")


def read_kit_pins(path):
    """Return the pin order of every .subckt in a SPICE file, continuation lines included."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read the kit netlist {path}: {error}") from error

    # join continuation lines
    text = re.sub(r"\n\+", " ", text)

    pins = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise NetlistError(f"no .subckt found in the kit netlist {path}")
    return pins


def read_design(path):
    try:
        with open(path) as handle:
            design = json.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not valid JSON: {error}") from error
    if not isinstance(design, dict) or not isinstance(design.get("modules"), dict):
        raise NetlistError(f"{path} has no modules, so it is not a Yosys JSON netlist")
    return design


def find_top(design, name=None):
    modules = design["modules"]
    if name is not None:
        if name not in modules:
            raise NetlistError(f"module {name} is not in the netlist")
        return name, modules[name]
    tops = [key for key, module in modules.items()
            if int(str(module.get("attributes", {}).get("top", "0")), 2) == 1]
    if len(tops) != 1:
        raise NetlistError(f"expected one top module, found {len(tops)}")
    return tops[0], modules[tops[0]]


def spice_name(name):
    """Make a SPICE-safe node or instance name."""
    cleaned = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
    if not cleaned:
        raise NetlistError(f"name {name!r} has no usable characters")
    return cleaned


def name_nets(module, port_order):
    """Map every bit number to a node name, ports first."""
    nets = {}
    ports = module.get("ports", {})
    for port in port_order:
        bits = ports[port]["bits"]
        if len(bits) != 1:
            raise NetlistError(f"port {port} is {len(bits)} bits wide, only single bits are supported")
        bit = bits[0]
        if isinstance(bit, str):
            raise NetlistError(f"port {port} is tied to constant {bit!r}")
        if bit in nets:
            raise NetlistError(f"ports {nets[bit]} and {port} share one net")
        nets[bit] = port

    taken = set(nets.values()) | set(SUPPLY_PORTS)
    for net_name, net in module.get("netnames", {}).items():
        if net.get("hide_name", 1):
            continue
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in nets:
                continue
            candidate = spice_name(net_name if len(bits) == 1 else f"{net_name}_{index}")
            if candidate in taken:
                candidate = f"{candidate}_n{bit}"
            nets[bit] = candidate
            taken.add(candidate)
    return nets, taken


def build_netlist(design, kit_pins, top=None, port_order=None, source="a Yosys JSON netlist"):
    top_name, module = find_top(design, top)
    ports = module.get("ports", {})
    if port_order is None:
        port_order = list(ports)
    if sorted(port_order) != sorted(ports):
        raise NetlistError(f"ports {sorted(port_order)} do not match the module's {sorted(ports)}")

    nets, taken = name_nets(module, port_order)

    # write one instance a cell
    lines = []
    instance_names = set()
    for number, (cell_name, cell) in enumerate(module.get("cells", {}).items(), start=1):
        cell_type = cell.get("type", "")
        if cell_type not in kit_pins:
            raise NetlistError(f"cell {cell_name} is a {cell_type}, which the kit netlist does not have")
        connections = cell.get("connections", {})
        order = kit_pins[cell_type]

        extra = set(connections) - set(order)
        if extra:
            raise NetlistError(f"cell {cell_name} ({cell_type}) connects pins {sorted(extra)} "
                               "that the kit cell does not have")

        nodes = []
        for pin in order:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            bits = connections.get(pin)
            if not bits:
                raise NetlistError(f"pin {pin} of cell {cell_name} ({cell_type}) is unconnected")
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of cell {cell_name} is {len(bits)} bits wide")
            bit = bits[0]
            if isinstance(bit, str):
                raise NetlistError(f"pin {pin} of cell {cell_name} is tied to constant {bit!r}, "
                                   "map constants to tie cells first")
            if bit not in nets:
                nets[bit] = f"n{bit}"
                if nets[bit] in taken:
                    raise NetlistError(f"net name n{bit} collides with a named net")
                taken.add(nets[bit])
            nodes.append(nets[bit])

        instance = "X" + (spice_name(cell_name) if not cell.get("hide_name", 1) else str(number))
        if instance in instance_names:
            instance = f"{instance}_{number}"
        instance_names.add(instance)
        lines.append(" ".join([instance] + nodes + [cell_type]))

    if not lines:
        raise NetlistError(f"module {top_name} has no cells")

    header = [
        f"* {top_name}, generated by scripts/netlist.py from {source}, do not edit",
        f".subckt {top_name} " + " ".join(SUPPLY_PORTS + list(port_order)),
    ]
    return "\n".join(header + lines + [f".ends {top_name}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="Yosys JSON netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--kit", default=default_kit(), help="kit standard-cell SPICE netlist")
    parser.add_argument("--top", help="top module (default: the one marked top)")
    parser.add_argument("--ports", nargs="+", help="subcircuit port order after VDD and VSS")
    args = parser.parse_args(argv)

    try:
        print(f"netlist: reading {args.json}")
        design = read_design(args.json)
        kit_pins = read_kit_pins(args.kit)
        print(f"netlist: {len(kit_pins)} kit cells in {args.kit}")
        text = build_netlist(design, kit_pins, args.top, args.ports, source=args.json)
    except NetlistError as error:
        print(f"netlist: error: {error}", file=sys.stderr)
        return 1

    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write(text)
    count = sum(1 for line in text.splitlines() if line.startswith("X"))
    print(f"netlist: wrote {count} cells to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
