#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# netlist_spice.py  gate-level Verilog to a kit-cell SPICE subcircuit
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path


class NetlistError(Exception):
    pass


# ---------------------------------------------------------------------------
# SPICE cell library
# ---------------------------------------------------------------------------

def read_library(text, source="library"):
    """Return {cell: [port, ...]} from the .subckt lines of a SPICE file."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    cells = {}
    for line in lines:
        words = line.split()
        if not words or words[0].lower() != ".subckt":
            continue
        if len(words) < 2:
            raise NetlistError(f"{source}: .subckt without a name")
        ports = []
        for word in words[2:]:
            if "=" in word or word.lower() == "params:":
                break
            ports.append(word)
        cells[words[1]] = ports
    if not cells:
        raise NetlistError(f"{source}: no .subckt found")
    return cells


# ---------------------------------------------------------------------------
# Structural Verilog
# ---------------------------------------------------------------------------

TOKEN = re.compile(r"""
      (?P<space>\s+)
    | (?P<escaped>\\\S+)
    | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
    | (?P<number>\d+)
    | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
    | (?P<symbol>[()\[\]{};,.:=\#])
""", re.VERBOSE)


def tokenize(text, source):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"{source}:{line}: cannot read "
                               f"{text[position:position + 20]!r}")
        position = match.end()
        kind = match.lastgroup
        if kind == "space":
            continue
        value = match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        tokens.append((kind, value))
    return tokens


class Parser:

    def __init__(self, tokens, source):
        self.tokens = tokens
        self.index = 0
        self.source = source

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index][1]
        return None

    def take(self, expected=None):
        if self.index >= len(self.tokens):
            raise NetlistError(f"{self.source}: unexpected end of file"
                               + (f", expected {expected!r}" if expected else ""))
        kind, value = self.tokens[self.index]
        if expected is not None and value != expected:
            raise NetlistError(f"{self.source}: expected {expected!r}, "
                               f"found {value!r}")
        self.index += 1
        return kind, value

    def name(self):
        kind, value = self.take()
        if kind != "name":
            raise NetlistError(f"{self.source}: expected a name, "
                               f"found {value!r}")
        return value

    def skip_range(self):
        """Return (msb, lsb) of an optional [msb:lsb], or None."""
        if self.peek() != "[":
            return None
        self.take("[")
        msb = int(self.take()[1])
        self.take(":")
        lsb = int(self.take()[1])
        self.take("]")
        return msb, lsb

    def net(self):
        """One-bit net reference: name or name[index]; None when empty."""
        kind, value = self.take()
        if kind == "constant":
            raise NetlistError(f"{self.source}: constant {value} on a pin; "
                               "map constants to tie cells before netlisting")
        if value == "{":
            raise NetlistError(f"{self.source}: concatenation on a pin is "
                               "not supported; split the nets to bits")
        if kind != "name":
            raise NetlistError(f"{self.source}: expected a net, "
                               f"found {value!r}")
        if self.peek() == "[":
            self.take("[")
            bit = self.take()[1]
            if self.peek() == ":":
                raise NetlistError(f"{self.source}: part select {value}[...] "
                                   "on a pin is not supported")
            self.take("]")
            return f"{value}[{bit}]"
        return value


def read_verilog(text, source="netlist"):
    """Return the one module of a flat gate-level netlist.

    The result is a dict with name, ports (declaration order, bits),
    vectors (names declared with a range), instances [(name, cell,
    {pin: net})] and aliases [(left, right)] from assign statements.
    """
    parser = Parser(tokenize(text, source), source)
    modules = []
    while parser.peek() is not None:
        if parser.peek() != "module":
            raise NetlistError(f"{source}: expected 'module', "
                               f"found {parser.peek()!r}")
        modules.append(read_module(parser))
    if len(modules) != 1:
        raise NetlistError(f"{source}: expected one flat module, "
                           f"found {len(modules)}")
    return modules[0]


def read_module(parser):
    source = parser.source
    parser.take("module")
    module = {"name": parser.name(), "ports": [], "vectors": {},
              "instances": [], "aliases": []}
    header = []
    if parser.peek() == "(":
        parser.take("(")
        while parser.peek() != ")":
            header.append(parser.name())
            if parser.peek() != ")":
                parser.take(",")
        parser.take(")")
    parser.take(";")

    directions = {}
    while True:
        word = parser.peek()
        if word is None:
            raise NetlistError(f"{source}: module {module['name']} "
                               "has no endmodule")
        if word == "endmodule":
            parser.take()
            break
        if word in ("input", "output", "inout", "wire"):
            parser.take()
            bits = parser.skip_range()
            while True:
                net = parser.name()
                if bits:
                    module["vectors"][net] = bits
                if word != "wire":
                    directions[net] = word
                if parser.peek() == ",":
                    parser.take(",")
                    continue
                break
            parser.take(";")
        elif word == "assign":
            parser.take()
            left = parser.net()
            parser.take("=")
            right = parser.net()
            parser.take(";")
            module["aliases"].append((left, right))
        else:
            module["instances"].append(read_instance(parser))

    for port in header:
        if port not in directions:
            raise NetlistError(f"{source}: port {port} has no direction")
        if port in module["vectors"]:
            msb, lsb = module["vectors"][port]
            step = -1 if msb >= lsb else 1
            module["ports"] += [f"{port}[{bit}]"
                                for bit in range(msb, lsb + step, step)]
        else:
            module["ports"].append(port)
    return module


def read_instance(parser):
    source = parser.source
    cell = parser.name()
    if parser.peek() == "#":
        raise NetlistError(f"{source}: parameters on {cell} are not supported")
    name = parser.name()
    parser.take("(")
    pins = {}
    while parser.peek() != ")":
        parser.take(".")
        pin = parser.name()
        parser.take("(")
        if parser.peek() == ")":
            raise NetlistError(f"{source}: pin {pin} of {name} ({cell}) "
                               "is left open")
        net = parser.net()
        parser.take(")")
        if pin in pins:
            raise NetlistError(f"{source}: pin {pin} of {name} "
                               "is connected twice")
        pins[pin] = net
        if parser.peek() != ")":
            parser.take(",")
    parser.take(")")
    parser.take(";")
    return name, cell, pins


# ---------------------------------------------------------------------------
# SPICE subcircuit
# ---------------------------------------------------------------------------

def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("[", "_").rstrip("]"))


def netlist(module, library, ports, supply="vdd", ground="vss",
            power_pins=("VDD", "VSS"), header=(), wire_cap=None):
    """Return the text of a .subckt of library cells for one module."""
    name = module["name"]
    signal_ports = [port for port in ports if port not in (supply, ground)]
    if supply not in ports or ground not in ports:
        raise NetlistError(f"the port list must hold {supply} and {ground}")
    if sorted(signal_ports) != sorted(module["ports"]):
        raise NetlistError(f"module {name} has ports {module['ports']}, "
                           f"the port list asks for {signal_ports}")

    for vector in module["vectors"]:
        for _, _, pins in module["instances"]:
            if vector in pins.values():
                raise NetlistError(f"vector {vector} is connected whole; "
                                   "split the nets to bits")

    # merge assigned nets, keeping port names
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in module["aliases"]:
        left_root, right_root = root(left), root(right)
        if left_root == right_root:
            continue
        if left_root in signal_ports and right_root in signal_ports:
            raise NetlistError(f"ports {left_root} and {right_root} are "
                               "joined by an assign; buffer one of them")
        if right_root in signal_ports:
            left_root, right_root = right_root, left_root
        parent[right_root] = left_root

    names = {}

    def node(net):
        net = root(net)
        text = spice_name(net)
        other = names.setdefault(text.lower(), net)
        if other != net:
            raise NetlistError(f"nets {other} and {net} both become {text}")
        return text

    for port in ports:
        node(port)

    lines = list(header)
    lines.append(f".subckt {name} " + " ".join(spice_name(p) for p in ports))
    instances = set()
    for instance, cell, pins in module["instances"]:
        if cell not in library:
            raise NetlistError(f"cell {cell} of instance {instance} is not "
                               "in the SPICE library")
        cell_ports = library[cell]
        unknown = sorted(set(pins) - set(cell_ports))
        if unknown:
            raise NetlistError(f"instance {instance} ({cell}) has pins "
                               f"{unknown} that the SPICE cell lacks")
        nodes = []
        for pin in cell_ports:
            if pin in pins:
                nodes.append(node(pins[pin]))
            elif pin == power_pins[0]:
                nodes.append(spice_name(supply))
            elif pin == power_pins[1]:
                nodes.append(spice_name(ground))
            else:
                raise NetlistError(f"pin {pin} of instance {instance} "
                                   f"({cell}) is not connected")
        label = "X" + spice_name(instance)
        if label.lower() in instances:
            raise NetlistError(f"instance name {label} is used twice")
        instances.add(label.lower())
        lines.append(f"{label} {' '.join(nodes)} {cell}")

    if wire_cap:
        port_nodes = {spice_name(port).lower() for port in ports}
        internal = sorted(spice_name(net) for key, net in names.items()
                          if key not in port_nodes)
        lines.append("* wire estimate")
        lines += [f"Cwire_{net} {net} {spice_name(ground)} {wire_cap}"
                  for net in internal]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write a gate-level Verilog netlist as a SPICE "
                    "subcircuit of kit cells.")
    parser.add_argument("verilog", type=Path)
    parser.add_argument("--library", type=Path, required=True,
                        help="SPICE file with the cells' .subckt lines")
    parser.add_argument("--ports", required=True,
                        help="subcircuit ports in order, supplies included")
    parser.add_argument("--supply", default="vdd")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--wire-cap",
                        help="capacitance to ground on every internal net")
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        library = read_library(args.library.read_text(), str(args.library))
        module = read_verilog(args.verilog.read_text(), str(args.verilog))
        header = [f"* Generated by flow/netlist_spice.py from {args.verilog}, "
                  "do not edit.",
                  f"* Cells are the subcircuits of {args.library.name}."]
        text = netlist(module, library, args.ports.split(), args.supply,
                       args.ground, header=header, wire_cap=args.wire_cap)
    except (NetlistError, OSError) as error:
        print(f"netlist_spice: error: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
