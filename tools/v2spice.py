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
# SPEF capacitance units (IEEE 1481 allows PF and FF), in fF
SPEF_UNITS = {"PF": 1000.0, "FF": 1.0}


class NetlistError(Exception):
    pass


def read_spice_cells(path):
    """Each subcircuit's ports (continuation lines joined) and its number of elements."""
    ports = {}
    devices = {}
    current = None
    previous = None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            if fields[0].startswith("+"):
                fields[0] = fields[0][1:]
                if previous == "subckt":
                    ports[current].extend(field for field in fields if field and "=" not in field)
                continue
            keyword = fields[0].lower()
            previous = None
            if keyword == ".subckt" and len(fields) >= 2:
                current = fields[1]
                ports[current] = [field for field in fields[2:] if "=" not in field]
                devices[current] = 0
                previous = "subckt"
            elif keyword == ".ends":
                current = None
            elif current is not None and not keyword.startswith("."):
                devices[current] += 1
    if not ports:
        raise NetlistError(f"{path}: no subcircuits found")
    return ports, devices


def read_spice_ports(path):
    return read_spice_cells(path)[0]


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


def net_names(module, routed=False):
    names = {}
    taken = set(POWER.values())

    def claim(bit, wanted):
        if not isinstance(bit, int) or bit in names:
            return
        name = spice_name(wanted)
        if routed and name[0].isdigit():
            # the flow's _05_ would be node 05 (and a _0_ the ground node 0)
            name = "n" + name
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


def spef_unescape(text):
    return re.sub(r"\\(.)", r"\1", text)


def read_spef(path):
    """The design name and each net's total capacitance in fF, from the *D_NET lines
    of a SPEF, names resolved through its *NAME_MAP."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot read the SPEF ({error})")
    unit = None
    design = None
    name_map = {}
    nets = []
    in_map = False
    open_net = None
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        fields = line.split("//", 1)[0].split()
        if not fields:
            continue
        key = fields[0]
        if key.startswith("*") and not re.fullmatch(r"\*\d+", key):
            in_map = False
        if key == "*C_UNIT":
            if unit is not None:
                raise NetlistError(f"{where}: a second *C_UNIT")
            if len(fields) != 3:
                raise NetlistError(f"{where}: garbled *C_UNIT line: {line.strip()}")
            try:
                scale = float(fields[1])
            except ValueError:
                raise NetlistError(f"{where}: garbled *C_UNIT line: {line.strip()}")
            if fields[2].upper() not in SPEF_UNITS:
                raise NetlistError(f"{where}: unknown capacitance unit {fields[2]} "
                                   f"(known: {', '.join(SPEF_UNITS)})")
            if not scale > 0 or scale == float("inf"):
                raise NetlistError(f"{where}: garbled *C_UNIT line: {line.strip()}")
            unit = scale * SPEF_UNITS[fields[2].upper()]
        elif key == "*DESIGN":
            if len(fields) != 2:
                raise NetlistError(f"{where}: garbled *DESIGN line: {line.strip()}")
            design = fields[1].strip('"')
        elif key == "*NAME_MAP":
            in_map = True
        elif in_map and re.fullmatch(r"\*\d+", key):
            if len(fields) != 2:
                raise NetlistError(f"{where}: garbled *NAME_MAP entry: {line.strip()}")
            if key in name_map:
                raise NetlistError(f"{where}: name map entry {key} given twice")
            name_map[key] = spef_unescape(fields[1])
        elif key in ("*R_NET", "*D_PNET", "*R_PNET"):
            raise NetlistError(f"{where}: {key} not supported, only *D_NET")
        elif key == "*D_NET":
            if open_net is not None:
                raise NetlistError(f"{where}: *D_NET before the *END of the *D_NET "
                                   f"of line {open_net}")
            value = None
            if len(fields) == 3:
                try:
                    value = float(fields[2])
                except ValueError:
                    pass
            if value is None or not 0 <= value < float("inf"):
                raise NetlistError(f"{where}: garbled *D_NET line (want *D_NET NET "
                                   f"TOTAL_CAP): {line.strip()}")
            nets.append((where, fields[1], value))
            open_net = number
        elif key == "*END":
            if open_net is None:
                raise NetlistError(f"{where}: *END without a *D_NET")
            open_net = None
    if open_net is not None:
        raise NetlistError(f"{path}:{open_net}: *D_NET without its *END")
    if unit is None:
        raise NetlistError(f"{path}: no *C_UNIT, the capacitances have no unit")
    if not nets:
        raise NetlistError(f"{path}: no *D_NET")
    totals = {}
    for where, reference, value in nets:
        if reference.startswith("*"):
            if reference not in name_map:
                raise NetlistError(f"{where}: name map reference {reference} does not "
                                   f"resolve (not in the *NAME_MAP)")
            name = name_map[reference]
        else:
            name = spef_unescape(reference)
        if name in totals:
            raise NetlistError(f"{where}: a second *D_NET for net {name}")
        totals[name] = (value * unit, where)
    return design, totals


def verilog_bits(module):
    """The bit of each net name as a SPEF writes it: a wire, or a bus's bit[index]."""
    bits = {}
    for net, body in module["netnames"].items():
        members = body.get("bits", [])
        offset = body.get("offset", 0)
        for index, bit in enumerate(members):
            if not isinstance(bit, int):
                continue
            position = offset + (len(members) - 1 - index if body.get("upto") else index)
            keys = [net] if len(members) == 1 else []
            if len(members) > 1 or offset or body.get("upto"):
                keys.append(f"{net}[{position}]")
            for key in keys:
                if bits.get(key, bit) != bit:
                    raise NetlistError(f"net name {key} names two nets")
                bits[key] = bit
    return bits


def order_ports(module, top, reference):
    """The ports in the order of subcircuit top in the SPICE file reference."""
    ports = read_spice_ports(reference)
    if top not in ports:
        raise NetlistError(f"{reference}: no subcircuit {top} to take the port order from")
    wanted = [port for port in ports[top] if port not in POWER.values()]
    have = {}
    for port, body in module["ports"].items():
        bits = body["bits"]
        for index, bit in enumerate(bits):
            have[spice_name(port if len(bits) == 1 else f"{port}_{index}")] = bit
    if sorted(wanted) != sorted(have):
        raise NetlistError(f"ports {sorted(have)} differ from {reference}'s {top}: "
                           f"{sorted(wanted)}")
    return [have[port] for port in wanted]


def convert(netlist, spice, liberty, source, top=None, spef=None, ports=None):
    routed = spef is not None
    cell_ports, cell_devices = read_spice_cells(spice)
    directions = read_liberty_directions(liberty)
    top, module = load_module(netlist, top)
    names = net_names(module, routed)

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
    dropped = {}
    instances = set()
    for cell, body in sorted(module["cells"].items()):
        kind = body.get("type", "")
        if not kind.startswith(PREFIX) or kind not in cell_ports:
            raise NetlistError(f"cell {cell}: unknown cell type {kind}")
        connections = body.get("connections", {})
        if not isinstance(connections, dict):
            raise NetlistError(f"cell {cell}: malformed connections")
        if routed and not cell_devices[kind]:
            # tap and fill cells: nothing in the kit's SPICE to simulate
            signals = sorted(pin for pin, bits in connections.items()
                             if bits and pin not in POWER)
            if signals:
                raise NetlistError(f"cell {cell}: {kind} has no devices but pins "
                                   f"{signals} connected")
            dropped[kind] = dropped.get(kind, 0) + 1
            continue
        if kind not in directions:
            raise NetlistError(f"cell {cell}: {kind} missing from the Liberty file")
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
    loads = {}
    if routed:
        design, totals = read_spef(spef)
        if design is not None and design != top:
            raise NetlistError(f"{spef}: the SPEF is of design {design}, the netlist "
                               f"of {top}")
        bits = verilog_bits(module)
        for name, (value, where) in totals.items():
            if name not in bits:
                raise NetlistError(f"{where}: SPEF net {name} is not a net of the netlist")
            if bits[name] in loads:
                raise NetlistError(f"{where}: SPEF net {name} is a second *D_NET of "
                                   f"net {names.get(bits[name])}")
            loads[bits[name]] = value
        verilog = {}
        for name, bit in sorted(bits.items(), reverse=True):
            verilog[bit] = name
    for bit in sorted(set(drivers) | set(readers)):
        pins = len(drivers.get(bit, [])) + len(readers.get(bit, []))
        name = names.get(bit, f"n{bit}")
        if routed:
            if bit not in loads:
                raise NetlistError(f"net {verilog.get(bit, name)} of the netlist is "
                                   f"missing from the SPEF {spef}")
            wires.append(f"Cw_{name} {name} VSS {loads[bit]:.6g}f")
        else:
            wires.append(f"Cw_{name} {name} VSS {WIRE_FF_PER_PIN * pins:g}f")

    if ports is not None:
        port_bits = order_ports(module, top, ports)
    header = [
        f"* generated by tools/v2spice.py from {source}, do not edit",
        "",
        ".subckt " + " ".join([top] + [names[bit] for bit in port_bits] + ["VDD", "VSS"]),
    ]
    if routed:
        comment = [f"* routed wire loads: each net's total capacitance in {spef}"]
    else:
        comment = [f"* estimated wire loads, {WIRE_FF_PER_PIN:g} fF a pin"]
    text = "\n".join(header + lines + comment + wires + [".ends", ""])
    if routed:
        return text, used, dropped, [loads[bit] for bit in sorted(loads)]
    return text, used


def kit_definitions(path, kinds):
    """The kit's .subckt blocks of kinds, as written in its SPICE file."""
    blocks = {}
    name = None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0].lower() == ".subckt" and len(fields) > 1:
                name, body = fields[1], [line]
                continue
            if name is not None:
                body.append(line)
                if fields and fields[0].lower() == ".ends":
                    blocks[name] = "".join(body)
                    name = None
    missing = sorted(set(kinds) - set(blocks))
    if missing:
        raise NetlistError(f"{path}: no subcircuit for {', '.join(missing)}")
    return "".join(blocks[kind] for kind in sorted(kinds))


def main():
    parser = argparse.ArgumentParser(
        description="Yosys JSON netlist of sky130_fd_sc_hd cells to a SPICE subcircuit")
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--top")
    parser.add_argument("--source", default="rtl/seq.sv")
    parser.add_argument("--spice", default=DEFAULT_SPICE)
    parser.add_argument("--liberty", default=DEFAULT_LIBERTY)
    parser.add_argument("--spef", help="routed netlist: each net's total capacitance from "
                        "this SPEF instead of the estimate a pin; cells without devices "
                        "in the kit (tap, fill) dropped")
    parser.add_argument("--ports", help="SPICE file whose subcircuit of the same name "
                        "gives the port order")
    parser.add_argument("--with-cells", action="store_true",
                        help="append the kit's subcircuits of the cells used, so that the "
                        "netlist stands alone where it is included as it is")
    parser.add_argument("--supplied", default="",
                        help="with --with-cells: comma-separated cells that the including "
                        "netlist defines already, left out")
    arguments = parser.parse_args()
    try:
        result = convert(arguments.netlist, arguments.spice, arguments.liberty,
                         arguments.source, arguments.top, arguments.spef, arguments.ports)
    except (NetlistError, OSError) as error:
        print(f"v2spice: error: {error}", file=sys.stderr)
        return 1
    text, used = result[:2]
    if arguments.with_cells:
        supplied = {name for name in arguments.supplied.split(",") if name}
        try:
            cells = kit_definitions(arguments.spice, set(used) - supplied)
        except (NetlistError, OSError) as error:
            print(f"v2spice: error: {error}", file=sys.stderr)
            return 1
        text += (f"\n* the kit's cells that the netlist uses, from {arguments.spice}, "
                 f"less those defined where it is included ({', '.join(sorted(supplied))})\n"
                 + cells)
    with open(arguments.output, "w") as handle:
        handle.write(text)
    for kind in sorted(used):
        print(f"{kind} {used[kind]}")
    if arguments.spef is not None:
        dropped, loads = result[2:]
        for kind in sorted(dropped):
            print(f"{kind} {dropped[kind]} dropped (no devices)")
        print(f"nets {len(loads)}, {min(loads):.6g} to {max(loads):.6g} fF, "
              f"{sum(loads):.6g} fF in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
