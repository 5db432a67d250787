#!/usr/bin/env python3
"""Convert a Yosys BLIF gate netlist of kit cells into a SPICE subcircuit."""

import argparse
import re
import sys

SUPPLY_NETS = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}

# Yosys leaves unused cell outputs (the LO of a tie cell, for example) out of
# the netlist. Only these kit output names may be left dangling, so an input
# that lost its connection still stops the conversion.
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "GCLK", "HI", "LO", "COUT", "COUT_N", "SUM", "Z"}

CONSTANT_NETS = {"$true", "$false", "$undef"}


class ConversionError(Exception):
    pass


def join_continuations(lines, marker):
    """Join SPICE '+' lines or BLIF trailing backslashes, keeping line numbers."""
    joined = []
    for number, raw in enumerate(lines, start=1):
        line = raw.rstrip("\n")
        if marker == "+" and line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
            continue
        if marker == "\\" and joined and joined[-1][1].endswith("\\"):
            joined[-1] = (joined[-1][0], joined[-1][1][:-1] + " " + line)
            continue
        joined.append((number, line))
    return joined


def read_kit(path):
    """Return {cell: [pins]} from the kit's SPICE subcircuit headers."""
    with open(path) as handle:
        lines = handle.readlines()
    cells = {}
    for _, line in join_continuations(lines, "+"):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if len(fields) < 2:
                raise ConversionError(f"{path}: .subckt line without a name")
            cells[fields[1]] = fields[2:]
    if not cells:
        raise ConversionError(f"{path}: no .subckt found, is this the kit cell netlist?")
    return cells


def parse_blif(text, source="netlist"):
    """Return (model, inputs, outputs, instances, connections)."""
    model = None
    inputs, outputs, instances, connections = [], [], [], []
    ended = False
    for number, line in join_continuations(text.splitlines(), "\\"):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        where = f"{source}:{number}"
        if ended:
            raise ConversionError(f"{where}: text after .end")
        fields = line.split()
        keyword = fields[0]

        if keyword == ".model":
            if model is not None or len(fields) != 2:
                raise ConversionError(f"{where}: expected one .model with one name")
            model = fields[1]
        elif keyword == ".inputs":
            inputs.extend(fields[1:])
        elif keyword == ".outputs":
            outputs.extend(fields[1:])
        elif keyword in (".subckt", ".gate"):
            if len(fields) < 3:
                raise ConversionError(f"{where}: cell without connections")
            pins = {}
            for item in fields[2:]:
                pin, equals, net = item.partition("=")
                if not equals or not pin or not net:
                    raise ConversionError(f"{where}: cannot read connection '{item}'")
                if pin in pins:
                    raise ConversionError(f"{where}: pin {pin} connected twice")
                pins[pin] = net
            instances.append((where, fields[1], pins))
        elif keyword == ".conn":
            if len(fields) != 3:
                raise ConversionError(f"{where}: .conn needs two nets")
            connections.append((where, fields[1], fields[2]))
        elif keyword in (".cname", ".attr", ".param"):
            pass
        elif keyword == ".names":
            raise ConversionError(
                f"{where}: logic left as .names, not mapped to kit cells "
                "(write the BLIF with -conn -impltf after abc and hilomap)")
        elif keyword == ".end":
            ended = True
        else:
            raise ConversionError(f"{where}: cannot parse '{line}'")

    if model is None:
        raise ConversionError(f"{source}: no .model line")
    if not ended:
        raise ConversionError(f"{source}: no .end line, the netlist looks truncated")
    if not instances:
        raise ConversionError(f"{source}: no cells in model {model}")
    return model, inputs, outputs, instances, connections


class NetNames:
    """Merge aliased nets and give them SPICE-safe names, ports first."""

    def __init__(self, ports):
        self.ports = list(ports)
        self.parent = {}
        self.names = {}
        self.used = set()
        for port in self.ports:
            self.names[port] = port
            self.used.add(port.lower())

    def find(self, net):
        while self.parent.get(net, net) != net:
            net = self.parent[net]
        return net

    def join(self, where, first, second):
        first, second = self.find(first), self.find(second)
        if first == second:
            return
        if first in self.ports and second in self.ports:
            raise ConversionError(f"{where}: ports {first} and {second} are shorted")
        if second in self.ports:
            first, second = second, first
        self.parent[second] = first

    def name(self, net):
        root = self.find(net)
        if root in CONSTANT_NETS:
            raise ConversionError(f"constant net {root} reached a cell, map it to a tie cell")
        if root not in self.names:
            if root.startswith("$"):
                base = "n"
            else:
                base = re.sub(r"[^A-Za-z0-9_]", "_", root).strip("_") or "n"
            candidate = base if base != "n" else "n1"
            index = 1
            while candidate.lower() in self.used:
                index += 1
                candidate = f"{base}{index}" if base == "n" else f"{base}_{index}"
            self.names[root] = candidate
            self.used.add(candidate.lower())
        return self.names[root]


def convert(blif_text, kit_cells, source="netlist"):
    """Return the SPICE text of the BLIF model as one .subckt."""
    model, inputs, outputs, instances, connections = parse_blif(blif_text, source)
    ports = inputs + outputs
    for port in ports:
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", port):
            raise ConversionError(f"port name '{port}' is not a plain identifier")
    if {"vdd", "vss"} & {port.lower() for port in ports}:
        raise ConversionError("the design already has a port named vdd or vss")

    nets = NetNames(ports)
    for where, first, second in connections:
        nets.join(where, first, second)

    body = []
    driven_ports = set()
    for index, (where, cell, pins) in enumerate(instances):
        if cell not in kit_cells:
            raise ConversionError(f"{where}: cell {cell} is not in the kit netlist")
        kit_pins = kit_cells[cell]
        for pin in pins:
            if pin not in kit_pins:
                raise ConversionError(f"{where}: {cell} has no pin {pin} in the kit netlist")
            if pin in SUPPLY_NETS:
                raise ConversionError(f"{where}: supply pin {pin} of {cell} is in the netlist")

        instance = f"X{index}"
        nodes = []
        for pin in kit_pins:
            if pin in SUPPLY_NETS:
                nodes.append(SUPPLY_NETS[pin])
            elif pin in pins:
                node = nets.name(pins[pin])
                nodes.append(node)
                if node in ports:
                    driven_ports.add(node)
            elif pin in OUTPUT_PINS:
                nodes.append(f"{instance}_{pin.lower()}_open")
            else:
                raise ConversionError(f"{where}: input pin {pin} of {cell} is not connected")
        body.append(f"{instance} {' '.join(nodes)} {cell}")

    for port in ports:
        if port not in driven_ports:
            raise ConversionError(f"port {port} reaches no cell")

    lines = [f"* {model}, gate netlist in kit cells",
             f".subckt {model} {' '.join(ports)} vdd vss"]
    lines.extend(body)
    lines.append(f".ends {model}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="BLIF from Yosys write_blif -conn -impltf")
    parser.add_argument("--kit", required=True, help="kit SPICE file with the cell subcircuits")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    args = parser.parse_args(argv)

    try:
        kit_cells = read_kit(args.kit)
        with open(args.netlist) as handle:
            text = handle.read()
        spice = convert(text, kit_cells, source=args.netlist)
    except (ConversionError, OSError) as error:
        print(f"gates_to_spice: error: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())
