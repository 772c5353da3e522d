"""Writes the synthesised controller as a SPICE subcircuit of the kit's standard cells.

Yosys knows the cells' logic pins only, so the supply pins and the pin order are taken
from the kit's own SPICE subcircuits.
"""

import argparse
import json
import re
import sys
from pathlib import Path


def cell_ports(kit_spice):
    ports = {}
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)$", Path(kit_spice).read_text()):
        ports[match[1]] = match[2].split()
    return ports


def bit_names(module):
    names = {}
    for name, net in sorted(module["netnames"].items(), key=lambda item: (item[1].get("hide_name", 0), item[0])):
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                names[bit] = name if len(bits) == 1 else f"{name}[{index}]"
    return names


def spice_name(name):
    name = name.lstrip("\\$").replace("[", "_").replace("]", "").replace("$", "_").replace(".", "_").replace(":", "_")
    return re.sub(r"[^\w]", "_", name)


def netlist(design, top, ports):
    module = design["modules"][top]
    names = bit_names(module)
    pins = []
    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            pins.append(spice_name(name if len(port["bits"]) == 1 else f"{name}[{index}]"))
    lines = [f".subckt {top} VDD VSS " + " ".join(pins)]

    # instances
    for count, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in ports:
            raise SystemExit(f"ctrl_spice: cell {kind} is not in the kit's SPICE")
        nodes = []
        for pin in ports[kind]:
            if pin in ("VDD", "VSS"):
                nodes.append(pin)
                continue
            bits = cell["connections"].get(pin)
            if bits is None or len(bits) != 1:
                raise SystemExit(f"ctrl_spice: pin {pin} of {name} ({kind}) is not connected to one bit")
            bit = bits[0]
            if bit in ("0", "1"):
                raise SystemExit(f"ctrl_spice: pin {pin} of {name} is tied to a constant; map ties to cells first")
            nodes.append(spice_name(names.get(bit, f"n{bit}")))
        lines.append(f"x{count} " + " ".join(nodes) + f" {kind}")

    # ports driven from each other
    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            pin = spice_name(name if len(port["bits"]) == 1 else f"{name}[{index}]")
            net = spice_name(names[bit]) if isinstance(bit, int) else None
            if net is None:
                raise SystemExit(f"ctrl_spice: port {pin} is a constant; map ties to cells first")
            if net != pin:
                lines.append(f"r_{pin} {net} {pin} 1m")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("json")
    parser.add_argument("kit_spice")
    parser.add_argument("output")
    parser.add_argument("--top", default="weald_ctrl")
    args = parser.parse_args(argv)
    design = json.loads(Path(args.json).read_text())
    text = "* weald_ctrl, written by scripts/ctrl_spice.py from the Yosys netlist\n" + netlist(design, args.top, cell_ports(args.kit_spice))
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
