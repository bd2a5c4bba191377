# ---------------------------------------------------------------------------
# runner.py  ngspice runs of the command benches under signoff
# ---------------------------------------------------------------------------
import os
import pathlib
import re
import subprocess
import sys

from milbridge import measure, nodes
from milbridge.gmid import spiceinit_text

INCLUDE = re.compile(r"(?i)^\s*\.include\s+\$ROOT/spice/(\w+)\.spice\s*$")


class RunError(Exception):
    pass


def command_deck(text, header, netlist, cells, root, pdk_root):
    """A bench deck with signoff's header, and signoff's netlist for the cells it gives."""
    lines = text.splitlines()
    if not lines or lines[0].lstrip().startswith((".", "*")):
        raise RunError("the deck has no title line")
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and match.group(1).lower() in cells:
            continue
        body.append(line.replace("$PDK_ROOT", str(pdk_root)).replace("$ROOT", str(root)))
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


class Run:
    """The folder, corner and cells that signoff gives a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.folder = pathlib.Path(environ["SIGNOFF_DIR"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.pdk_root = environ["PDK_ROOT"]
        except KeyError as error:
            raise RunError(f"{error.args[0]} is not set; run this bench under signoff") from error

    def ngspice(self, name, deck, timeout=900):
        """Runs one deck in the folder and returns its output; a non-zero exit fails."""
        (self.folder / ".spiceinit").write_text(spiceinit_text(self.pdk_root))
        (self.folder / f"{name}.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder,
                                capture_output=True, text=True, timeout=timeout)
        text = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(text)
        if result.returncode != 0:
            raise RunError(f"ngspice exited {result.returncode} on {name}.sp")
        return text


# ---------------------------------------------------------------- settled starts

ROOT = pathlib.Path(__file__).resolve().parent.parent
PRINTED = re.compile(r"^([A-Za-z_]\w*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|no convergence|could not be simulated|"
                   r"timestep too small|simulation\(s\) aborted|failed!")


def read_printed(text, names):
    """Figures that a run printed as name = number; an error or a missing figure fails."""
    if ERROR.search(text):
        raise RunError("the run reported an error or a failed measure")
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in values:
                raise RunError(f"{match.group(1)} was printed twice")
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise RunError(f"not printed: {', '.join(missing)}")
    return values


def settled_state(path):
    """Node voltages at the transient's last point."""
    names, table = measure.read_raw(path)
    if table.shape[0] < 2:
        raise RunError(f"{path.name} holds no transient")
    return measure.state_at(names, table, table[-1, 0])


def nodeset_deck(settle, state, control):
    """The settle deck's circuit with every node set to its settled value."""
    start = re.search(r"(?im)^\s*\.control\b", settle)
    if not start:
        raise RunError("the settle deck has no .control block")
    if not state:
        raise RunError("no settled node voltage to start from")
    nodesets = "\n".join(f".nodeset v({node})={value:.12g}" for node, value in sorted(state.items()))
    return settle[:start.start()] + nodesets + "\n\n" + control


def settled_ac(run, deck, name, settle_figures, control, ac_figures):
    """A settle deck that writes NAME.raw, then AC decks started from its last point.

    At ss and -20 C Newton finds no operating point for the enabled amplifier
    from scratch, and ngspice's transient fallback from zero can stop on a
    vanishing time step. The settle deck reaches the same state from the
    powered-down operating point, in the sequencer's order.
    """
    cells = set(nodes.subcircuits(pathlib.Path(run.netlist).read_text()))
    settle = command_deck(deck.read_text(), run.header, run.netlist, cells, ROOT, run.pdk_root)
    values = read_printed(run.ngspice(f"{name}_settle", settle), settle_figures)
    raw = run.folder / f"{name}.raw"
    state = settled_state(raw)
    raw.unlink()
    ac = nodeset_deck(settle, state, control)
    values.update(read_printed(run.ngspice(f"{name}_ac", ac), ac_figures))
    return values


def print_figures(label, figures, names):
    """Runs a settled bench under signoff and prints its figures; a failure exits 1."""
    try:
        values = figures(Run())
    except (RunError, nodes.NetlistError, measure.MeasureError, OSError,
            subprocess.TimeoutExpired) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name in names:
        print(f"{name} = {values[name]:.6g}")
    return 0
