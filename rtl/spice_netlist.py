"""Write the synthesised controller as a SPICE subcircuit of kit cells.

Usage: python3 rtl/spice_netlist.py NETLIST.json CELLS.spice OUT.spice
"""

import json
import re
import sys


def cell_ports(path):
    """Port order of every subcircuit in the kit's cell netlist."""
    ports = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                ports[words[1]] = words[2:]
    return ports


def net_names(module):
    """Readable name of every bit, preferring public names and whole-bit nets."""
    names = {}
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            label = name if len(bits) == 1 else f"{name}[{index + net.get('offset', 0)}]"
            names[bit] = re.sub(r"[^A-Za-z0-9_]", "_", label.lstrip("\\$")).strip("_")
    return names


def main(netlist_path, cells_path, out_path):
    with open(netlist_path) as handle:
        design = json.load(handle)
    top = next(name for name, module in design["modules"].items()
               if int(module.get("attributes", {}).get("top", "0"), 2) == 1)
    module = design["modules"][top]
    ports = cell_ports(cells_path)
    names = net_names(module)

    # order the subcircuit pins as the module's ports, bit by bit
    pins = []
    for name, port in module["ports"].items():
        pins += [names[bit] for bit in port["bits"]]

    lines = [f"* {top}, written from its synthesised netlist", f".subckt {top} {' '.join(pins)} VDD VSS"]
    for count, (name, cell) in enumerate(sorted(module["cells"].items())):
        if cell["type"] not in ports:
            raise SystemExit(f"{name}: {cell['type']} is not a kit cell")
        nodes = []
        for pin in ports[cell["type"]]:
            if pin in ("VDD", "VSS"):
                nodes.append(pin)
                continue
            bits = cell["connections"].get(pin)
            if bits is None or len(bits) != 1:
                raise SystemExit(f"{name}: pin {pin} of {cell['type']} is not connected once")
            bit = bits[0]
            nodes.append({"0": "VSS", "1": "VDD"}.get(bit, names.get(bit)) if isinstance(bit, str) else names[bit])
            if nodes[-1] is None:
                raise SystemExit(f"{name}: pin {pin} is undefined")
        lines.append(f"x{count} {' '.join(nodes)} {cell['type']}")
    lines.append(f".ends {top}")
    with open(out_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {out_path}: {len(module['cells'])} cells, pins {' '.join(pins)}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    main(*sys.argv[1:])
