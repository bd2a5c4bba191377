#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# opamp_trim.py  op-amp trim string and tap tree
# ---------------------------------------------------------------------------
"""Print the trim gates, trim string and tap tree of spice/opamp.spice.

Each part sits between a BEGIN and an END marker in the op-amp's file, the
gates first. With --check the file's lines are compared with the output.
"""

import argparse
import sys
from pathlib import Path

BITS = 5
SEGMENTS = 1 << BITS
BEGIN = "* BEGIN written by spice/opamp_trim.py, change the script and not these lines"
END = "* END written by spice/opamp_trim.py"
SMALL = "ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u"

# 546 ohm = 645 ohm / n at n = 1.18, rppd at 1 um wide
STRING = "rppd w=1u l=1.85u"
SWITCH = ("sg13_lv_pmos w=2u     l=0.13u ng=1 "
          "ad=0.68p as=0.68p pd=4.68u ps=4.68u")


def row(name, *nodes_and_model):
    nodes = nodes_and_model[:-1]
    return f"{name:<12}" + "".join(f"{n:<9}" for n in nodes) + nodes_and_model[-1]


def tree_node(level, index):
    """Node below the switch at a level: s<level>_<index>, taps at level 0."""
    return f"tap{index}" if level == 0 else f"s{level}_{index}"


def device(name, drain, gate, source, bulk, kind):
    return row(name, drain, gate, source, bulk,
               f"sg13_lv_{kind} w=0.3u   l=0.13u {SMALL}")


def gates():
    lines = [BEGIN,
             "",
             "* Each bit reaches the tap tree through two NOR gates with ENB, so every tree",
             "* gate is low in power-down. The tree's nodes then leak only towards VSS,",
             "* where a gate at VDD would hold them up at -20 C.",
             "* tg = t and en, tb = not t and en. The NOR gates share one PMOS header on",
             "* ENB, so that power-down leaves one leaking device instead of ten. A long",
             "* header left VDDT so weakly driven during a supply ramp at slow that the",
             "* simulation stopped, so it is minimum length. With the header off, VDDT",
             "* is pulled to VSS, because leakage alone left it at 0.14 V to 0.18 V.",
             device("Xgate_head", "vddt", "enb", "vdd", "vdd", "pmos"),
             device("Xgate_pull", "vddt", "enb", "vss", "vss", "nmos")]
    for bit in range(BITS - 1, -1, -1):
        t, tn, tg, tb = f"t{bit}", f"tn{bit}", f"tg{bit}", f"tb{bit}"
        lines += [f"* bit {bit}",
                  device(f"Xt{bit}p", tn, t, "vdd", "vdd", "pmos"),
                  device(f"Xt{bit}n", tn, t, "vss", "vss", "nmos"),
                  device(f"Xg{bit}p", tg, tn, "vddt", "vdd", "pmos"),
                  device(f"Xg{bit}na", tg, "enb", "vss", "vss", "nmos"),
                  device(f"Xg{bit}nb", tg, tn, "vss", "vss", "nmos"),
                  device(f"Xb{bit}p", tb, t, "vddt", "vdd", "pmos"),
                  device(f"Xb{bit}na", tb, "enb", "vss", "vss", "nmos"),
                  device(f"Xb{bit}nb", tb, t, "vss", "vss", "nmos")]
    lines += ["", END]
    return lines


def tree():
    lines = [BEGIN,
             "",
             "* ---------------------------------------------------------------------------",
             "* trim string",
             "* ---------------------------------------------------------------------------",
             f"* {SEGMENTS} segments of 546 ohm = 645 ohm / n, "
             f"tap 0 on the INN source and tap {SEGMENTS} on the INP source"]
    for k in range(SEGMENTS):
        lines.append(row(f"Xr{k}", f"tap{k}", f"tap{k + 1}", "vss", STRING))

    lines += ["",
              "* ---------------------------------------------------------------------------",
              "* tap switch tree",
              "* ---------------------------------------------------------------------------",
              "* Code k selects tap k. At 2 um each switch drops under 2 mV at 1 uA, slow and -20 C."]
    for level in range(BITS - 1, -1, -1):
        for index in range(1 << (BITS - level)):
            parent = "tail" if level == BITS - 1 else f"s{level + 1}_{index // 2}"
            gate = f"tg{level}" if index % 2 == 0 else f"tb{level}"
            lines.append(row(f"Xsw{level}_{index}", tree_node(level, index),
                             gate, parent, "tail", SWITCH))
    lines += ["", END]
    return lines


def sections():
    return gates() + tree()


def file_sections(text):
    """The lines of every marked part of a file, in order, markers included."""
    lines = text.splitlines()
    kept, inside = [], False
    for line in lines:
        if line == BEGIN:
            if inside:
                raise SystemExit("opamp_trim: BEGIN inside a marked part")
            inside = True
        if inside:
            kept.append(line)
        if line == END:
            if not inside:
                raise SystemExit("opamp_trim: END outside a marked part")
            inside = False
    if inside or not kept:
        raise SystemExit("opamp_trim: markers not found in the op-amp file")
    return kept


def selected_taps(text, code):
    """Taps that the tree joins to the tail at a trim code, read from a netlist.

    A PMOS switch conducts when its gate is low: tg<b> at bit b = 0 and tb<b>
    at bit b = 1. The result for a sound tree is exactly [f"tap{code}"].
    """
    if not 0 <= code < SEGMENTS:
        raise ValueError(f"trim code {code} outside 0..{SEGMENTS - 1}")
    low = set()
    for bit in range(BITS):
        low.add(f"tb{bit}" if code >> bit & 1 else f"tg{bit}")

    edges = {}
    switches = 0
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("Xsw"):
            continue
        if len(fields) < 6 or fields[5] != "sg13_lv_pmos":
            raise ValueError(f"unreadable switch line: {line!r}")
        drain, gate, source = fields[1:4]
        switches += 1
        if gate in low:
            edges.setdefault(drain, set()).add(source)
            edges.setdefault(source, set()).add(drain)
    if switches == 0:
        raise ValueError("no tap switches found")

    reached, stack = {"tail"}, ["tail"]
    while stack:
        for node in edges.get(stack.pop(), ()):
            if node not in reached:
                reached.add(node)
                stack.append(node)
    return sorted(n for n in reached if n.startswith("tap"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", type=Path,
                        help="compare the sections of this file with the output")
    args = parser.parse_args(argv)

    if args.check is None:
        print("\n".join(gates()))
        print()
        print("\n".join(tree()))
        return 0
    if file_sections(args.check.read_text()) != sections():
        print(f"opamp_trim: {args.check} differs from the generator", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
