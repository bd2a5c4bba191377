# ---------------------------------------------------------------------------
# nodes.py  every node of a subcircuit instance, and floating ones
# ---------------------------------------------------------------------------
"""Node lists read from SPICE netlists, for the power-down floating check.

The hierarchy is walked from one instance through every subcircuit that the
netlists define. Subcircuits that they do not define (the kit's devices) are
leaves, so their model-internal nodes are left out.
"""

import pathlib
import re

SUPPLY_PORTS = re.compile(r"^(vdd\w*|vss)$")
RESISTORS = ("rppd", "rhigh", "rsil")
INCLUDE = re.compile(r"(?i)^\s*\.include\s+['\"]?([^'\"\s]+)")
TWO_NODES = "rcldvi"


class NetlistError(Exception):
    pass


# ---------------------------------------------------------------- reading

def logical_lines(text):
    """Lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("a continuation line has nothing to continue")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def subcircuits(text):
    """Name -> (ports, element lines) of every .subckt in a netlist's text."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {current[0]} has no .ends")
            if len(words) < 2:
                raise NetlistError("a .subckt line has no name")
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(".ends outside a subcircuit")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None and not words[0].startswith("."):
            current[2].append(words)
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return found


def read_netlists(paths):
    """Subcircuits of several files and of every file that they include.

    Returns the subcircuits and the file that defines each.
    """
    found = {}
    origins = {}
    pending = [pathlib.Path(path) for path in paths]
    seen = set()
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        if not path.is_file():
            raise NetlistError(f"{path} is missing")
        text = path.read_text(errors="replace")
        for name, body in subcircuits(text).items():
            if name not in found:
                found[name] = body
                origins[name] = path
        for line in text.splitlines():
            match = INCLUDE.match(line)
            if match:
                pending.append((path.parent / match.group(1)).resolve())
    return found, origins


def top_instance(text, name):
    """Nets and subcircuit of one instance at the top level of a deck."""
    depth = 0
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            depth += 1
        elif words[0] == ".ends":
            depth -= 1
        elif depth == 0 and words[0] == name.lower():
            nets, subcircuit = element_nodes(words)
            if subcircuit is None:
                raise NetlistError(f"{name} is not a subcircuit instance")
            return nets, subcircuit
    raise NetlistError(f"the deck has no instance {name}")


# ---------------------------------------------------------------- hierarchy

def element_nodes(words):
    """Nodes of one element line, and the subcircuit it instantiates."""
    letter = words[0][0]
    if letter == "x":
        terms = [word for word in words[1:] if "=" not in word]
        if len(terms) < 2:
            raise NetlistError(f"instance {words[0]} names no subcircuit")
        return terms[:-1], terms[-1]
    if letter in TWO_NODES:
        if len(words) < 3:
            raise NetlistError(f"element {words[0]} has fewer than two nodes")
        return words[1:3], None
    if letter == "m":
        return words[1:5], None
    raise NetlistError(f"element {words[0]} is of a kind the node list does not read")


def instance_nodes(found, subcircuit, prefix, leaves=frozenset()):
    """Hierarchical names of the nodes inside one instance, ports left out.

    Subcircuits named in leaves are not entered, like those not defined.
    """
    if subcircuit not in found:
        raise NetlistError(f"subcircuit {subcircuit} is not defined")
    ports, elements = found[subcircuit]
    inner = set()
    names = []
    for words in elements:
        nodes, child = element_nodes(words)
        for node in nodes:
            if node not in ports and node != "0":
                inner.add(node)
        if child is not None and child in found and child not in leaves:
            names += instance_nodes(found, child, f"{prefix}.{words[0]}", leaves)
    return sorted(f"{prefix}.{node}" for node in inner) + names


def macro_nodes(found, subcircuit, instance, connections, leaves=frozenset()):
    """Every node of an instance: its inner nodes and its ports but supplies.

    connections gives the instance's nets in port order.
    """
    ports = found[subcircuit][0] if subcircuit in found else None
    if ports is None:
        raise NetlistError(f"subcircuit {subcircuit} is not defined")
    if len(ports) != len(connections):
        raise NetlistError(f"{instance} connects {len(connections)} nets to {len(ports)} ports")
    outer = [net for port, net in zip(ports, connections)
             if not SUPPLY_PORTS.match(port) and net != "0"]
    return sorted(set(outer)) + instance_nodes(found, subcircuit, instance, leaves)


def resistor_links(found, subcircuit, leaves=frozenset()):
    """Pairs of nodes that a resistor joins, inside one subcircuit and below.

    The kit's resistors are instances whose first two nodes are the ends,
    and a plain resistor joins its two nodes. Nodes below an instance are
    named as instance_nodes names them, and its ports as the nets on them.
    """
    if subcircuit not in found:
        raise NetlistError(f"subcircuit {subcircuit} is not defined")
    links = []
    for words in found[subcircuit][1]:
        terms, child = element_nodes(words)
        if child in RESISTORS:
            if len(terms) < 2:
                raise NetlistError(f"resistor {words[0]} has fewer than two ends")
            links.append((terms[0], terms[1]))
        elif child is None and words[0][0] == "r":
            links.append((terms[0], terms[1]))
        elif child in found and child not in leaves:
            ports = found[child][0]
            if len(ports) != len(terms):
                raise NetlistError(f"{words[0]} connects {len(terms)} nets to {len(ports)} ports")
            outer = dict(zip(ports, terms))
            for first, second in resistor_links(found, child, leaves):
                links.append(tuple(outer.get(node, f"{words[0]}.{node}")
                                   for node in (first, second)))
    return links


def resistor_net(found, subcircuit, start, leaves=frozenset()):
    """Nodes of one subcircuit and below joined to start through resistors alone."""
    links = resistor_links(found, subcircuit, leaves)
    reached = {start}
    grown = True
    while grown:
        grown = False
        for first, second in links:
            if (first in reached) != (second in reached):
                reached |= {first, second}
                grown = True
    return reached


# ---------------------------------------------------------------- floating check

def floating(voltages, nodes, rails, band):
    """Nodes farther than band from every rail; a node with no voltage fails."""
    if not rails:
        raise NetlistError("no rail to compare with")
    away = []
    for node in nodes:
        key = f"v({node})"
        if key not in voltages:
            raise NetlistError(f"{node} has no voltage in the simulation")
        value = voltages[key]
        if min(abs(value - rail) for rail in rails) > band:
            away.append((node, value))
    return away
