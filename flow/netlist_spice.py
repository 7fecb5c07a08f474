#!/usr/bin/env python3
"""Gate netlist to SPICE subcircuit of kit cells"""

import argparse
import os
import re
import sys

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
TIE_CELLS = {"1": ("sg13g2_tiehi", "L_HI", "tie_hi"), "0": ("sg13g2_tielo", "L_LO", "tie_lo")}

TOKEN = re.compile(
    r"""
    (?P<space>\s+)
    | (?P<escaped>\\\S+)
    | (?P<constant>\d*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_]+)
    | (?P<number>\d+)
    | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
    | (?P<symbol>[()\[\]:;,.={}#])
    """,
    re.VERBOSE,
)


class NetlistError(Exception):
    pass


def fail(message):
    raise NetlistError(message)


def strip_comments(text):
    return re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)


def tokenize(text):
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            fail(f"cannot parse Verilog near: {text[position:position + 40]!r}")
        position = match.end()
        if match.lastgroup == "space":
            continue
        value = match.group()
        if match.lastgroup == "escaped":
            value = value[1:]
        tokens.append((match.lastgroup, value))
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self, offset=0):
        if self.index + offset < len(self.tokens):
            return self.tokens[self.index + offset][1]
        return None

    def take(self, expected=None):
        if self.index >= len(self.tokens):
            fail("unexpected end of Verilog file")
        kind, value = self.tokens[self.index]
        if expected is not None and value != expected:
            fail(f"expected {expected!r} but found {value!r}")
        self.index += 1
        return value

    def take_identifier(self):
        kind, value = self.tokens[self.index]
        if kind not in ("name", "escaped"):
            fail(f"expected an identifier but found {value!r}")
        self.index += 1
        return value

    def take_number(self):
        value = self.take()
        if not value.isdigit():
            fail(f"expected a number but found {value!r}")
        return int(value)


def parse_constant(text):
    match = re.fullmatch(r"(\d*)'[sS]?([bBhHdDoO])([0-9a-fA-FxXzZ_]+)", text)
    width = int(match.group(1)) if match.group(1) else 32
    digits = match.group(3).replace("_", "")
    if width != 1:
        fail(f"constant {text} is wider than one bit")
    if any(c in "xXzZ" for c in digits):
        fail(f"constant {text} is undefined (x or z)")
    base = {"b": 2, "h": 16, "d": 10, "o": 8}[match.group(2).lower()]
    return str(int(digits, base) & 1)


def parse_module(text):
    parser = Parser(tokenize(strip_comments(text)))
    while parser.peek() is not None and parser.peek() != "module":
        parser.take()
    parser.take("module")
    module = {"name": parser.take_identifier(), "ports": [], "widths": {},
              "directions": {}, "cells": [], "assigns": []}

    # Read the port list
    parser.take("(")
    while parser.peek() != ")":
        module["ports"].append(parser.take_identifier())
        if parser.peek() == ",":
            parser.take(",")
    parser.take(")")
    parser.take(";")

    def reference():
        if parser.peek() == "{":
            fail("concatenations on cell pins are not supported")
        kind, value = parser.tokens[parser.index]
        if kind == "constant":
            parser.take()
            return ("const", parse_constant(value))
        name = parser.take_identifier()
        if parser.peek() == "[":
            parser.take("[")
            bit = parser.take_number()
            if parser.peek() == ":":
                fail(f"part select on {name} is not supported")
            parser.take("]")
            return (name, bit)
        return (name, None)

    # Read declarations, assigns and cell instances
    while True:
        word = parser.peek()
        if word is None:
            fail("missing endmodule")
        if word == "endmodule":
            break
        if word in ("input", "output", "inout", "wire"):
            parser.take()
            msb = lsb = None
            if parser.peek() == "[":
                parser.take("[")
                msb = parser.take_number()
                parser.take(":")
                lsb = parser.take_number()
                parser.take("]")
            while True:
                name = parser.take_identifier()
                module["widths"][name] = (msb, lsb)
                if word != "wire":
                    module["directions"][name] = word
                if parser.peek() == ",":
                    parser.take(",")
                    continue
                parser.take(";")
                break
        elif word == "assign":
            parser.take()
            left = reference()
            parser.take("=")
            right = reference()
            parser.take(";")
            module["assigns"].append((left, right))
        else:
            cell_type = parser.take_identifier()
            if parser.peek() == "#":
                fail(f"parameters on {cell_type} are not supported")
            instance = parser.take_identifier()
            parser.take("(")
            pins = {}
            while parser.peek() != ")":
                parser.take(".")
                pin = parser.take_identifier()
                parser.take("(")
                if parser.peek() == ")":
                    fail(f"pin {pin} of {instance} ({cell_type}) is unconnected")
                pins[pin] = reference()
                parser.take(")")
                if parser.peek() == ",":
                    parser.take(",")
            parser.take(")")
            parser.take(";")
            module["cells"].append((cell_type, instance, pins))
    return module


def read_kit_pins(spice_path):
    pins = {}
    with open(spice_path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                pins[fields[1]] = fields[2:]
    if not pins:
        fail(f"no .subckt found in {spice_path}")
    return pins


def read_kit_outputs(verilog_path):
    outputs = {}
    text = strip_comments(open(verilog_path).read())
    for match in re.finditer(r"\bmodule\s+(\w+)\s*\(.*?\);(.*?)\bendmodule", text, re.S):
        names = []
        for declaration in re.finditer(r"\boutput\s+([^;]+);", match.group(2)):
            names += [n.strip() for n in declaration.group(1).split(",")]
        outputs[match.group(1)] = set(names)
    return outputs


def count_transistors(spice_path):
    counts = {}
    current = None
    with open(spice_path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt":
                current = fields[1]
                counts[current] = 0
            elif keyword == ".ends":
                current = None
            elif current and re.search(r"\bsg13_(lv|hv)_[np]mos\b", line):
                counts[current] += 1
    return counts


class Nets:
    """Union of bit references joined by assigns"""

    def __init__(self):
        self.parent = {}

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def sanitize(text):
    name = re.sub(r"[^A-Za-z0-9_]", "_", text).strip("_")
    return name if name[:1].isalpha() else f"n{name}"


def bit_keys(module, name):
    msb, lsb = module["widths"].get(name, (None, None))
    if msb is None:
        return [(name, None)]
    step = -1 if msb >= lsb else 1
    return [(name, bit) for bit in range(msb, lsb + step, step)]


def convert(module, kit_pins, kit_outputs):
    nets = Nets()

    def resolve(ref):
        name, bit = ref
        if name == "const":
            return ("const", bit)
        if name not in module["widths"]:
            fail(f"net {name} is not declared")
        msb, lsb = module["widths"][name]
        if bit is None and msb is not None and msb != lsb:
            fail(f"bus {name} is used as a single bit")
        if bit is None and msb is not None:
            bit = msb
        if bit is not None and msb is None:
            fail(f"bit select on scalar {name}")
        if bit is not None and not min(msb, lsb) <= bit <= max(msb, lsb):
            fail(f"bit {name}[{bit}] is out of range")
        return (name, bit)

    for left, right in module["assigns"]:
        left, right = resolve(left), resolve(right)
        if left[0] == "const":
            fail(f"cannot assign to a constant: {left}")
        nets.join(left, right)

    # Name port bits as the flat SPICE ports
    port_bits = []
    for port in module["ports"]:
        if port not in module["directions"]:
            fail(f"port {port} has no direction")
        for key in bit_keys(module, port):
            flat = port if key[1] is None else f"{port}{key[1]}"
            port_bits.append((key, flat, module["directions"][port]))

    names = {}
    taken = set(SUPPLIES.values())
    for key, flat, direction in port_bits:
        root = nets.find(key)
        if root in names:
            fail(f"ports {names[root]} and {flat} are joined by an assign and cannot both be SPICE ports")
        if root[0] == "const":
            fail(f"port {flat} is assigned a constant, so it needs a tie cell in the netlist")
        if flat in taken:
            fail(f"port name {flat} is used twice")
        names[root] = flat
        taken.add(flat)

    def net_name(key):
        root = nets.find(key)
        if root in names:
            return names[root]
        if root[0] == "const":
            base = TIE_CELLS[root[1]][2]
        else:
            base = sanitize(root[0] if root[1] is None else f"{root[0]}_{root[1]}")
        candidate, suffix = base, 1
        while candidate in taken:
            candidate, suffix = f"{base}_{suffix}", suffix + 1
        names[root] = candidate
        taken.add(candidate)
        return candidate

    # Build one X line per kit cell
    lines = []
    drivers = {}
    loads = {}
    instance_names = set()
    ties = set()
    for cell_type, instance, pins in module["cells"]:
        if cell_type not in kit_pins:
            fail(f"unknown cell {cell_type} (instance {instance})")
        order = kit_pins[cell_type]
        extra = set(pins) - set(order)
        if extra:
            fail(f"{instance} ({cell_type}) has pins not in the kit cell: {sorted(extra)}")
        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                if pin in pins:
                    fail(f"{instance} connects supply pin {pin} in the gate netlist")
                nodes.append(SUPPLIES[pin])
                continue
            if pin not in pins:
                fail(f"pin {pin} of {instance} ({cell_type}) is unconnected")
            key = resolve(pins[pin])
            if key[0] == "const":
                ties.add(key[1])
            node = net_name(key)
            nodes.append(node)
            if pin in kit_outputs.get(cell_type, ()):
                drivers.setdefault(node, []).append(instance)
            else:
                loads.setdefault(node, []).append(instance)
        label = "X" + re.sub(r"[^A-Za-z0-9_]", "_", instance).strip("_")
        while label in instance_names:
            label += "_"
        instance_names.add(label)
        lines.append(f"{label} {' '.join(nodes)} {cell_type}")

    # Tie constants through kit cells
    for value in sorted(ties):
        cell_type, pin, node = TIE_CELLS[value]
        if cell_type not in kit_pins:
            fail(f"tie cell {cell_type} is missing from the kit netlist")
        node = names[("const", value)]
        nodes = [node if p == pin else SUPPLIES.get(p) for p in kit_pins[cell_type]]
        if None in nodes:
            fail(f"unexpected pins on {cell_type}: {kit_pins[cell_type]}")
        lines.append(f"Xtie_{value} {' '.join(nodes)} {cell_type}")
        drivers.setdefault(node, []).append(f"tie_{value}")

    # Check every net has exactly one driver
    for key, flat, direction in port_bits:
        if direction == "input":
            drivers.setdefault(flat, []).append("port")
        elif direction == "output":
            loads.setdefault(flat, []).append("port")
        else:
            fail(f"inout port {flat} is not supported")
    for node in sorted(set(drivers) | set(loads)):
        count = len(drivers.get(node, []))
        if count == 0:
            fail(f"net {node} has no driver (loads: {', '.join(loads[node])})")
        if count > 1:
            fail(f"net {node} has {count} drivers: {', '.join(drivers[node])}")
    for key, flat, direction in port_bits:
        if flat not in loads and direction == "input":
            print(f"netlist_spice: warning: input {flat} drives nothing")
        if direction == "output" and len(drivers.get(flat, [])) != 1:
            fail(f"output {flat} is not driven")

    return [flat for key, flat, direction in port_bits], lines


def main():
    kit_root = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell")
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("verilog", help="gate netlist from Yosys")
    arguments.add_argument("spice", help="SPICE subcircuit to write")
    arguments.add_argument("--cells", default=os.path.join(kit_root, "spice/sg13g2_stdcell.spice"))
    arguments.add_argument("--models", default=os.path.join(kit_root, "verilog/sg13g2_stdcell.v"))
    options = arguments.parse_args()

    try:
        print(f"netlist_spice: reading {options.verilog}")
        module = parse_module(open(options.verilog).read())
        kit_pins = read_kit_pins(options.cells)
        kit_outputs = read_kit_outputs(options.models)
        ports, lines = convert(module, kit_pins, kit_outputs)
    except (NetlistError, OSError) as error:
        print(f"netlist_spice: error: {error}", file=sys.stderr)
        return 1

    # Count cells and transistors
    transistors = count_transistors(options.cells)
    cell_types = [line.split()[-1] for line in lines]
    total = sum(transistors.get(cell_type, 0) for cell_type in cell_types)

    # Write the subcircuit
    header = [
        f"* {module['name']}: Yosys netlist on sg13g2 standard cells",
        f"* {len(lines)} cells and {total} transistors. The kit's sg13g2_stdcell.spice is not included here.",
        "",
        f".subckt {module['name']} {' '.join(ports)} vdd vss",
    ]
    directory = os.path.dirname(options.spice)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(options.spice, "w") as handle:
        handle.write("\n".join(header + lines + [".ends", ""]))
    print(f"netlist_spice: wrote {options.spice} ({len(lines)} cells, {total} transistors)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
