# ---------------------------------------------------------------------------
# current.py  current bench, run again after a time-step stop
# ---------------------------------------------------------------------------
"""Runs bench/current.sp as a command bench.

ngspice can stop on a vanishing time step at a CLK edge of the kit-cell
sequencer. A stopped run gives no figure, so the deck is then run again with
the next integration setting, which moves the time points. A run that ends
in any other error, or whose deck reports one, fails the bench at once.
"""

import os
import pathlib
import re
import subprocess
import sys

from milbridge.gmid import spiceinit_text

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "current.sp"
CELLS = ("bias", "opamp", "exc_switch")
FIGURES = ("i_pd_na", "i_active_ua", "exc_pd_mv", "vout_pd_mv", "floating_nodes")

# Each setting is a line of the deck and its replacement, None for the deck
# as written.
TRTOL = ".option trtol=1"
SETTINGS = (
    ("trtol 1", None),
    ("trtol 7", (TRTOL, ".option trtol=7")),
)

INCLUDE = re.compile(r"(?i)^\s*\.include\s+\$ROOT/spice/(\w+)\.spice\s*$")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
STOP = re.compile(r"(?i)timestep too small")
ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|no convergence|could not be simulated")


class CurrentError(Exception):
    pass


# ---------------------------------------------------------------- deck

def command_deck(text, header, netlist, root, pdk_root, setting=None):
    """The deck with signoff's header and cells in place of its own cells."""
    lines = text.splitlines()
    if not lines or lines[0].lstrip().startswith((".", "*")):
        raise CurrentError("the deck has no title line")
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and match.group(1) in CELLS:
            continue
        body.append(line.replace("$PDK_ROOT", str(pdk_root)).replace("$ROOT", str(root)))
    deck = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"
    if setting is not None:
        old, new = setting
        if deck.count(old) != 1:
            raise CurrentError(f"the deck does not hold '{old}' exactly once")
        deck = deck.replace(old, new)
    return deck


# ---------------------------------------------------------------- output

def stopped_on_step(text):
    return STOP.search(text) is not None


def read_figures(text, names=FIGURES):
    """Every name = number line of a run; a missing or repeated figure fails."""
    if ERROR.search(text):
        raise CurrentError("the run reported an error")
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if name in values:
            raise CurrentError(f"{name} was printed twice")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise CurrentError(f"not printed: {', '.join(missing)}")
    return values


def measure(simulate, deck_for, settings=SETTINGS):
    """Figures of the first run that does not stop on a time step."""
    for label, setting in settings:
        text = simulate(label, deck_for(setting))
        if stopped_on_step(text):
            print(f"current: the run with {label} stopped on a time step", file=sys.stderr)
            continue
        return label, read_figures(text)
    raise CurrentError("every run stopped on a time step")


# ---------------------------------------------------------------- bench

class Bench:
    """Runs the deck in the folder and at the corner that signoff gives."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.folder = pathlib.Path(environ["SIGNOFF_DIR"])
            self.pdk_root = environ["PDK_ROOT"]
        except KeyError as error:
            raise CurrentError(f"{error.args[0]} is not set; run this bench under signoff") from error
        self.text = DECK.read_text()

    def deck(self, setting):
        return command_deck(self.text, self.header, self.netlist, ROOT, self.pdk_root, setting)

    def simulate(self, label, deck):
        name = "current_" + label.replace(" ", "_")
        (self.folder / ".spiceinit").write_text(spiceinit_text(self.pdk_root))
        (self.folder / f"{name}.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder,
                                capture_output=True, text=True, timeout=3600)
        text = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(text)
        if result.returncode != 0 and not stopped_on_step(text):
            raise CurrentError(f"ngspice exited {result.returncode} on {name}.sp")
        return text


def main():
    try:
        bench = Bench()
        label, values = measure(bench.simulate, bench.deck)
    except (CurrentError, OSError, subprocess.SubprocessError) as error:
        print(f"current: {error}", file=sys.stderr)
        return 1
    print(f"current: figures from the run with {label}", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
