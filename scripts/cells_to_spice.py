#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cells_to_spice.py: synthesised JSON netlist to a kit-cell SPICE netlist
# ------------------------------------------------------------------------------
"""Writes the synthesised controller as one SPICE subcircuit of kit cells.

Usage: cells_to_spice.py NETLIST.json TOP KIT_CELLS.spice OUT.spice
"""

import json
import re
import sys

SUPPLIES = {"VGND": "VGND", "VNB": "VGND", "VPB": "VPWR", "VPWR": "VPWR"}


def cell_ports(text):
    """The port order of every subcircuit of the kit's netlist."""
    return {match[1].lower(): match[2].split() for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)", text)}


def convert(design, top, ports_of):
    module = design["modules"][top]
    names = {}
    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            names[bit] = name if len(port["bits"]) == 1 else f"{name}_{index}"
    pins = [names[bit] for port in module["ports"].values() for bit in port["bits"]]

    def net(bit):
        if bit in ("0", "1"):
            raise ValueError("a constant reached a cell pin; map it to a tie cell first")
        return names.get(bit, f"n{bit}")

    lines = [f".subckt {top}_cells {' '.join(pins)} VPWR VGND"]
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        order = ports_of.get(kind.lower())
        if order is None:
            raise ValueError(f"{kind} is not a kit cell")
        nodes = []
        for port in order:
            if port in SUPPLIES:
                nodes.append(SUPPLIES[port])
            elif port in cell["connections"] and len(cell["connections"][port]) == 1:
                nodes.append(net(cell["connections"][port][0]))
            else:
                raise ValueError(f"{name}: pin {port} of {kind} is unconnected")
        lines.append(f"X{index} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}_cells")
    return "\n".join(lines) + "\n", len(module["cells"])


def main(argv):
    if len(argv) != 5:
        print(__doc__, file=sys.stderr)
        return 2
    with open(argv[1]) as stream:
        design = json.load(stream)
    with open(argv[3]) as stream:
        ports_of = cell_ports(stream.read())
    try:
        text, count = convert(design, argv[2], ports_of)
    except (KeyError, ValueError) as error:
        print(f"cells_to_spice: {error}", file=sys.stderr)
        return 1
    with open(argv[4], "w") as stream:
        stream.write(f"* {argv[2]} as kit cells, written by scripts/cells_to_spice.py\n" + text)
    print(f"cells_to_spice: {count} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
