"""Write a Yosys gate-level netlist as a SPICE subcircuit of the kit's standard cells.

Yosys's own write_spice orders each cell's pins as the Liberty does and adds no supply pins, while the kit's
SPICE subcircuits take their pins in another order with VDD and VSS last. This reads the named connections of
`write_verilog -noattr -noexpr` and puts them in the order of the kit's subcircuit lines.
"""

import argparse
import re
import sys

INSTANCE = re.compile(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\((.*?)\)\s*;", re.S | re.M)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(\\\S+\s|[\w\[\]]+)\s*\)")
ASSIGN = re.compile(r"^\s*assign\s+(\\\S+\s|[\w\[\]]+)\s*=\s*(\\\S+\s|[\w\[\]']+)\s*;", re.M)
HEADER = re.compile(r"^\s*module\s+(\w+)\s*\((.*?)\)\s*;", re.S | re.M)
SUPPLIES = ("VDD", "VSS")


class NetlistError(Exception):
    pass


def spice_name(net):
    """A Verilog net name as a SPICE node name: escapes dropped, bit selects as suffixes."""
    net = net.strip()
    if net.startswith("\\"):
        net = net[1:].strip()
    if "'" in net:
        raise NetlistError(f"constant {net} in the netlist: map constants to tie cells first")
    name = re.sub(r"\[(\d+)\]$", r"_\1", net)
    if not re.fullmatch(r"[A-Za-z_][\w]*", name):
        raise NetlistError(f"net name {net!r} has no plain SPICE form")
    return name


def cell_pins(library_text):
    """Pin order of every subcircuit in the kit's standard-cell SPICE file."""
    pins = {}
    for line in library_text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    if not pins:
        raise NetlistError("no .subckt line in the standard-cell library")
    return pins


def read_module(text):
    header = HEADER.search(text)
    if not header:
        raise NetlistError("no module header")
    ports = [spice_name(port) for port in header.group(2).split(",")]
    body = text[header.end():text.index("endmodule") if "endmodule" in text else len(text)]

    # nets joined by assign statements share one node, named after a port where there is one
    alias = {}

    def find(net):
        while alias.get(net, net) != net:
            net = alias[net]
        return net

    for left, right in ASSIGN.findall(body):
        left, right = find(spice_name(left)), find(spice_name(right))
        if left != right:
            if right in ports:
                left, right = right, left
            alias[right] = left

    instances = []
    for cell, name, connections in INSTANCE.findall(body):
        if cell in ("input", "output", "wire", "assign", "inout"):
            continue
        pairs = CONNECTION.findall(connections)
        if not pairs:
            raise NetlistError(f"instance {name} of {cell} has no named connections")
        instances.append((cell, spice_name(name), {pin: find(spice_name(net)) for pin, net in pairs}))
    if not instances:
        raise NetlistError("no cell instances")
    return header.group(1), ports, instances


def write_subcircuit(module_text, library_text, supplies=("vdd", "vss")):
    name, ports, instances = read_module(module_text)
    pins = cell_pins(library_text)
    lines = [f".subckt {name} {' '.join(supplies)} {' '.join(ports)}"]
    for cell, instance, connections in instances:
        if cell not in pins:
            raise NetlistError(f"cell {cell} is not in the standard-cell library")
        nodes = []
        for pin in pins[cell]:
            if pin in SUPPLIES:
                nodes.append(supplies[SUPPLIES.index(pin)])
            elif pin in connections:
                nodes.append(connections[pin])
            else:
                raise NetlistError(f"pin {pin} of {instance} ({cell}) is not connected")
        unknown = set(connections) - set(pins[cell])
        if unknown:
            raise NetlistError(f"{instance} ({cell}) connects pins the library lacks: {sorted(unknown)}")
        lines.append(f"x{instance.strip('_')} {' '.join(nodes)} {cell}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("library")
    parser.add_argument("output")
    parser.add_argument("--include", help="library file for the deck to include ahead of the subcircuit")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            module_text = handle.read()
        with open(args.library) as handle:
            library_text = handle.read()
        text = write_subcircuit(module_text, library_text)
    except (OSError, NetlistError) as error:
        print(f"ctrl_spice: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(f"* written by tools/ctrl_spice.py from {args.netlist}\n")
        if args.include:
            handle.write(f".include {args.include}\n")
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
