# ---------------------------------------------------------------------------
# follower.py  op-amp follower bench and its loop gain
# ---------------------------------------------------------------------------
"""The loop deck starts its operating point from the settled transient.

At ss and -20 C Newton finds no operating point for the followers from
scratch, and ngspice's transient fallback from zero took over 12 minutes or
stopped on a vanishing time step once the pair's well diode was added. The
transient of bench/follower.sp reaches the same state in the sequencer's
order, so its last point is given to the loop deck as .nodeset lines.
"""

import os
import pathlib
import re
import subprocess
import sys

from milbridge import measure, nodes
from milbridge.gmid import spiceinit_text

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "follower.sp"
RAW = "follower.raw"

SETTLE_FIGURES = ("i_pd_na", "tail_vsd_mv", "pair_vsd_min_mv", "offset_c0_mv", "offset_c31_mv",
                  "step_mv", "i_supply_ua", "offset_c16_mv")
LOOP_FIGURES = ("pm_deg", "ugf_mhz", "a0_db", "pm_a1load_deg", "a0_a1load_db",
                "pm_a2load_deg", "a0_a2load_db")

INCLUDE = re.compile(r"(?i)^\s*\.include\s+\$ROOT/spice/(\w+)\.spice\s*$")
PRINTED = re.compile(r"^([A-Za-z_]\w*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|no convergence|could not be simulated|"
                   r"timestep too small|simulation\(s\) aborted|failed!")

# Loop gain at code 16 with both enables held at VDD, broken at each
# follower's inverting input.
LOOP_CONTROL = """\
.control
set noaskquit
alter vbias_en_dc dc = {vdd}
alter ven_dc dc = {vdd}
ac dec 40 0.1 1g
let t1 = -v(out1)/v(inn1)
let t2 = -v(out2)/v(inn2)
let t3 = -v(out3)/v(inn3)
let t1db = db(t1)
let t2db = db(t2)
let t3db = db(t3)
let t1ph = 180 + cph(t1)*180/pi
let t2ph = 180 + cph(t2)*180/pi
let t3ph = 180 + cph(t3)*180/pi
meas ac ugf1 when t1db=0 fall=1
meas ac ugf2 when t2db=0 fall=1
meas ac ugf3 when t3db=0 fall=1
meas ac pm1 find t1ph at=ugf1
meas ac pm2 find t2ph at=ugf2
meas ac pm3 find t3ph at=ugf3
let pm_deg = pm1
let ugf_mhz = ugf1/1e6
let a0_db = t1db[0]
let pm_a1load_deg = pm2
let a0_a1load_db = t2db[0]
let pm_a2load_deg = pm3
let a0_a2load_db = t3db[0]
print pm_deg ugf_mhz a0_db pm_a1load_deg a0_a1load_db pm_a2load_deg a0_a2load_db
.endc
.end
"""


class FollowerError(Exception):
    pass


# ---------------------------------------------------------------- decks

def defined_cells(netlist_text):
    return set(nodes.subcircuits(netlist_text))


def settle_deck(text, header, netlist, cells, root, pdk_root):
    """bench/follower.sp with signoff's header, and its cells where signoff gives them."""
    lines = text.splitlines()
    if not lines or lines[0].lstrip().startswith((".", "*")):
        raise FollowerError("the deck has no title line")
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and match.group(1).lower() in cells:
            continue
        body.append(line.replace("$PDK_ROOT", str(pdk_root)).replace("$ROOT", str(root)))
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def loop_deck(settle, state, vdd):
    """The settle deck's circuit with every node set to its settled value."""
    control = re.search(r"(?im)^\s*\.control\b", settle)
    if not control:
        raise FollowerError("the follower deck has no .control block")
    if not state:
        raise FollowerError("no settled node voltage to start from")
    nodesets = "\n".join(f".nodeset v({node})={value:.12g}" for node, value in sorted(state.items()))
    return settle[:control.start()] + nodesets + "\n\n" + LOOP_CONTROL.format(vdd=f"{vdd:g}")


def read_printed(text, names):
    """Figures that a run printed as name = number; an error or a missing figure fails."""
    if ERROR.search(text):
        raise FollowerError("the run reported an error or a failed measure")
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in values:
                raise FollowerError(f"{match.group(1)} was printed twice")
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise FollowerError(f"not printed: {', '.join(missing)}")
    return values


def settled_state(path):
    """Node voltages at the transient's last point."""
    names, table = measure.read_raw(path)
    if table.shape[0] < 2:
        raise FollowerError(f"{path.name} holds no transient")
    return measure.state_at(names, table, table[-1, 0])


# ---------------------------------------------------------------- bench

class Bench:
    """Runs both decks in the folder and at the corner that signoff gives."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.folder = pathlib.Path(environ["SIGNOFF_DIR"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.pdk_root = environ["PDK_ROOT"]
        except KeyError as error:
            raise FollowerError(f"{error.args[0]} is not set; run this bench under signoff") from error

    def run(self, name, deck):
        (self.folder / ".spiceinit").write_text(spiceinit_text(self.pdk_root))
        (self.folder / f"{name}.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder,
                                capture_output=True, text=True, timeout=900)
        text = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(text)
        if result.returncode != 0:
            raise FollowerError(f"ngspice exited {result.returncode} on {name}.sp")
        return text


def figures(bench):
    cells = defined_cells(pathlib.Path(bench.netlist).read_text())
    settle = settle_deck(DECK.read_text(), bench.header, bench.netlist, cells, ROOT, bench.pdk_root)
    values = read_printed(bench.run("follower_settle", settle), SETTLE_FIGURES)

    raw = bench.folder / RAW
    state = settled_state(raw)
    raw.unlink()
    values.update(read_printed(bench.run("follower_loop", loop_deck(settle, state, bench.vdd)),
                               LOOP_FIGURES))
    return values


def main():
    try:
        values = figures(Bench())
    except (FollowerError, nodes.NetlistError, measure.MeasureError, OSError,
            subprocess.TimeoutExpired) as error:
        print(f"follower: {error}", file=sys.stderr)
        return 1
    for name in SETTLE_FIGURES + LOOP_FIGURES:
        print(f"{name} = {values[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
