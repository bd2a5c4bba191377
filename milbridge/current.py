# ---------------------------------------------------------------------------
# current.py  power-down and active current of the macro
# ---------------------------------------------------------------------------
"""The active current is the sum of separate transistor runs.

The whole macro with the routed sequencer's kit cells is too slow to run
awake for the many CLK periods that an average needs, so the analog blocks
awake and the kit cells switching at 32.768 kHz are run apart and added.
"""

import pathlib
import re
import subprocess
import sys

from milbridge import measure, nodes, runner

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = {
    "pd": ROOT / "bench" / "current_pd.sp",
    "on": ROOT / "bench" / "current_on.sp",
    "sequencer": ROOT / "bench" / "sequencer_cells.sp",
}
CELLS = ("bias", "opamp", "exc_switch")
FIGURES = {
    "pd": ("i_pd_na", "i_pd_seq_na", "i_pd_bias_na", "i_pd_exc_na", "i_pd_amp_na",
           "i_pd_opamp_na", "exc_pd_mv", "vout_pd_mv"),
    "on": ("i_active_bias_ua", "i_active_amp_ua"),
    "sequencer": ("t_amp_en_us", "t_ready_us", "i_active_na"),
}

# the macro's instance in bench/current_pd.sp and its states
MACRO = "xdut"
STATES = "pd_states.raw"
BAND = 0.05

# AMP_EN at the second rising CLK edge after PD falls, READY at the fifth
EDGES = {"t_amp_en_us": 2, "t_ready_us": 5}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|no convergence|could not be simulated|"
                   r"timestep too small|simulation\(s\) aborted|failed!")
NUMBER = r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnumk])?"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class CurrentError(runner.RunError):
    pass


# ---------------------------------------------------------------- decks

def read_figures(text, names):
    """Every name = number line of a run; an error, a failed measure or a missing figure fails."""
    if ERROR.search(text):
        raise CurrentError("the run reported an error or a failed measure")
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
    return {name: values[name] for name in names}


# ---------------------------------------------------------------- sequencer edges

def spice_number(text):
    match = re.fullmatch(NUMBER, text.strip().lower())
    if not match:
        raise CurrentError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def clock_timing(deck):
    """CLK period and PD's delay after a rising CLK edge, as the sequencer deck drives them."""
    clock = re.search(r"(?m)^\.param\s+tclk\s*=\s*\{\s*1\s*/\s*(\S+?)\s*\}", deck)
    phase = re.search(r"(?m)^\.param\s+tpd_fall\s*=\s*\{\s*tclk0\s*\+\s*\d+\s*\*\s*tclk"
                      r"\s*\+\s*(\S+?)\s*\}", deck)
    if not clock or not phase:
        raise CurrentError("the sequencer deck's CLK period or PD phase is not where the bench reads it")
    return 1 / spice_number(clock.group(1)), spice_number(phase.group(1))


def edge_errors(values, period, phase):
    """Each enable's time from its CLK edge, in periods; over a quarter fails."""
    errors = {}
    for name, edge in EDGES.items():
        expected = edge * period - phase
        error = (values[name] * 1e-6 - expected) / period
        if abs(error) > 0.25:
            raise CurrentError(f"{name} is {values[name]:.3f} us, more than a quarter period "
                               f"from the CLK edge at {expected * 1e6:.3f} us")
        errors[name] = error
    return errors


# ---------------------------------------------------------------- power-down states

def floating_nodes(deck, voltages, pdk_root, band=BAND):
    """Nodes more than band from VSS, VDD and VREF, in the macro and in its kit cells.

    The macro's nodes are those of its own netlists: the analog cells, the
    levels above and every routed net of the sequencer. Nodes inside a kit
    cell, like those inside a kit device, are the kit's, and are returned
    apart. Returns both lists and the counts checked.
    """
    found, origins = nodes.read_netlists([deck])
    kit = pathlib.Path(pdk_root).resolve()
    cells = frozenset(name for name, path in origins.items() if kit in path.resolve().parents)
    nets, subcircuit = nodes.top_instance(pathlib.Path(deck).read_text(), MACRO)
    own = nodes.macro_nodes(found, subcircuit, MACRO, nets, leaves=cells)
    inside = sorted(set(nodes.macro_nodes(found, subcircuit, MACRO, nets)) - set(own))
    rails = [0.0]
    for rail in ("v(vdd)", "v(vref)"):
        if rail not in voltages:
            raise CurrentError(f"{rail} is not in the power-down states")
        rails.append(voltages[rail])
    return (nodes.floating(voltages, own, rails, band), len(own),
            nodes.floating(voltages, inside, rails, band), len(inside))


# ---------------------------------------------------------------- bench

def run_deck(run, name):
    deck = runner.command_deck(DECKS[name].read_text(), run.header, run.netlist, CELLS, ROOT,
                               run.pdk_root)
    return read_figures(run.ngspice(f"current_{name}", deck), FIGURES[name])


def figures(run):
    values = {}
    values.update(run_deck(run, "pd"))
    away, checked, cell_away, cell_checked = floating_nodes(
        run.folder / "current_pd.sp", measure.operating_point(run.folder / STATES), run.pdk_root)
    for node, voltage in away + cell_away:
        print(f"current: {node} at {voltage:.4f} V in power-down", file=sys.stderr)
    values["floating_nodes"] = len(away)
    values["pd_nodes_checked"] = checked
    values["pd_cell_nodes_away"] = len(cell_away)
    values["pd_cell_nodes_checked"] = cell_checked

    values.update(run_deck(run, "on"))
    sequencer = run_deck(run, "sequencer")
    period, phase = clock_timing(DECKS["sequencer"].read_text())
    errors = edge_errors(sequencer, period, phase)
    values["t_amp_en_us"] = sequencer["t_amp_en_us"]
    values["t_ready_us"] = sequencer["t_ready_us"]
    values["amp_en_edge_periods"] = errors["t_amp_en_us"]
    values["ready_edge_periods"] = errors["t_ready_us"]
    values["i_active_seq_ua"] = 1e-3 * sequencer["i_active_na"]
    values["i_active_ua"] = (values["i_active_bias_ua"] + values["i_active_amp_ua"]
                             + values["i_active_seq_ua"])
    return values


def main():
    try:
        values = figures(runner.Run())
    except (runner.RunError, nodes.NetlistError, measure.MeasureError, OSError,
            subprocess.SubprocessError) as error:
        print(f"current: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
