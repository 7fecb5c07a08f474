#!/usr/bin/env python3
"""Gate netlist to SPICE subcircuit of kit cells"""

import argparse
import os
import re
import subprocess
import sys
import tempfile

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
OPEN = "open_pin_"
HIGH = "const_one"
LOW = "const_zero"


class NetlistError(Exception):
    pass


def read_kit_pins(spice_path):
    pins = {}
    with open(spice_path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                pins[fields[1]] = fields[2:]
    if not pins:
        raise NetlistError(f"no .subckt found in {spice_path}")
    return pins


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


def blackboxes(kit_pins):
    """Kit cells as Verilog black boxes whose ports follow the SPICE subcircuits."""
    lines = []
    for cell, pins in sorted(kit_pins.items()):
        ports = ", ".join(pins)
        lines.append(f"(* blackbox *) module {cell} ({ports}); inout {ports}; endmodule")
    return "\n".join(lines) + "\n"


def write_spice(verilog, top, kit_pins, directory):
    """Let Yosys write the netlist, with the kit's port order, into directory."""
    stub = os.path.join(directory, "kit_cells.v")
    spice = os.path.join(directory, f"{top}.yosys.spice")
    with open(stub, "w") as handle:
        handle.write(blackboxes(kit_pins))

    # Write the top as a subcircuit
    # Yosys writes the top module's cells without a .SUBCKT line, so its top
    # attribute is cleared after the hierarchy is checked.
    script = "; ".join([
        f"read_verilog -lib {stub}",
        f"read_verilog {verilog}",
        f"hierarchy -check -top {top}",
        f"setattr -mod -unset top {top}",
        f"write_spice -big_endian -pos {HIGH} -neg {LOW} -nc_prefix {OPEN} {spice}",
    ])
    result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                            env=dict(os.environ, TMPDIR="/tmp", TERM="xterm"))
    if result.returncode != 0:
        raise NetlistError(f"yosys write_spice failed: {(result.stdout + result.stderr).strip()[-400:]}")
    with open(spice) as handle:
        return handle.read()


def node_name(text, ports):
    """Flat name of a Yosys net: port bits join their index, inner bits take an underscore."""
    match = re.fullmatch(r"(.+)\.(\d+)", text)
    if match and match.group(1) in ports:
        return f"{match.group(1)}{match.group(2)}"
    name = re.sub(r"[^A-Za-z0-9_]", "_", text).strip("_")
    return name if name[:1].isalpha() else f"n{name}"


def convert(text, top, kit_pins):
    """Return the subcircuit's port list and instance lines."""
    header = None
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].upper()
        if keyword == ".SUBCKT" and fields[1] == top:
            header = fields[2:]
        elif keyword == ".ENDS":
            continue
        elif keyword.startswith("X"):
            lines.append(fields)
        else:
            raise NetlistError(f"unexpected line from write_spice (a port-to-port wire needs a buffer): {line}")
    if header is None:
        raise NetlistError(f"write_spice wrote no .SUBCKT {top}")

    # Name the port bits
    port_roots = {re.sub(r"\.\d+$", "", port) for port in header}
    ports = [node_name(port, port_roots) for port in header]
    if len(set(ports)) != len(ports) or set(ports) & set(SUPPLIES.values()):
        raise NetlistError(f"port names clash: {ports}")

    # Put the supplies on their pins
    instances = []
    for fields in lines:
        label, nodes, cell = fields[0], fields[1:-1], fields[-1]
        if cell not in kit_pins:
            raise NetlistError(f"unknown cell {cell} ({label})")
        pins = kit_pins[cell]
        if len(nodes) != len(pins):
            raise NetlistError(f"{label} ({cell}) has {len(nodes)} nodes for {len(pins)} pins")
        named = []
        for pin, node in zip(pins, nodes):
            if pin in SUPPLIES:
                if not node.startswith(OPEN):
                    raise NetlistError(f"{label} ({cell}) connects its supply pin {pin} to {node}")
                named.append(SUPPLIES[pin])
            elif node.startswith(OPEN):
                raise NetlistError(f"pin {pin} of {label} ({cell}) is unconnected")
            elif node in (HIGH, LOW):
                raise NetlistError(f"pin {pin} of {label} ({cell}) is tied to a constant without a tie cell")
            else:
                named.append(node_name(node, port_roots))
        instances.append(f"{label} {' '.join(named)} {cell}")
    if not instances:
        raise NetlistError("the netlist holds no cells")
    return ports, instances


def arguments(description, source, source_help):
    """Return the command line shared by the netlist writers: source, output, top and the kit's cells."""
    kit_root = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell")
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument(source, help=source_help)
    parser.add_argument("spice", help="SPICE subcircuit to write")
    parser.add_argument("--top", default="chopgen")
    parser.add_argument("--cells", default=os.path.join(kit_root, "spice/sg13g2_stdcell.spice"))
    return parser


def main():
    options = arguments(__doc__, "verilog", "gate netlist from Yosys").parse_args()

    try:
        print(f"netlist_spice: reading {options.verilog}")
        kit_pins = read_kit_pins(options.cells)
        with tempfile.TemporaryDirectory(dir=os.path.dirname(options.spice) or ".") as directory:
            text = write_spice(options.verilog, options.top, kit_pins, directory)
        ports, lines = convert(text, options.top, kit_pins)
    except (NetlistError, OSError) as error:
        print(f"netlist_spice: error: {error}", file=sys.stderr)
        return 1

    # Count cells and transistors
    transistors = count_transistors(options.cells)
    total = sum(transistors.get(line.split()[-1], 0) for line in lines)

    # Write the subcircuit
    header = [
        f"* {options.top}: Yosys netlist on sg13g2 standard cells",
        f"* {len(lines)} cells and {total} transistors. The kit's sg13g2_stdcell.spice is not included here.",
        "",
        f".subckt {options.top} {' '.join(ports)} vdd vss",
    ]
    with open(options.spice, "w") as handle:
        handle.write("\n".join(header + lines + [".ends", ""]))
    print(f"netlist_spice: wrote {options.spice} ({len(lines)} cells, {total} transistors)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
