#!/usr/bin/env python3
"""Write the SPICE netlist of giabo_ctrl from its synthesised Yosys JSON."""

import argparse
import json
import os
import re
import sys

CELL_PREFIX = "sky130_fd_sc_hd__"
POWER_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
SUPPLY_NETS = ("VDD", "VSS")


class NetlistError(Exception):
    pass


def default_kit_spice():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        return None
    return os.path.join(pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")


def read_kit_pins(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read kit cell netlist {path}: {error.strerror}")

    # Join continuation lines
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    pins = {}
    for line in joined:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise NetlistError(f"no .subckt found in kit cell netlist {path}")
    return pins


def find_top(design, top_name):
    modules = design.get("modules")
    if not isinstance(modules, dict):
        raise NetlistError("no modules in the JSON netlist")
    if top_name:
        if top_name not in modules:
            raise NetlistError(f"module {top_name} not found in the JSON netlist")
        return top_name, modules[top_name]
    tops = [name for name, module in modules.items() if module.get("attributes", {}).get("top")]
    if len(tops) != 1:
        raise NetlistError(f"expected one top module in the JSON netlist, found {len(tops)}")
    return tops[0], modules[tops[0]]


def spice_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def bit_names(name, bits, netname):
    """Flatten a bus into name0, name1, ... in index order."""
    if len(bits) == 1:
        return [(bits[0], spice_name(name))]
    offset = int(netname.get("offset", 0))
    upto = bool(netname.get("upto", 0))
    width = len(bits)
    indexed = []
    for position, bit in enumerate(bits):
        index = offset + (width - 1 - position if upto else position)
        indexed.append((index, bit))
    return [(bit, f"{spice_name(name)}{index}") for index, bit in sorted(indexed)]


def build(design, kit_pins, top_name, port_order):
    name, module = find_top(design, top_name)
    ports = module.get("ports")
    cells = module.get("cells")
    netnames = module.get("netnames", {})
    if not isinstance(ports, dict) or not ports:
        raise NetlistError(f"module {name} has no ports")
    if not isinstance(cells, dict) or not cells:
        raise NetlistError(f"module {name} has no cells")

    if port_order:
        if sorted(port_order) != sorted(ports):
            raise NetlistError(
                f"port order {' '.join(port_order)} does not match the netlist ports {' '.join(ports)}"
            )
    else:
        port_order = list(ports)

    # Port nets
    net_of_bit = {}
    used = {net.lower() for net in SUPPLY_NETS}
    subckt_pins = []
    for port in port_order:
        bits = ports[port]["bits"]
        for bit, net in bit_names(port, bits, netnames.get(port, {})):
            if bit in ("x", "z"):
                raise NetlistError(f"port {net} is undriven")
            if not isinstance(bit, int):
                raise NetlistError(f"port {net} is tied to constant {bit!r}; it needs a tie cell")
            if bit in net_of_bit:
                raise NetlistError(f"ports {net_of_bit[bit]} and {net} share one net; they need a buffer")
            if net.lower() in used:
                raise NetlistError(f"port name {net} clashes with another SPICE name")
            net_of_bit[bit] = net
            used.add(net.lower())
            subckt_pins.append(net)

    # Internal nets keep their RTL names where SPICE allows
    for netname in sorted(netnames):
        entry = netnames[netname]
        if entry.get("hide_name", 0):
            continue
        for bit, net in bit_names(netname, entry["bits"], entry):
            if not isinstance(bit, int) or bit in net_of_bit or net.lower() in used:
                continue
            net_of_bit[bit] = net
            used.add(net.lower())

    def net(bit, where):
        if bit in ("x", "z"):
            raise NetlistError(f"{where} is undriven")
        if not isinstance(bit, int):
            raise NetlistError(f"constant {bit!r} on {where}; it needs a tie cell")
        if bit not in net_of_bit:
            candidate = f"n{bit}"
            while candidate.lower() in used:
                candidate += "_"
            net_of_bit[bit] = candidate
            used.add(candidate.lower())
        return net_of_bit[bit]

    # Cell instances
    lines = []
    driven = set()
    for number, (cell_name, cell) in enumerate(cells.items()):
        cell_type = cell["type"]
        if not cell_type.startswith(CELL_PREFIX):
            raise NetlistError(f"cell {cell_name} is a {cell_type}, not a {CELL_PREFIX}* cell")
        if cell_type not in kit_pins:
            raise NetlistError(f"cell type {cell_type} not found in the kit cell netlist")
        if cell.get("hide_name", 0):
            instance = f"X{number}"
        else:
            instance = f"X{spice_name(cell_name)}"
        if instance.lower() in used:
            raise NetlistError(f"instance name {instance} clashes with another SPICE name")
        used.add(instance.lower())

        connections = cell["connections"]
        directions = cell.get("port_directions")
        if not directions:
            raise NetlistError(f"{cell_name} has no pin directions; read the Liberty with read_liberty -lib before write_json")
        unknown = set(connections) - set(kit_pins[cell_type])
        if unknown:
            raise NetlistError(f"{cell_name} ({cell_type}) connects pins the kit cell lacks: {' '.join(sorted(unknown))}")

        nodes = []
        for pin in kit_pins[cell_type]:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise NetlistError(f"{cell_name} pin {pin} has {len(bits)} bits")
                nodes.append(net(bits[0], f"{cell_name} pin {pin}"))
                if directions.get(pin) == "output":
                    driven.add(bits[0])
            elif directions.get(pin) == "output":
                floating = f"nc_{instance[1:]}_{pin}"
                used.add(floating.lower())
                nodes.append(floating)
            else:
                raise NetlistError(f"{cell_name} ({cell_type}) leaves input pin {pin} unconnected")
        lines.append(f"{instance} {' '.join(nodes)} {cell_type}")

    # Every output port needs a driver
    for port in port_order:
        if ports[port].get("direction") != "output":
            continue
        for bit, net_name in bit_names(port, ports[port]["bits"], netnames.get(port, {})):
            if bit not in driven:
                raise NetlistError(f"output {net_name} has no driver")

    return name, subckt_pins, lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json_netlist")
    parser.add_argument("spice_netlist")
    parser.add_argument("--kit-spice", default=default_kit_spice(), help="kit cell netlist (default from PDK_ROOT)")
    parser.add_argument("--top", help="top module (default: the one marked top)")
    parser.add_argument("--ports", help="subckt port order, space separated (default: netlist order)")
    args = parser.parse_args()

    try:
        if not args.kit_spice:
            raise NetlistError("PDK_ROOT is not set and no --kit-spice was given")
        try:
            with open(args.json_netlist) as handle:
                design = json.load(handle)
        except OSError as error:
            raise NetlistError(f"cannot read {args.json_netlist}: {error.strerror}")
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise NetlistError(f"{args.json_netlist} is not valid JSON: {error}")
        if not isinstance(design, dict):
            raise NetlistError(f"{args.json_netlist} is not a Yosys JSON netlist")

        kit_pins = read_kit_pins(args.kit_spice)
        port_order = args.ports.split() if args.ports else None
        try:
            name, pins, lines = build(design, kit_pins, args.top, port_order)
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise NetlistError(f"{args.json_netlist} is not a well-formed Yosys netlist ({type(error).__name__}: {error})")
    except NetlistError as error:
        print(f"ctrl_spice: error: {error}", file=sys.stderr)
        return 1

    text = [
        f"* Generated by scripts/ctrl_spice.py from the synthesised netlist {args.json_netlist}",
        f".subckt {name} {' '.join(pins)} {' '.join(SUPPLY_NETS)}",
        *lines,
        f".ends {name}",
        "",
    ]

    # Write through a temporary file so a failed run leaves no partial netlist
    folder = os.path.dirname(args.spice_netlist)
    if folder:
        os.makedirs(folder, exist_ok=True)
    temporary = args.spice_netlist + ".tmp"
    with open(temporary, "w") as handle:
        handle.write("\n".join(text))
    os.replace(temporary, args.spice_netlist)
    print(f"ctrl_spice: {args.spice_netlist}: {len(lines)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
