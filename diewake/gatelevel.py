"""Gate-level netlist to a SPICE subcircuit."""

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLY_PINS = {"VDD": "vddd", "VSS": "vss"}
CONSTANT_NETS = {"0": "vss", "1": "vddd"}


class NetlistError(Exception):
    """A netlist or cell library that is missing or cannot be converted."""


def read_subcircuit_pins(path):
    """Pin order of every subcircuit in a SPICE library, keyed by name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from None

    # Join continuation lines before reading the headers
    text = re.sub(r"\n\+", " ", text)
    pins = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field and field != "params:"]
    if not pins:
        raise NetlistError(f"{path} holds no subcircuit")
    return pins


def spice_name(text):
    """A SPICE-safe version of a Yosys net or cell name."""
    name = re.sub(r"[^A-Za-z0-9_]", "_", text.lstrip("\\$"))
    return name.strip("_") or "unnamed"


def port_bit_names(ports):
    """Pin names of the module's ports, one per bit, with a bus bit as its name and index."""
    names = {}
    order = []
    for port, description in ports.items():
        bits = description["bits"]
        for index, bit in enumerate(bits):
            name = spice_name(port) + (str(index) if len(bits) > 1 else "")
            if isinstance(bit, str):
                raise NetlistError(f"port {port} bit {index} is tied to {bit!r}")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {name} share one net, which a subcircuit cannot hold")
            names[bit] = name
            order.append(name)
    return names, order


def convert(netlist, library_pins, top=None):
    """SPICE text of one module of a Yosys JSON netlist, with supply pins vddd and vss."""
    modules = netlist.get("modules") if isinstance(netlist, dict) else None
    if not modules:
        raise NetlistError("the netlist holds no module")
    if top is None:
        tops = [name for name, module in modules.items() if module.get("attributes", {}).get("top")]
        if len(tops) != 1:
            raise NetlistError(f"cannot tell the top module among {sorted(modules)}")
        top = tops[0]
    if top not in modules:
        raise NetlistError(f"the netlist has no module {top}")
    module = modules[top]

    # Name each net after its port or its first visible name
    names, pin_order = port_bit_names(module.get("ports", {}))
    for supply in SUPPLY_PINS.values():
        if supply in pin_order:
            raise NetlistError(f"a port is already named {supply}")
    taken = set(names.values())
    for net, description in sorted(module.get("netnames", {}).items(), key=lambda item: (item[1].get("hide_name", 0), item[0])):
        for index, bit in enumerate(description["bits"]):
            if isinstance(bit, str) or bit in names:
                continue
            name = "n_" + spice_name(net) + (f"_{index}" if len(description["bits"]) > 1 else "")
            while name in taken:
                name += "_"
            names[bit] = name
            taken.add(name)

    # Write one instance per cell
    lines = [f"* {top}, gate level, from Yosys", f".subckt {top} " + " ".join(pin_order + ["vddd", "vss"])]
    unconnected = 0
    instances = set()
    for cell_name, cell in sorted(module.get("cells", {}).items()):
        kind = cell["type"]
        if kind not in library_pins:
            raise NetlistError(f"cell {cell_name} is a {kind}, which the SPICE library lacks")
        connections = cell.get("connections", {})
        extra = set(connections) - set(library_pins[kind])
        if extra:
            raise NetlistError(f"cell {cell_name} ({kind}) has pins {sorted(extra)} that the SPICE library lacks")
        nodes = []
        for pin in library_pins[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            bits = connections.get(pin, [])
            if len(bits) > 1:
                raise NetlistError(f"cell {cell_name} pin {pin} is {len(bits)} bits wide")
            if not bits:
                unconnected += 1
                nodes.append(f"unconnected_{unconnected}")
            elif isinstance(bits[0], str):
                if bits[0] not in CONSTANT_NETS:
                    raise NetlistError(f"cell {cell_name} pin {pin} is tied to {bits[0]!r}")
                nodes.append(CONSTANT_NETS[bits[0]])
            else:
                nodes.append(names[bits[0]])
        instance = "x" + spice_name(cell_name)
        while instance in instances:
            instance += "_"
        instances.add(instance)
        lines.append(f"{instance} {' '.join(nodes)} {kind}")
    if not instances:
        raise NetlistError(f"module {top} holds no cell")

    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("library", help="SPICE netlist of the standard cells")
    parser.add_argument("output", help="SPICE subcircuit to write")
    parser.add_argument("--top", help="module to convert, by default the top")
    options = parser.parse_args(arguments)
    try:
        try:
            netlist = json.loads(Path(options.netlist).read_text())
        except OSError as error:
            raise NetlistError(f"cannot read {options.netlist}: {error}") from None
        except json.JSONDecodeError as error:
            raise NetlistError(f"{options.netlist} is not JSON: {error}") from None
        text = convert(netlist, read_subcircuit_pins(options.library), options.top)
    except NetlistError as error:
        print(f"gatelevel: {error}", file=sys.stderr)
        return 1
    Path(options.output).write_text(text)
    count = sum(1 for line in text.splitlines() if line.startswith("x"))
    print(f"gatelevel: wrote {options.output} with {count} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
