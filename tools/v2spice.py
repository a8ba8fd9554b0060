#!/usr/bin/env python3
import argparse
import json
import re
import sys

KIT = "/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd"
DEFAULT_SPICE = KIT + "/spice/sky130_fd_sc_hd.spice"
DEFAULT_LIBERTY = KIT + "/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
PREFIX = "sky130_fd_sc_hd__"
POWER = {"VGND": "VSS", "VNB": "VSS", "VPWR": "VDD", "VPB": "VDD"}
# estimated wire load: 1 fF for each pin on a net (a port counts as one). The routed
# flow of this block gives 0.2 to 7.6 fF a net (the SPEF of make flow, CI run of
# ecbcd90); without any load the kit's flip-flops met hold by so little in ngspice
# that gear alone lost their state at ff_hot
WIRE_FF_PER_PIN = 1.0


class NetlistError(Exception):
    pass


def read_spice_ports(path):
    ports = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                ports[fields[1]] = fields[2:]
    if not ports:
        raise NetlistError(f"{path}: no subcircuits found")
    return ports


def read_liberty_directions(path):
    cell_pattern = re.compile(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)')
    pin_pattern = re.compile(r'^\s*pin\s*\(\s*"?([\w$]+)"?\s*\)')
    direction_pattern = re.compile(r'^\s*direction\s*:\s*"?(\w+)"?\s*;')
    directions = {}
    cell = None
    pin = None
    with open(path) as handle:
        for line in handle:
            match = cell_pattern.match(line)
            if match:
                cell, pin = match.group(1), None
                directions[cell] = {}
                continue
            match = pin_pattern.match(line)
            if match:
                pin = match.group(1)
                continue
            match = direction_pattern.match(line)
            if match and cell and pin and pin not in directions[cell]:
                directions[cell][pin] = match.group(1)
    if not directions:
        raise NetlistError(f"{path}: no cells found")
    return directions


def spice_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text).strip("_") or "n"


def load_module(path, top):
    try:
        with open(path) as handle:
            design = json.load(handle)
        modules = design["modules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise NetlistError(f"{path}: not a Yosys JSON netlist ({error})")
    if not isinstance(modules, dict) or not modules:
        raise NetlistError(f"{path}: no modules")
    if top is None:
        tops = [name for name, body in modules.items()
                if body.get("attributes", {}).get("top")]
        top = tops[0] if len(tops) == 1 else next(iter(modules))
    if top not in modules:
        raise NetlistError(f"{path}: module {top} not found")
    module = modules[top]
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"{path}: module {top} has no {key}")
    return top, module


def net_names(module):
    names = {}
    taken = set(POWER.values())

    def claim(bit, wanted):
        if not isinstance(bit, int) or bit in names:
            return
        name = spice_name(wanted)
        while name in taken:
            name += "_"
        taken.add(name)
        names[bit] = name

    for port, body in module["ports"].items():
        if spice_name(port) in POWER.values():
            raise NetlistError(f"port {port} collides with a supply name")
        bits = body["bits"]
        for index, bit in enumerate(bits):
            claim(bit, port if len(bits) == 1 else f"{port}_{index}")
    ordered = sorted(module["netnames"].items(),
                     key=lambda item: (item[1].get("hide_name", 0), item[0]))
    for net, body in ordered:
        bits = body.get("bits", [])
        for index, bit in enumerate(bits):
            if body.get("hide_name", 0):
                claim(bit, f"n{bit}")
            else:
                claim(bit, net if len(bits) == 1 else f"{net}_{index}")
    return names


def convert(netlist, spice, liberty, source, top=None):
    cell_ports = read_spice_ports(spice)
    directions = read_liberty_directions(liberty)
    top, module = load_module(netlist, top)
    names = net_names(module)

    port_bits = []
    drivers = {}
    readers = {}
    for port, body in module["ports"].items():
        direction = body.get("direction")
        if direction not in ("input", "output"):
            raise NetlistError(f"port {port}: direction {direction} not supported")
        for bit in body["bits"]:
            if not isinstance(bit, int):
                raise NetlistError(f"port {port} is tied to constant {bit}")
            if bit in port_bits:
                raise NetlistError(f"port {port} shares a net with another port")
            port_bits.append(bit)
            if direction == "input":
                drivers.setdefault(bit, []).append(f"input {port}")
            else:
                readers.setdefault(bit, []).append(f"output {port}")

    lines = []
    used = {}
    instances = set()
    for cell, body in sorted(module["cells"].items()):
        kind = body.get("type", "")
        if not kind.startswith(PREFIX) or kind not in cell_ports:
            raise NetlistError(f"cell {cell}: unknown cell type {kind}")
        if kind not in directions:
            raise NetlistError(f"cell {cell}: {kind} missing from the Liberty file")
        connections = body.get("connections", {})
        if not isinstance(connections, dict):
            raise NetlistError(f"cell {cell}: malformed connections")
        outputs = [connections[pin][0] for pin in sorted(connections)
                   if directions[kind].get(pin) == "output" and connections[pin]
                   and isinstance(connections[pin][0], int)]
        instance = "X" + (names.get(outputs[0], f"n{outputs[0]}") if outputs
                          else spice_name(cell))
        while instance in instances:
            instance += "_"
        instances.add(instance)

        pins = []
        for pin in cell_ports[kind]:
            if pin in POWER:
                pins.append(POWER[pin])
                continue
            direction = directions[kind].get(pin)
            if direction not in ("input", "output"):
                raise NetlistError(f"cell {cell}: pin {pin} has no direction")
            bits = connections.get(pin, [])
            if not bits and direction == "output":
                pins.append(f"{instance}_{pin}_open")
                continue
            if len(bits) != 1:
                raise NetlistError(f"cell {cell}: pin {pin} unconnected")
            bit = bits[0]
            if bit in ("0", "1"):
                raise NetlistError(f"cell {cell}: pin {pin} tied to constant {bit}")
            if not isinstance(bit, int):
                raise NetlistError(f"cell {cell}: pin {pin} unconnected ({bit})")
            if direction == "output":
                drivers.setdefault(bit, []).append(f"{cell}.{pin}")
            else:
                readers.setdefault(bit, []).append(f"{cell}.{pin}")
            pins.append(names.get(bit, f"n{bit}"))
        extra = set(connections) - set(cell_ports[kind])
        if extra:
            raise NetlistError(f"cell {cell}: pins {sorted(extra)} not in {kind}")
        lines.append(" ".join([instance] + pins + [kind]))
        used[kind] = used.get(kind, 0) + 1

    for bit, who in readers.items():
        if bit not in drivers:
            raise NetlistError(f"net {names.get(bit, bit)} read by {who[0]} has no driver")
    for bit, who in drivers.items():
        if len(who) > 1:
            raise NetlistError(f"net {names.get(bit, bit)} has drivers {', '.join(who)}")

    wires = []
    for bit in sorted(set(drivers) | set(readers)):
        pins = len(drivers.get(bit, [])) + len(readers.get(bit, []))
        name = names.get(bit, f"n{bit}")
        wires.append(f"Cw_{name} {name} VSS {WIRE_FF_PER_PIN * pins:g}f")

    header = [
        f"* generated by tools/v2spice.py from {source}, do not edit",
        "",
        ".subckt " + " ".join([top] + [names[bit] for bit in port_bits] + ["VDD", "VSS"]),
    ]
    comment = [f"* estimated wire loads, {WIRE_FF_PER_PIN:g} fF a pin"]
    return "\n".join(header + lines + comment + wires + [".ends", ""]), used


def main():
    parser = argparse.ArgumentParser(
        description="Yosys JSON netlist of sky130_fd_sc_hd cells to a SPICE subcircuit")
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--top")
    parser.add_argument("--source", default="rtl/seq.sv")
    parser.add_argument("--spice", default=DEFAULT_SPICE)
    parser.add_argument("--liberty", default=DEFAULT_LIBERTY)
    arguments = parser.parse_args()
    try:
        text, used = convert(arguments.netlist, arguments.spice, arguments.liberty,
                             arguments.source, arguments.top)
    except (NetlistError, OSError) as error:
        print(f"v2spice: error: {error}", file=sys.stderr)
        return 1
    with open(arguments.output, "w") as handle:
        handle.write(text)
    for kind in sorted(used):
        print(f"{kind} {used[kind]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
