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

import pathlib
import re
import subprocess
import sys

from milbridge import measure, nodes, runner

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "follower.sp"
RAW = "follower.raw"

SETTLE_FIGURES = ("i_pd_na", "tail_vsd_mv", "pair_vsd_min_mv", "offset_c0_mv", "offset_c31_mv",
                  "step_mv", "i_supply_ua", "offset_c16_mv")
LOOP_FIGURES = ("pm_deg", "ugf_mhz", "a0_db", "pm_a1load_deg", "a0_a1load_db",
                "pm_a2load_deg", "a0_a2load_db")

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


class FollowerError(runner.RunError):
    pass


# ---------------------------------------------------------------- decks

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

def figures(run):
    cells = set(nodes.subcircuits(pathlib.Path(run.netlist).read_text()))
    settle = runner.command_deck(DECK.read_text(), run.header, run.netlist, cells, ROOT,
                                 run.pdk_root)
    values = read_printed(run.ngspice("follower_settle", settle), SETTLE_FIGURES)

    raw = run.folder / RAW
    state = settled_state(raw)
    raw.unlink()
    values.update(read_printed(run.ngspice("follower_loop", loop_deck(settle, state, run.vdd)),
                               LOOP_FIGURES))
    return values


def main():
    try:
        values = figures(runner.Run())
    except (runner.RunError, nodes.NetlistError, measure.MeasureError, OSError,
            subprocess.TimeoutExpired) as error:
        print(f"follower: {error}", file=sys.stderr)
        return 1
    for name in SETTLE_FIGURES + LOOP_FIGURES:
        print(f"{name} = {values[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
