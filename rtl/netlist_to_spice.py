#!/usr/bin/env python3
"""Yosys JSON netlist to a SPICE subcircuit of kit cells."""

import argparse
import json
import os
import re
import sys
import tempfile

KIT_PREFIX = "sg13g2_"
KIT_SPICE_REL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLY_PINS = {"VDD": "vdd", "VSS": "vss"}
CONSTANT_NETS = {"0": "vss", "1": "vdd"}


class ConversionError(Exception):
    pass


def read_kit_ports(path):
    """Return {cell: [port, ...]} from the .subckt lines of a SPICE file."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ConversionError(f"cannot read kit SPICE {path}: {error.strerror}")

    # join continuation lines
    text = re.sub(r"\n\+", " ", text)

    ports = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 2 or fields[0].lower() != ".subckt":
            continue
        pins = [field for field in fields[2:] if "=" not in field]
        ports[fields[1]] = pins
    if not ports:
        raise ConversionError(f"no .subckt found in kit SPICE {path}")
    return ports


def read_netlist(path, top):
    try:
        with open(path) as handle:
            netlist = json.load(handle)
    except OSError as error:
        raise ConversionError(f"cannot read netlist {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise ConversionError(f"{path} is not valid JSON: {error}")

    modules = netlist.get("modules") if isinstance(netlist, dict) else None
    if not isinstance(modules, dict):
        raise ConversionError(f"{path} has no 'modules' table, so it is no Yosys JSON netlist")
    module = modules.get(top)
    if not isinstance(module, dict):
        raise ConversionError(f"{path} has no module '{top}'")
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise ConversionError(f"module '{top}' in {path} has no '{key}' table")
    return module


def single_bit(bits, where):
    if not isinstance(bits, list) or len(bits) != 1:
        raise ConversionError(f"{where} is not a single bit: {bits!r}")
    return bits[0]


def name_nets(module, top):
    """Map every bit number to a net name, top ports first."""
    names = {}

    # name nets after the top ports
    for port, info in module["ports"].items():
        bit = single_bit(info.get("bits"), f"port '{port}' of '{top}'")
        if not isinstance(bit, int):
            raise ConversionError(f"port '{port}' of '{top}' is tied to constant '{bit}'")
        if bit in names:
            raise ConversionError(f"ports '{names[bit]}' and '{port}' of '{top}' are one net")
        if port.lower() in SUPPLY_PINS.values():
            raise ConversionError(f"port '{port}' of '{top}' clashes with a supply name")
        names[bit] = port

    # name inner nets after visible wires, else by bit number
    for net, info in sorted(module["netnames"].items()):
        if info.get("hide_name") or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", net):
            continue
        bits = info.get("bits")
        if isinstance(bits, list) and len(bits) == 1 and isinstance(bits[0], int):
            names.setdefault(bits[0], net)
    return names


def net_of(bit, names, where):
    if isinstance(bit, int):
        return names.get(bit, f"n{bit}")
    if bit in CONSTANT_NETS:
        return CONSTANT_NETS[bit]
    raise ConversionError(f"{where} is driven by '{bit}', which has no SPICE net")


def instance_lines(module, kit_ports, names, top):
    lines = []
    instances = set()
    for index, (cell_name, cell) in enumerate(module["cells"].items()):
        cell_type = cell.get("type", "")
        where = f"cell '{cell_name}' ({cell_type}) of '{top}'"

        # check the cell against the kit
        if not cell_type.startswith(KIT_PREFIX):
            raise ConversionError(f"unknown cell {where}: not a {KIT_PREFIX} kit cell")
        if cell_type not in kit_ports:
            raise ConversionError(f"{where} is missing from the kit SPICE")

        # order the nets as the kit's .subckt line
        connections = cell.get("connections")
        if not isinstance(connections, dict):
            raise ConversionError(f"{where} has no connections")
        extra = set(connections) - set(kit_ports[cell_type])
        if extra:
            raise ConversionError(f"{where} has pins {sorted(extra)} that the kit SPICE lacks")
        nets = []
        for pin in kit_ports[cell_type]:
            if pin in SUPPLY_PINS:
                nets.append(SUPPLY_PINS[pin])
            elif pin in connections:
                bit = single_bit(connections[pin], f"pin {pin} of {where}")
                nets.append(net_of(bit, names, f"pin {pin} of {where}"))
            else:
                raise ConversionError(f"cannot map pin {pin} of {where}: it is not connected")

        # name the instance
        if cell.get("hide_name") or not re.fullmatch(r"[A-Za-z0-9_]+", cell_name):
            instance = f"Xu{index}"
        else:
            instance = f"X{cell_name}"
        if instance in instances:
            raise ConversionError(f"instance name {instance} of {where} is used twice")
        instances.add(instance)
        lines.append(" ".join([instance, *nets, cell_type]))
    if not lines:
        raise ConversionError(f"module '{top}' has no cells")
    return lines


def convert(json_path, kit_spice, top):
    kit_ports = read_kit_ports(kit_spice)
    module = read_netlist(json_path, top)
    names = name_nets(module, top)
    ports = list(module["ports"]) + list(SUPPLY_PINS.values())
    body = instance_lines(module, kit_ports, names, top)
    header = [
        f"* {top}, generated by rtl/netlist_to_spice.py from the Yosys netlist {json_path}",
        "* Do not edit. make rebuilds it from the RTL.",
        f".subckt {top} {' '.join(ports)}",
    ]
    return "\n".join(header + body + [f".ends {top}", ""]), len(body)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--top", default="bb_testdec", help="module to convert")
    parser.add_argument("--kit-spice", help="kit cell SPICE (default: from $PDK_ROOT)")
    args = parser.parse_args(argv)

    kit_spice = args.kit_spice
    if kit_spice is None:
        if "PDK_ROOT" not in os.environ:
            print("ERROR: PDK_ROOT is not set and --kit-spice is not given", file=sys.stderr)
            return 1
        kit_spice = os.path.join(os.environ["PDK_ROOT"], KIT_SPICE_REL)

    print(f"netlist_to_spice: {args.netlist} -> {args.output}")
    try:
        text, count = convert(args.netlist, kit_spice, args.top)
    except ConversionError as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1

    # write through a temporary file, so that a failed run leaves no partial netlist
    folder = os.path.dirname(os.path.abspath(args.output))
    os.makedirs(folder, exist_ok=True)
    with tempfile.NamedTemporaryFile("w", dir=folder, delete=False) as handle:
        handle.write(text)
    os.chmod(handle.name, 0o644)
    os.replace(handle.name, args.output)
    print(f"netlist_to_spice: wrote {count} cell instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
