"""SPICE subcircuit of kit cells from a mapped Yosys JSON netlist.

The pins of each cell follow its `.subckt` line in the kit's SPICE file, and
the subcircuit gets the supply ports `vdd` and `vss` after its own ports.
"""

import argparse
import json
import re
import sys

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}


def read_pin_orders(path):
    """Pin lists of the .subckt lines of a SPICE library, by lower-case cell name."""
    orders = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt":
                orders[words[1].lower()] = words[2:]
    if not orders:
        raise ValueError(f"{path}: no .subckt line")
    return orders


def node_name(name, bit, width):
    name = name.lstrip("\\")
    if width > 1:
        name = f"{name}_{bit}"
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
        raise ValueError(f"net name {name!r} is not a plain SPICE node name")
    return name.lower()


def net_names(module):
    """A node name for every bit number of the module, ports first, then named nets."""
    names = {}
    for port_name, port in module["ports"].items():
        width = len(port["bits"])
        for k, bit in enumerate(port["bits"]):
            if not isinstance(bit, int):
                raise ValueError(f"port {port_name} is tied to the constant {bit!r}")
            if bit in names:
                raise ValueError(f"ports {names[bit]} and {port_name} are the same net")
            names[bit] = node_name(port_name, k, width)
    public = sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0))
    for net_name, net in public:
        if net.get("hide_name", 0):
            continue
        width = len(net["bits"])
        for k, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                names[bit] = node_name(net_name, k, width)
    taken = set(names.values())
    if taken & set(SUPPLIES.values()):
        raise ValueError("a net of the module is named like a supply")
    return names


def subcircuit(netlist, top, pin_orders):
    modules = netlist.get("modules", {})
    if top not in modules:
        raise ValueError(f"module {top} is not in the netlist")
    module = modules[top]
    names = net_names(module)

    def node(bit):
        if isinstance(bit, str):
            if bit not in CONSTANTS:
                raise ValueError(f"undefined constant {bit!r} in the netlist")
            return CONSTANTS[bit]
        if bit not in names:
            names[bit] = f"n{bit}"
        return names[bit]

    ports = [names[bit] for port in module["ports"].values() for bit in port["bits"]]
    lines = [f".subckt {top} {' '.join(ports)} vdd vss"]
    for k, (cell_name, cell) in enumerate(module["cells"].items()):
        kind = cell["type"]
        if kind.lower() not in pin_orders:
            raise ValueError(f"cell {cell_name} is of type {kind}, which the kit library lacks")
        pins = pin_orders[kind.lower()]
        connections = cell["connections"]
        nodes = []
        for pin in pins:
            if pin.upper() in SUPPLIES and pin not in connections:
                nodes.append(SUPPLIES[pin.upper()])
                continue
            if pin not in connections:
                raise ValueError(f"pin {pin} of cell {cell_name} ({kind}) is not connected")
            bits = connections[pin]
            if len(bits) != 1:
                raise ValueError(f"pin {pin} of cell {cell_name} has {len(bits)} bits")
            nodes.append(node(bits[0]))
        extra = set(connections) - set(pins)
        if extra:
            raise ValueError(f"cell {cell_name} ({kind}) has pins {sorted(extra)} that the kit cell lacks")
        lines.append(f"x{k} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("json", help="Yosys write_json output")
    parser.add_argument("cells", help="the kit's SPICE library of the standard cells")
    parser.add_argument("--top", required=True)
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.json) as handle:
            netlist = json.load(handle)
        lines = subcircuit(netlist, args.top, read_pin_orders(args.cells))
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(f"* {args.top}, kit cells mapped by yosys, written by vibsig.netlist\n")
        handle.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
