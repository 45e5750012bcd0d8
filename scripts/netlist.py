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


def collect_cells(design, kit_pins, top=None, port_order=None):
    """The top module's name, its ports with their directions, and its cells as (instance, type, pins, nodes)."""
    top_name, module = find_top(design, top)
    ports = module.get("ports", {})
    if port_order is None:
        port_order = list(ports)
    if sorted(port_order) != sorted(ports):
        raise NetlistError(f"ports {sorted(port_order)} do not match the module's {sorted(ports)}")
    directions = {port: ports[port].get("direction", "") for port in port_order}
    if bad := [port for port, direction in directions.items() if direction not in ("input", "output")]:
        raise NetlistError(f"ports {bad} are neither inputs nor outputs")

    nets, taken = name_nets(module, port_order)

    cells = []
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
        cells.append((instance, cell_type, order, nodes))

    if not cells:
        raise NetlistError(f"module {top_name} has no cells")
    return top_name, directions, cells


def split_ports(directions):
    """The input ports and the output ports, each in port order."""
    return ([port for port, direction in directions.items() if direction == "input"],
            [port for port, direction in directions.items() if direction == "output"])


def inner_name(port):
    return f"{port}_core"


def port_buffers(directions, buffer, kit_pins):
    """A kit buffer between each port and the logic, in the order of the ports."""
    if buffer not in kit_pins:
        raise NetlistError(f"buffer {buffer} is not a kit cell")
    order = kit_pins[buffer]
    if [pin for pin in order if pin not in SUPPLY_PINS] != ["A", "X"]:
        raise NetlistError(f"buffer {buffer} has pins {order}, not A and X")
    lines = []
    for port, direction in directions.items():
        ends = {"A": port, "X": inner_name(port)} if direction == "input" else {"A": inner_name(port), "X": port}
        nodes = [SUPPLY_PINS[pin] if pin in SUPPLY_PINS else ends[pin] for pin in order]
        lines.append(" ".join([f"Xbuffer_{port}"] + nodes + [buffer]))
    return lines


def buffered(cells, directions):
    """The cells with every port net renamed to the logic side of its buffer."""
    rename = {port: inner_name(port) for port in directions}
    return [(instance, cell_type, pins, [rename.get(node, node) for node in nodes])
            for instance, cell_type, pins, nodes in cells]


def header(top_name, directions, source, form):
    return [f"* {top_name}{form}, generated by scripts/netlist.py from {source}, do not edit",
            f".subckt {top_name} " + " ".join(SUPPLY_PORTS + list(directions))]


def build_netlist(design, kit_pins, top=None, port_order=None, source="a Yosys JSON netlist", buffer=None):
    """The module as a SPICE subcircuit of kit cells, with a kit buffer on each port if one is named."""
    top_name, directions, cells = collect_cells(design, kit_pins, top, port_order)
    lines = header(top_name, directions, source, "")
    if buffer:
        lines += port_buffers(directions, buffer, kit_pins)
        cells = buffered(cells, directions)
    lines += [" ".join([instance] + nodes + [cell_type]) for instance, cell_type, _, nodes in cells]
    return "\n".join(lines + [f".ends {top_name}", ""])


def build_logic_verilog(design, kit_pins, top=None, port_order=None, source="a Yosys JSON netlist"):
    """The module's cells as a Verilog module NAME_logic for Icarus, inputs first, outputs after."""
    top_name, directions, cells = collect_cells(design, kit_pins, top, port_order)
    inputs, outputs = split_ports(directions)
    wires = sorted({node for *_, nodes in cells for node in nodes} - set(directions) - set(SUPPLY_PORTS))
    lines = [f"// {top_name} logic, generated by scripts/netlist.py from {source}, do not edit",
             "`timescale 1ns / 1ps",
             f"module {top_name}_logic (",
             ",\n".join([f"    input wire {port}" for port in inputs] + [f"    output wire {port}" for port in outputs]),
             ");"]
    lines += [f"    wire {wire};" for wire in wires]
    for instance, cell_type, pins, nodes in cells:
        connections = ", ".join(f".{pin}({node})" for pin, node in zip(pins, nodes) if pin not in SUPPLY_PINS)
        lines.append(f"    {cell_type} {instance} ({connections});")
    return "\n".join(lines + ["endmodule", ""])


def build_cosim_netlist(design, kit_pins, program, top=None, port_order=None, source="a Yosys JSON netlist",
                        buffer="sky130_fd_sc_hd__buf_1"):
    """The module as a SPICE subcircuit whose logic runs in Icarus through d_cosim, behind kit port buffers.

    Bridges switch at vdd/2 and drive the buffers with 1 ns edges. program is the path of the compiled
    logic as ngspice should find it.
    """
    top_name, directions, _ = collect_cells(design, kit_pins, top, port_order)
    inputs, outputs = split_ports(directions)
    digital = {port: f"{port}_logic" for port in directions}
    lines = header(top_name, directions, source, " with its logic in Icarus")
    lines += port_buffers(directions, buffer, kit_pins)
    lines += [
        "Ato_logic [" + " ".join(inner_name(port) for port in inputs) + "] [" + " ".join(digital[port] for port in inputs) + f"] {top_name}_to_logic",
        "Alogic [" + " ".join(digital[port] for port in inputs) + "] [" + " ".join(digital[port] for port in outputs) + f"] {top_name}_logic",
        "Afrom_logic [" + " ".join(digital[port] for port in outputs) + "] [" + " ".join(inner_name(port) for port in outputs) + f"] {top_name}_from_logic",
        f".model {top_name}_to_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}}",
        f".model {top_name}_from_logic dac_bridge out_low=0 out_high={{vdd}} t_rise=1n t_fall=1n",
        f'.model {top_name}_logic d_cosim simulation="ivlng" sim_args=["{program}"]',
    ]
    return "\n".join(lines + [f".ends {top_name}", ""])


def write(path, text):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="Yosys JSON netlist")
    parser.add_argument("output", help="SPICE file to write, with the logic as kit cells")
    parser.add_argument("--kit", default=default_kit(), help="kit standard-cell SPICE netlist")
    parser.add_argument("--top", help="top module (default: the one marked top)")
    parser.add_argument("--ports", nargs="+", help="subcircuit port order after VDD and VSS")
    parser.add_argument("--buffer", help="kit buffer cell to put on every port")
    parser.add_argument("--verilog", help="Verilog file to write with the logic for Icarus")
    parser.add_argument("--cosim", help="SPICE file to write with the logic in Icarus through d_cosim")
    parser.add_argument("--program", help="path of the compiled logic in the --cosim netlist")
    args = parser.parse_args(argv)
    if args.cosim and not (args.program and args.buffer):
        parser.error("--cosim needs --program and --buffer")

    try:
        print(f"netlist: reading {args.json}")
        design = read_design(args.json)
        kit_pins = read_kit_pins(args.kit)
        print(f"netlist: {len(kit_pins)} kit cells in {args.kit}")
        forms = {args.output: build_netlist(design, kit_pins, args.top, args.ports, args.json, args.buffer)}
        if args.verilog:
            forms[args.verilog] = build_logic_verilog(design, kit_pins, args.top, args.ports, args.json)
        if args.cosim:
            forms[args.cosim] = build_cosim_netlist(design, kit_pins, args.program, args.top, args.ports,
                                                    args.json, args.buffer)
    except NetlistError as error:
        print(f"netlist: error: {error}", file=sys.stderr)
        return 1

    for path, text in forms.items():
        write(path, text)
        print(f"netlist: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
