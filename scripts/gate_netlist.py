#!/usr/bin/env python3
"""Write the synthesised sar_ctrl as a transistor-level SPICE subcircuit.

Reads the Yosys JSON netlist and the kit's sky130_fd_sc_hd SPICE library, and
writes a subcircuit named sar_ctrl_logic whose ports match the cosimulated one,
so either can be placed in a bench.
"""

import argparse
import json
import re
import sys

SUBCKT_NAME = "sar_ctrl_logic"

SUBCKT_PORTS = (
    ["clk", "start", "pd", "comp", "smp", "rst", "en", "latch_clk"]
    + [f"d{i}" for i in range(10, -1, -1)]
    + [f"dout{i}" for i in range(9, -1, -1)]
    + ["done", "VDD", "VSS"]
)

SUPPLY_PINS = {"VGND": "VSS", "VNB": "VSS", "VPWR": "VDD", "VPB": "VDD"}

TIE_CELL = "sky130_fd_sc_hd__conb_1"


class NetlistError(Exception):
    pass


def read_kit_pins(path):
    """Map every .subckt name in a SPICE library to its ordered pin list."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read kit SPICE {path}: {error}")

    # join continuation lines first
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    pins = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise NetlistError(f"no .subckt found in kit SPICE {path}")
    return pins


def load_module(path, top):
    try:
        with open(path) as handle:
            design = json.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error}")
    except json.JSONDecodeError as error:
        raise NetlistError(f"netlist {path} is not valid JSON: {error}")

    if not isinstance(design, dict) or not isinstance(design.get("modules"), dict):
        raise NetlistError(f"netlist {path} has no 'modules' table")
    modules = design["modules"]
    if top not in modules:
        raise NetlistError(f"module {top} not found in {path}")
    module = modules[top]
    for key in ("ports", "cells"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module {top} has no '{key}' table")
    return module, modules


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


def port_bit_names(module):
    """Name every port bit as in SUBCKT_PORTS (d[10] becomes d10)."""
    names = {}
    for port, info in module["ports"].items():
        bits = info.get("bits")
        if not isinstance(bits, list) or not bits:
            raise NetlistError(f"port {port} has no bits")
        if info.get("direction") not in ("input", "output"):
            raise NetlistError(f"port {port} has direction {info.get('direction')!r}")
        netname = module.get("netnames", {}).get(port, {})
        offset = netname.get("offset", 0)
        upto = netname.get("upto", 0)
        for position, bit in enumerate(bits):
            if len(bits) == 1:
                label = port
            else:
                index = offset + (len(bits) - 1 - position if upto else position)
                label = f"{port}{index}"
            names[label] = (bit, info["direction"])

    expected = set(SUBCKT_PORTS) - {"VDD", "VSS"}
    if set(names) != expected:
        missing = sorted(expected - set(names))
        extra = sorted(set(names) - expected)
        raise NetlistError(f"ports do not match {SUBCKT_NAME}: missing {missing}, extra {extra}")
    return names


def pin_direction(modules, cell_type, pin):
    library_cell = modules.get(cell_type, {})
    return library_cell.get("ports", {}).get(pin, {}).get("direction")


def build_netlist(module, modules, kit_pins, source="sar_ctrl"):
    port_bits = port_bit_names(module)

    # port bits keep their own names
    net_of_bit = {}
    constant_outputs = []
    for label, (bit, direction) in port_bits.items():
        if isinstance(bit, str):
            if direction != "output" or bit not in ("0", "1"):
                raise NetlistError(f"port bit {label} is the constant {bit!r}")
            constant_outputs.append((label, bit))
            continue
        if bit in net_of_bit:
            raise NetlistError(f"ports {net_of_bit[bit]} and {label} share one net")
        net_of_bit[bit] = label

    # named internal nets, then numbered ones
    used = set(SUBCKT_PORTS)
    for name, info in sorted(module.get("netnames", {}).items()):
        bits = info.get("bits", [])
        if info.get("hide_name", 1) or not isinstance(bits, list):
            continue
        for position, bit in enumerate(bits):
            if isinstance(bit, str) or bit in net_of_bit:
                continue
            label = spice_name(name if len(bits) == 1 else f"{name}_{position}")
            if label in used:
                continue
            net_of_bit[bit] = label
            used.add(label)

    constants = {"0": "tie_lo", "1": "tie_hi"}
    constants_used = set()
    unconnected = 0

    def net(bit, where):
        if isinstance(bit, str):
            if bit not in constants:
                raise NetlistError(f"{where} is tied to the undefined value {bit!r}")
            constants_used.add(bit)
            return constants[bit]
        if not isinstance(bit, int):
            raise NetlistError(f"{where} has a garbled bit {bit!r}")
        if bit not in net_of_bit:
            net_of_bit[bit] = f"n{bit}"
        return net_of_bit[bit]

    instances = []
    for index, (cell_name, cell) in enumerate(module["cells"].items(), start=1):
        cell_type = cell.get("type")
        if cell_type not in kit_pins:
            raise NetlistError(f"cell {cell_name} of type {cell_type} is not in the kit SPICE")
        connections = cell.get("connections")
        if not isinstance(connections, dict):
            raise NetlistError(f"cell {cell_name} has no connections")

        kit_order = kit_pins[cell_type]
        logic_pins = [pin for pin in kit_order if pin not in SUPPLY_PINS]
        for pin in connections:
            if pin not in logic_pins:
                raise NetlistError(f"pin {pin} of cell {cell_name} ({cell_type}) is not in the kit subcircuit")

        nodes = []
        for pin in kit_order:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            where = f"pin {pin} of cell {cell_name} ({cell_type})"
            if pin not in connections:
                # an unused output may be left off by yosys, an input never
                if pin_direction(modules, cell_type, pin) != "output":
                    raise NetlistError(f"{where} is not connected")
                unconnected += 1
                nodes.append(f"nc{unconnected}")
                continue
            bits = connections[pin]
            if not isinstance(bits, list) or len(bits) != 1:
                raise NetlistError(f"{where} does not hold exactly one bit")
            nodes.append(net(bits[0], where))
        instances.append(f"x{index} {' '.join(nodes)} {cell_type}")

    # constants come from tie cells, one per constant output port
    tie_lines = []
    tie_index = 0

    def tie(high, low):
        nonlocal tie_index
        if TIE_CELL not in kit_pins:
            raise NetlistError(f"tie cell {TIE_CELL} is not in the kit SPICE")
        tie_index += 1
        nodes = []
        for pin in kit_pins[TIE_CELL]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin == "HI":
                nodes.append(high)
            elif pin == "LO":
                nodes.append(low)
            else:
                raise NetlistError(f"tie cell pin {pin} cannot be mapped")
        tie_lines.append(f"xtie{tie_index} {' '.join(nodes)} {TIE_CELL}")

    if constants_used:
        tie(constants["1"], constants["0"])
    for label, bit in sorted(constant_outputs):
        if bit == "1":
            tie(label, f"tie_nc{tie_index + 1}")
        else:
            tie(f"tie_nc{tie_index + 1}", label)

    lines = [
        f"* {source} in sky130_fd_sc_hd, written by gate_netlist.py from the yosys netlist",
        "* needs the kit sky130_fd_sc_hd spice library included by the deck",
        "",
        f".subckt {SUBCKT_NAME} {' '.join(SUBCKT_PORTS)}",
    ]
    lines += instances + tie_lines
    lines += [f".ends {SUBCKT_NAME}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="yosys JSON netlist")
    parser.add_argument("kit_spice", help="sky130_fd_sc_hd.spice from the kit")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="sar_ctrl", help="module to convert")
    args = parser.parse_args(argv)

    try:
        kit_pins = read_kit_pins(args.kit_spice)
        module, modules = load_module(args.netlist, args.top)
        text = build_netlist(module, modules, kit_pins, source=args.top)
    except NetlistError as error:
        print(f"gate_netlist: error: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
