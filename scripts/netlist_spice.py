#!/usr/bin/env python3
# ==============================================================================
# netlist_spice.py -- Yosys JSON netlist to a SPICE subcircuit
# ==============================================================================
"""Write a synthesized module as a SPICE subcircuit of kit standard cells.

Cell pins follow the order of the .subckt lines in the kit's SPICE library.
Bus bits become names such as ctlp6. VPWR and VPB go to vdd, VGND and VNB to
vss, which are appended to the module's ports.
"""

import argparse
import json
import re
import sys

SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def read_cell_ports(spice_path):
    """Map each kit cell name to its pin order."""
    ports = {}
    with open(spice_path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                ports[fields[1]] = fields[2:]
    return ports


def bit_names(module):
    """Name every net bit after the port or named wire that carries it."""
    names = {}
    for kind in ("ports", "netnames"):
        for name, item in module[kind].items():
            if kind == "netnames" and item.get("hide_name"):
                continue
            bits = item["bits"]
            clean = re.sub(r"[^A-Za-z0-9_]", "_", name)
            for index, bit in enumerate(bits):
                if isinstance(bit, str):
                    continue
                label = clean if len(bits) == 1 else f"{clean}{index}"
                names.setdefault(bit, label)
    return names


def port_list(module):
    order = []
    for name, item in module["ports"].items():
        width = len(item["bits"])
        if width == 1:
            order.append(name)
        else:
            order.extend(f"{name}{index}" for index in reversed(range(width)))
    return order


def convert(netlist, top, cell_ports):
    if top not in netlist.get("modules", {}):
        raise ValueError(f"module {top} is not in the netlist")
    module = netlist["modules"][top]
    names = bit_names(module)

    def net(bit):
        if isinstance(bit, str):
            raise ValueError(f"constant {bit} on a cell pin; map constants to cells first")
        return names.get(bit, f"n{bit}")

    lines = [f".subckt {top} " + " ".join(port_list(module) + ["vdd", "vss"])]
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in cell_ports:
            raise ValueError(f"cell {name} is a {kind}, which the kit library lacks")
        pins = []
        for pin in cell_ports[kind]:
            if pin in SUPPLY:
                pins.append(SUPPLY[pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise ValueError(f"pin {pin} of {name} is {len(bits)} bits wide")
                pins.append(net(bits[0]))
            else:
                raise ValueError(f"pin {pin} of {name} ({kind}) is not connected")
        lines.append(f"x{index} " + " ".join(pins) + f" {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("json")
    parser.add_argument("--top", required=True)
    parser.add_argument("--cells", required=True, help="kit SPICE library")
    parser.add_argument("--output", required=True)
    args = parser.parse_args()

    with open(args.json) as handle:
        netlist = json.load(handle)
    text = convert(netlist, args.top, read_cell_ports(args.cells))
    header = (f"* {args.output} -- written by scripts/netlist_spice.py from "
              f"{args.json}; do not edit\n")
    with open(args.output, "w") as handle:
        handle.write(header + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
