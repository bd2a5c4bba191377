#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# routed_spice.py  routed CDL and SPEF to a kit-cell SPICE subcircuit
# ---------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path


class NetlistError(Exception):
    pass


UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6, "F": 1.0}


def logical_lines(text, source):
    """Return the lines of a SPICE or CDL text with continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}: continuation before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def unescape(name):
    return name.replace("\\", "")


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("[", "_").rstrip("]"))


# ---------------------------------------------------------------------------
# Cell library
# ---------------------------------------------------------------------------

def read_library(text, source="library"):
    """Return {cell: [port, ...]} from the .subckt lines of a SPICE file."""
    cells = {}
    for line in logical_lines(text, source):
        words = line.split()
        if words[0].lower() != ".subckt":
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
# Routed CDL
# ---------------------------------------------------------------------------

def read_cdl(text, source="netlist"):
    """Return the one subcircuit of a CDL netlist written by write_cdl.

    The result holds name, ports and instances [(name, cell, [net, ...])],
    with net names unescaped.
    """
    circuit = None
    closed = False
    for line in logical_lines(text, source):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if circuit is not None:
                raise NetlistError(f"{source}: more than one .SUBCKT")
            if len(words) < 2:
                raise NetlistError(f"{source}: .SUBCKT without a name")
            circuit = {"name": words[1],
                       "ports": [unescape(word) for word in words[2:]],
                       "instances": []}
        elif keyword == ".ends":
            if circuit is None or closed:
                raise NetlistError(f"{source}: .ENDS without a .SUBCKT")
            closed = True
        elif keyword.startswith("x") and circuit is not None and not closed:
            if len(words) < 3:
                raise NetlistError(f"{source}: instance {words[0]} has no pins")
            circuit["instances"].append(
                (unescape(words[0]), words[-1],
                 [unescape(word) for word in words[1:-1]]))
        else:
            raise NetlistError(f"{source}: cannot read {line[:40]!r}")
    if circuit is None:
        raise NetlistError(f"{source}: no .SUBCKT found")
    if not closed:
        raise NetlistError(f"{source}: .SUBCKT {circuit['name']} has no .ENDS")
    if not circuit["instances"]:
        raise NetlistError(f"{source}: .SUBCKT {circuit['name']} is empty")
    return circuit


# ---------------------------------------------------------------------------
# Extracted SPEF
# ---------------------------------------------------------------------------

def read_spef(text, source="spef"):
    """Return {net: total capacitance in farads} from the D_NET lines."""
    scale = None
    names = {}
    totals = {}
    in_map = False
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split()
        if not words:
            continue
        keyword = words[0]
        if keyword == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in UNITS:
                raise NetlistError(f"{source}:{number}: cannot read {raw.strip()!r}")
            scale = float(words[1]) * UNITS[words[2].upper()]
        elif keyword == "*NAME_MAP":
            in_map = True
            continue
        elif in_map and re.fullmatch(r"\*\d+", keyword):
            if len(words) != 2:
                raise NetlistError(f"{source}:{number}: cannot read {raw.strip()!r}")
            names[keyword] = unescape(words[1])
            continue
        elif keyword == "*D_NET":
            if scale is None:
                raise NetlistError(f"{source}:{number}: D_NET before *C_UNIT")
            if len(words) != 3:
                raise NetlistError(f"{source}:{number}: cannot read {raw.strip()!r}")
            net = words[1]
            if net.startswith("*"):
                if net not in names:
                    raise NetlistError(f"{source}:{number}: {net} is not in the name map")
                net = names[net]
            else:
                net = unescape(net)
            try:
                total = float(words[2]) * scale
            except ValueError:
                raise NetlistError(f"{source}:{number}: no number in {raw.strip()!r}") from None
            if net in totals:
                raise NetlistError(f"{source}:{number}: net {net} is given twice")
            totals[net] = total
        in_map = False
    if not totals:
        raise NetlistError(f"{source}: no *D_NET found")
    return totals


# ---------------------------------------------------------------------------
# SPICE subcircuit
# ---------------------------------------------------------------------------

def netlist(circuit, library, ports, capacitance, supply="vdd", ground="vss",
            header=()):
    """Return the text of the routed subcircuit with its wire capacitors."""
    name = circuit["name"]
    if supply not in ports or ground not in ports:
        raise NetlistError(f"the port list must hold {supply} and {ground}")

    # ports by name, in the order asked for
    wanted = {port.lower(): port for port in ports}
    given = {port.lower(): port for port in circuit["ports"]}
    if sorted(wanted) != sorted(given) or len(given) != len(circuit["ports"]):
        raise NetlistError(f"subcircuit {name} has ports {circuit['ports']}, "
                           f"the port list asks for {list(ports)}")

    nodes = {}

    def node(net):
        if net.lower() in wanted:
            return wanted[net.lower()]
        if net not in nodes:
            text = spice_name(net)
            if text.lower() in wanted or text.lower() in (
                    other.lower() for other in nodes.values()):
                raise NetlistError(f"net {net} and another net both become {text}")
            nodes[net] = text
        return nodes[net]

    # instances
    lines = list(header)
    lines.append(f".subckt {name} " + " ".join(ports))
    terminals = {}
    seen = set()
    for instance, cell, nets in circuit["instances"]:
        if cell not in library:
            raise NetlistError(f"cell {cell} of {instance} is not in the SPICE library")
        if len(nets) != len(library[cell]):
            raise NetlistError(f"{instance} ({cell}) has {len(nets)} pins, "
                               f"the library's {cell} has {len(library[cell])}")
        label = spice_name(instance)
        if label.lower() in seen:
            raise NetlistError(f"instance {instance} is given twice")
        seen.add(label.lower())
        for net in nets:
            terminals[net.lower()] = terminals.get(net.lower(), 0) + 1
        lines.append(f"{label} " + " ".join(node(net) for net in nets) + f" {cell}")

    # routed wire capacitance
    for port in circuit["ports"]:
        terminals[port.lower()] = terminals.get(port.lower(), 0) + 1
    supplies = (supply.lower(), ground.lower())
    known = {net.lower(): net for net in list(nodes) + list(circuit["ports"])}
    for net in capacitance:
        if net.lower() not in known:
            raise NetlistError(f"extracted net {net} is not in the netlist")
    extracted = {net.lower() for net in capacitance}
    for net, count in terminals.items():
        if count > 1 and net not in supplies and net not in extracted:
            raise NetlistError(f"net {known[net]} has no extracted capacitance")

    lines.append("* routed wire capacitance")
    for net, farads in capacitance.items():
        if farads < 0:
            raise NetlistError(f"net {net} has a negative capacitance")
        text = node(known[net.lower()])
        lines.append(f"Cwire_{text} {text} {ground} {farads * 1e15:.4g}f")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write the routed sequencer as a kit-cell SPICE subcircuit.")
    parser.add_argument("cdl", type=Path, help="routed CDL netlist")
    parser.add_argument("--spef", type=Path, required=True,
                        help="extracted parasitics of the same run")
    parser.add_argument("--library", type=Path, required=True,
                        help="SPICE file of the kit's cells")
    parser.add_argument("--ports", required=True,
                        help="port order of the subcircuit, supplies included")
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        circuit = read_cdl(args.cdl.read_text(), str(args.cdl))
        library = read_library(args.library.read_text(), str(args.library))
        capacitance = read_spef(args.spef.read_text(), str(args.spef))
        header = [f"* Generated by flow/routed_spice.py from {args.cdl.name} "
                  f"and {args.spef.name}, do not edit.",
                  f"* Cells are the subcircuits of {args.library.name}, and "
                  "each routed net carries its extracted capacitance."]
        text = netlist(circuit, library, args.ports.split(), capacitance,
                       header=header)
    except (NetlistError, OSError) as error:
        print(f"routed_spice: {error}", file=sys.stderr)
        return 1
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
