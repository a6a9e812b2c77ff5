#!/usr/bin/env python3
"""Write a Yosys JSON netlist of sky130_fd_sc_hd cells as a SPICE subcircuit."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CELL_PREFIX = "sky130_fd_sc_hd__"
SUPPLY_PINS = {"VPWR": "VCCD", "VPB": "VCCD", "VGND": "VSS", "VNB": "VSS"}
CONSTANT_NETS = {"0": "VSS", "1": "VCCD"}


class NetlistError(Exception):
    pass


def read_cell_pins(spice_path):
    try:
        text = Path(spice_path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {spice_path}: {error}") from error

    # join continuation lines before looking for .subckt cards
    text = re.sub(r"\n\+", " ", text)
    pins = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise NetlistError(f"no .subckt found in {spice_path}")
    return pins


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_") or "net"


def pick_top(modules, top):
    if top is not None:
        if top not in modules:
            raise NetlistError(f"module {top} not in the netlist")
        return top
    tops = [name for name, module in modules.items()
            if int(str(module.get("attributes", {}).get("top", "0")), 2)]
    if len(tops) != 1:
        raise NetlistError("cannot tell the top module, give --top")
    return tops[0]


def name_nets(module):
    names = {}
    ports = module.get("ports", {})
    taken = set(SUPPLY_PINS.values())

    # ports first, then public wires, then the rest by bit number
    for port, info in ports.items():
        if len(info["bits"]) != 1:
            raise NetlistError(f"port {port} is {len(info['bits'])} bits wide, split it in synthesis")
        bit = info["bits"][0]
        if not isinstance(bit, int):
            raise NetlistError(f"port {port} is tied to constant {bit}, it needs a tie cell")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {port} share one net, it needs a buffer")
        if port in taken:
            raise NetlistError(f"port {port} clashes with a supply net")
        names[bit] = port
        taken.add(port)

    for wire, info in module.get("netnames", {}).items():
        if info.get("hide_name", 0):
            continue
        width = len(info["bits"])
        for index, bit in enumerate(info["bits"]):
            if not isinstance(bit, int) or bit in names:
                continue
            base = spice_name(wire if width == 1 else f"{wire}_{index}")
            candidate = base
            suffix = 1
            while candidate in taken:
                candidate = f"{base}_{suffix}"
                suffix += 1
            names[bit] = candidate
            taken.add(candidate)
    return names, taken


def pin_direction(modules, cell, pin):
    direction = cell.get("port_directions", {}).get(pin)
    if direction is None:
        port = modules.get(cell["type"], {}).get("ports", {}).get(pin, {})
        direction = port.get("direction")
    return direction


def convert(netlist, cell_pins, top=None):
    modules = netlist.get("modules")
    if not modules:
        raise NetlistError("no modules in the netlist")
    top = pick_top(modules, top)
    module = modules[top]
    names, taken = name_nets(module)

    def net(bit, where):
        if isinstance(bit, int):
            if bit not in names:
                candidate = f"n{bit}"
                while candidate in taken:
                    candidate += "_"
                names[bit] = candidate
                taken.add(candidate)
            return names[bit]
        if bit in CONSTANT_NETS:
            return CONSTANT_NETS[bit]
        raise NetlistError(f"{where} is driven by {bit!r}, which has no SPICE equivalent")

    lines = []
    instance_names = set()
    hidden = 0
    for cell_name, cell in module.get("cells", {}).items():
        cell_type = cell["type"]
        if not cell_type.startswith(CELL_PREFIX) or cell_type not in cell_pins:
            raise NetlistError(f"cell {cell_name} has type {cell_type}, which is not a {CELL_PREFIX} kit cell")

        if cell.get("hide_name", 0):
            instance = f"Xc{hidden}"
            hidden += 1
        else:
            instance = "X" + spice_name(cell_name)
        while instance in instance_names:
            instance += "_"
        instance_names.add(instance)

        connections = cell.get("connections", {})
        pins = cell_pins[cell_type]
        extra = sorted(set(connections) - set(pins))
        if extra:
            raise NetlistError(f"cell {cell_name} ({cell_type}) has pins {', '.join(extra)} that the kit cell lacks")

        nodes = []
        for pin in pins:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            if pin not in connections:
                # an unused output (the spare pin of a tie cell) gets a node of its own
                if pin_direction(modules, cell, pin) == "output":
                    nodes.append(f"{instance}_{pin}")
                    continue
                raise NetlistError(f"cell {cell_name} ({cell_type}) has no connection on pin {pin}")
            bits = connections[pin]
            if len(bits) != 1:
                raise NetlistError(f"cell {cell_name} pin {pin} is {len(bits)} bits wide")
            nodes.append(net(bits[0], f"cell {cell_name} pin {pin}"))
        lines.append(" ".join([instance, *nodes, cell_type]))

    if not lines:
        raise NetlistError(f"module {top} has no cells")

    ports = list(module.get("ports", {}))
    return top, ports, lines


def render(top, ports, lines, source):
    header = [
        f"* {top} in sky130_fd_sc_hd cells, generated by tools/netlist_spice.py from {source}",
        f".subckt {top} {' '.join(ports)} VCCD VSS",
    ]
    return "\n".join(header + lines + [".ends", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="netlist from Yosys write_json")
    parser.add_argument("-o", "--out", required=True, help="SPICE file to write")
    parser.add_argument("--top", help="module to convert (default: the one marked top)")
    parser.add_argument("--cells", help="kit cell SPICE, read for pin order (default: under $PDK_ROOT)")
    args = parser.parse_args(argv)

    try:
        cells = args.cells
        if cells is None:
            if not os.environ.get("PDK_ROOT"):
                raise NetlistError("PDK_ROOT is not set and no --cells was given")
            cells = str(Path(os.environ["PDK_ROOT"]) / KIT_SPICE)
        try:
            netlist = json.loads(Path(args.json).read_text())
        except OSError as error:
            raise NetlistError(f"cannot read {args.json}: {error}") from error
        except json.JSONDecodeError as error:
            raise NetlistError(f"{args.json} is not JSON: {error}") from error
        top, ports, lines = convert(netlist, read_cell_pins(cells), args.top)
    except NetlistError as error:
        print(f"netlist_spice: error: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(top, ports, lines, args.json))
    print(f"netlist_spice: {len(lines)} cells written to {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
