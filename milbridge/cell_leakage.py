# ---------------------------------------------------------------------------
# cell_leakage.py  sequencer power-down current by kit cell
# ---------------------------------------------------------------------------
"""Each kit cell of the routed sequencer on its own ammeter, PD held high."""

import collections
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from milbridge import measure
from milbridge.gmid import spiceinit_text

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "sequencer_leakage.sp"
ROUTED = ROOT / "build" / "sequencer.spice"
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SPLIT = "sequencer_split.spice"
RAW = "leakage.raw"
SUBCIRCUIT = "sequencer"
SUPPLY = "vdd"

# two whole CLK periods from a quarter period after a rising edge, as the
# current bench averages them
CLOCK_HZ = 32768
FIRST_EDGE = 2e-6
WINDOW = (1.25, 3.25)

ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|no convergence|could not be simulated|"
                   r"timestep too small|simulation\(s\) aborted")


class LeakageError(Exception):
    pass


# ---------------------------------------------------------------- netlists

def kit_pins(text):
    """Pin names of every kit cell, in upper case."""
    pins = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [pin.upper() for pin in fields[2:]]
    if not pins:
        raise LeakageError("the kit's cell library holds no subcircuit")
    return pins


def split_supplies(text, pins):
    """The routed netlist with each kit cell's VDD pin on an ammeter of its own.

    Returns the netlist and the (ammeter, cell) pairs. Fill cells draw
    nothing and are left on the supply.
    """
    lines, instances, inside = [], [], False
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            inside = fields[1] == SUBCIRCUIT
        elif fields and fields[0].lower() == ".ends":
            inside = False
        elif inside and fields and fields[0][0] in "xX" and fields[-1] in pins:
            cell, nodes = fields[-1], fields[1:-1]
            if "fill" not in cell:
                if len(nodes) != len(pins[cell]) or "VDD" not in pins[cell]:
                    raise LeakageError(f"{fields[0]} does not match the pins of {cell}")
                position = pins[cell].index("VDD")
                if nodes[position] != SUPPLY:
                    raise LeakageError(f"{fields[0]} is not on {SUPPLY}")
                name = "vi" + re.sub(r"\W", "_", fields[0][1:]).lower()
                nodes[position] = f"{SUPPLY}_{name}"
                lines.append(" ".join([fields[0]] + nodes + [cell]))
                lines.append(f"{name} {SUPPLY} {SUPPLY}_{name} 0")
                instances.append((name, cell))
                continue
        lines.append(line)
    if not instances:
        raise LeakageError(f"no kit cell found in subcircuit {SUBCIRCUIT}")
    return "\n".join(lines) + "\n", instances


# ---------------------------------------------------------------- figures

def average(time, value, start, stop):
    """Mean of a waveform over a window, by the trapezoid rule."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not (time[0] <= start < stop <= time[-1]):
        raise LeakageError("the window lies outside the run")
    inside = (time > start) & (time < stop)
    points_t = np.concatenate(([start], time[inside], [stop]))
    points_v = np.concatenate(([np.interp(start, time, value)], value[inside],
                               [np.interp(stop, time, value)]))
    return float(np.sum((points_v[1:] + points_v[:-1]) * np.diff(points_t)) / 2 / (stop - start))


def cell_currents(names, table, instances):
    """Average supply current of each ammeter in nA over the window."""
    column = {name.lower(): index for index, name in enumerate(names)}
    period = 1 / CLOCK_HZ
    start, stop = (FIRST_EDGE + edge * period for edge in WINDOW)
    currents = {}
    for name, _ in instances:
        key = f"i(v.x{SUBCIRCUIT}.{name})"
        if key not in column:
            raise LeakageError(f"{key} is not in the run")
        currents[name] = 1e9 * average(table[:, 0], table[:, column[key]], start, stop)
    return currents


def cell_totals(instances, currents):
    """Count and summed current of each kit cell, largest total first."""
    totals = collections.defaultdict(lambda: [0, 0.0])
    for name, cell in instances:
        totals[cell][0] += 1
        totals[cell][1] += currents[name]
    return sorted(((cell, count, total) for cell, (count, total) in totals.items()),
                  key=lambda row: -row[2])


# ---------------------------------------------------------------- bench

def deck(text, header, root, pdk_root):
    lines = text.splitlines()
    if not lines or lines[0].lstrip().startswith((".", "*")):
        raise LeakageError("the deck has no title line")
    body = [line.replace("$PDK_ROOT", str(pdk_root)).replace("$ROOT", str(root))
            for line in lines[1:]]
    return "\n".join([lines[0], f".include {header}"] + body) + "\n"


def run(environ=None):
    environ = os.environ if environ is None else environ
    try:
        header, folder = environ["SIGNOFF_HEADER"], pathlib.Path(environ["SIGNOFF_DIR"])
        pdk_root = pathlib.Path(environ["PDK_ROOT"])
    except KeyError as error:
        raise LeakageError(f"{error.args[0]} is not set; run this bench under signoff") from error

    pins = kit_pins((pdk_root / KIT_CELLS).read_text())
    split, instances = split_supplies(ROUTED.read_text(), pins)
    (folder / SPLIT).write_text(split)
    (folder / ".spiceinit").write_text(spiceinit_text(str(pdk_root)))
    (folder / "leakage.sp").write_text(deck(DECK.read_text(), header, ROOT, pdk_root))
    result = subprocess.run(["ngspice", "-b", "leakage.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    text = result.stdout + result.stderr
    (folder / "leakage.log").write_text(text)
    if result.returncode != 0 or ERROR.search(text):
        raise LeakageError("the leakage run failed (see leakage.log)")

    names, table = measure.read_raw(folder / RAW)
    (folder / RAW).unlink()
    return instances, cell_currents(names, table, instances)


def main():
    try:
        instances, currents = run()
    except (LeakageError, measure.MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"cell_leakage: {error}", file=sys.stderr)
        return 1
    for cell, count, total in cell_totals(instances, currents):
        short = cell.removeprefix("sg13g2_")
        print(f"count_{short} = {count}")
        print(f"leak_{short}_na = {total:.6g}")
    print(f"leak_cells_na = {sum(currents.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
