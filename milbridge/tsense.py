# ---------------------------------------------------------------------------
# tsense.py  temperature sensor transfer, supply and settling
# ---------------------------------------------------------------------------
"""The sensor's figures from a settled transient and three DC sweeps.

The settle deck wakes the reference and the sensor from power-down, drops
TS_EN for the bridge mode and wakes the sensor again. Its last point starts
the sweep deck, which sweeps temperature at DC from -20 C to 85 C at 1.14 V,
1.20 V and 1.26 V. The channel's input is V_in = INP_T - INN_T, and the
amplifier would give VOUT = VREF + 32 V_in.
"""

import pathlib
import re
import sys

import numpy as np

from milbridge import measure, nodes, runner

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "tsense.sp"
CELL = "tsense"
INSTANCE = "xts"

GAIN = 32.0
COLD, HOT, CENTRE = -20.0, 85.0, 32.5
SUPPLIES = (1.14, 1.20, 1.26)
STEP_K = 5.0
SETTLE_BAND_K = 0.1
BAND = 0.05

# settle deck events, as in bench/tsense.sp
WAKE, BRIDGE, REWAKE, STOP = 1e-6, 100e-6, 140e-6, 200e-6

FIGURES = ("slope_uv_per_k", "nonlinearity_k", "supply_k", "cm_min_v", "cm_max_v",
           "vout_cold_v", "vout_hot_v", "centre_mv", "centre_c", "settle_us", "rewake_us",
           "i_vdd_ua", "i_vref_ua", "pd_na", "bridge_na", "pd_vref_na", "bridge_vref_na",
           "floating_nodes", "nodes_checked", "area_um2")

SWEEP_CONTROL = """\
.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(inp_t) v(inn_t) v(vref) i(vmeter) i(vrs)
{sweeps}
.endc
.end
"""

# Each sweep starts from the settled state, because a sweep that went on
# from the last point of the one before found another solution at tt.
SWEEP = """\
reset
alter ven_dc dc = {vdd}
alter vts_dc dc = {vdd}
alter vdd dc = {supply}
dc temp {first} {last} {step}
wrdata {name} v(inp_t) v(inn_t) v(vref) i(vmeter) i(vrs)"""


# The bridge mode as a DC state, since a transient leaves some inner nodes
# of the sensor decaying for tens of microseconds at -20 C.
BRIDGE_CONTROL = """\
.control
set noaskquit
set filetype=binary
alter ven_dc dc = {vdd}
op
write tsense_bridge.raw all
.endc
.end
"""


class SensorError(measure.MeasureError):
    pass


# ---------------------------------------------------------------- transfer

def _sorted(temps, *columns):
    temps = np.asarray(temps, float)
    order = np.argsort(temps)
    temps = temps[order]
    if len(temps) < 8:
        raise SensorError(f"the sweep holds {len(temps)} temperatures, fewer than eight")
    if np.any(np.diff(temps) <= 0):
        raise SensorError("the sweep repeats a temperature")
    if temps[0] > COLD + 1e-6 or temps[-1] < HOT - 1e-6:
        raise SensorError(f"the sweep runs from {temps[0]:g} C to {temps[-1]:g} C, "
                          f"not {COLD:g} C to {HOT:g} C")
    arrays = [temps]
    for column in columns:
        array = np.asarray(column, float)[order]
        if not np.all(np.isfinite(array)):
            raise SensorError("the sweep holds a value that is not finite")
        arrays.append(array)
    return arrays


def at_temperature(temps, values, temp):
    temps, values = _sorted(temps, values)
    return float(np.interp(temp, temps, values))


def slope(temps, vin):
    """(V_in at 85 C less V_in at -20 C) over 105 K, in V/K."""
    cold = at_temperature(temps, vin, COLD)
    hot = at_temperature(temps, vin, HOT)
    return (hot - cold) / (HOT - COLD)


def nonlinearity_k(temps, vin):
    """Largest distance of V_in from the line through its ends, in kelvin."""
    temps, vin = _sorted(temps, vin)
    gradient = slope(temps, vin)
    if gradient == 0:
        raise SensorError("the reading does not move with temperature")
    cold = at_temperature(temps, vin, COLD)
    line = cold + gradient * (temps - COLD)
    inside = (temps >= COLD - 1e-6) & (temps <= HOT + 1e-6)
    return float(np.max(np.abs(vin[inside] - line[inside])) / abs(gradient))


def supply_k(temps, vin_low, vin_high, gradient):
    """Largest change of V_in from the low to the high supply, in kelvin."""
    temps, vin_low, vin_high = _sorted(temps, vin_low, vin_high)
    if gradient == 0:
        raise SensorError("the reading does not move with temperature")
    inside = (temps >= COLD - 1e-6) & (temps <= HOT + 1e-6)
    return float(np.max(np.abs(vin_high[inside] - vin_low[inside])) / abs(gradient))


def centre_c(temps, vin):
    """Temperature at which V_in crosses zero, by the line through its ends."""
    gradient = slope(temps, vin)
    if gradient == 0:
        raise SensorError("the reading does not move with temperature")
    return COLD - at_temperature(temps, vin, COLD) / gradient


# ---------------------------------------------------------------- area

# drawn area of one kit device, um2, from its instance's parameters
AREA_OF = {
    "sg13_lv_nmos": lambda size: size["w"] * size["l"],
    "sg13_lv_pmos": lambda size: size["w"] * size["l"],
    "rppd": lambda size: size["w"] * size["l"],
    "rhigh": lambda size: size["w"] * size["l"],
    "cap_cmim": lambda size: size["w"] * size["l"],
    "isolbox": lambda size: size["w"] * size["l"],
    # the kit's default emitter of 2 um2
    "pnpMPA": lambda size: 2.0,
}
SCALE = {"u": 1.0, "n": 1e-3, "m": 1e3}


def micrometres(text):
    """A length written in metres with a SPICE suffix, in micrometres."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([unm]?)", text.strip().lower())
    if not match:
        raise SensorError(f"{text!r} is not a length")
    value = float(match.group(1))
    return value * SCALE[match.group(2)] if match.group(2) else value * 1e6


def drawn_area_um2(found, subcircuit):
    """Sum of the kit devices' drawn areas inside one subcircuit and below."""
    if subcircuit not in found:
        raise SensorError(f"subcircuit {subcircuit} is not defined")
    total = 0.0
    for words in found[subcircuit][1]:
        _, child = nodes.element_nodes(words)
        if child in found:
            total += drawn_area_um2(found, child)
            continue
        # wire estimates
        if child is None and words[0].startswith("c"):
            continue
        kind = next((name for name in AREA_OF if name.lower() == child), None)
        if kind is None:
            raise SensorError(f"{words[0]} is a {child}, whose area is not known")
        size = {}
        for word in words:
            key, _, value = word.partition("=")
            if value and key in ("w", "l"):
                size[key] = micrometres(value)
        if kind != "pnpMPA" and set(size) != {"w", "l"}:
            raise SensorError(f"{words[0]} gives no w and l")
        total += AREA_OF[kind](size)
    return total


# ---------------------------------------------------------------- power-down states

def resistor_tied(found, subcircuit, port):
    """Local nodes of one subcircuit that its resistors tie to a port."""
    return nodes.resistor_net(found, subcircuit, port) - {port}


def floating(found, nets, voltages, band=BAND):
    """Sensor nodes off their rail with TS_EN low.

    A node that resistors tie to VREF may sit anywhere from VSS to VREF, as
    a divider tap does. Every other node must lie within band of VSS or VDD.
    Returns the nodes away and the count checked.
    """
    if CELL not in found:
        raise SensorError(f"subcircuit {CELL} is not defined")
    ports = found[CELL][0]
    if len(ports) != len(nets):
        raise SensorError(f"{INSTANCE} connects {len(nets)} nets to {len(ports)} ports")
    outer = dict(zip(ports, nets))
    tied = {outer.get(node, f"{INSTANCE}.{node}") for node in resistor_tied(found, CELL, "vref")}
    checked = nodes.instance_nodes(found, CELL, INSTANCE)
    checked += [outer[port] for port in ("ibn3", "inp_t", "inn_t")]
    for key in ("v(vdd)", "v(vref)"):
        if key not in voltages:
            raise SensorError(f"{key} is not in the states")
    vdd, vref = voltages["v(vdd)"], voltages["v(vref)"]
    away = nodes.floating(voltages, [node for node in checked if node not in tied],
                          [0.0, vdd], band)
    for node in [node for node in checked if node in tied]:
        key = f"v({node})"
        if key not in voltages:
            raise SensorError(f"{node} has no voltage in the states")
        if not -band <= voltages[key] <= vref + band:
            away.append((node, voltages[key]))
    return away, len(checked)


# ---------------------------------------------------------------- bench

def sweep_legs(temp):
    """Legs of the temperature sweep, each from the grid point nearest temp."""
    grid = np.arange(COLD, HOT + STEP_K / 2, STEP_K)
    start = float(grid[np.argmin(np.abs(grid - temp))])
    legs = []
    if start < HOT:
        legs.append((start, HOT, STEP_K))
    if start > COLD:
        legs.append((start, COLD, -STEP_K))
    return legs


def sweep_name(supply, leg):
    return f"tsense_sweep_{round(supply * 100):d}_{leg}.txt"


def sweep_control(vdd, temp):
    sweeps = []
    for supply in SUPPLIES:
        for leg, (first, last, step) in enumerate(sweep_legs(temp)):
            sweeps.append(SWEEP.format(vdd=f"{vdd:g}", supply=f"{supply:.2f}", first=f"{first:g}",
                                       last=f"{last:g}", step=f"{step:g}",
                                       name=sweep_name(supply, leg)))
    return SWEEP_CONTROL.format(sweeps="\n\n".join(sweeps))


SWEEP_COLUMNS = ("temp-sweep", "v(inp_t)", "v(inn_t)", "v(vref)", "i(vmeter)", "i(vrs)")


def read_sweep(paths):
    """Columns of one supply's sweep legs, joined in temperature order."""
    parts = []
    for path in paths:
        columns = measure.read_columns(path, SWEEP_COLUMNS)
        parts.append(np.column_stack([columns[name] for name in SWEEP_COLUMNS]))
    table = np.concatenate(parts)
    table = table[np.argsort(table[:, 0], kind="stable")]
    keep = np.concatenate(([True], np.diff(table[:, 0]) > 1e-9))
    table = table[keep]
    return {"temp": table[:, 0], "inp": table[:, 1], "inn": table[:, 2], "vref": table[:, 3],
            "i_vdd": table[:, 4], "i_vref": -table[:, 5]}


def transfer_figures(sweeps, vdd):
    """Figures of the three sweeps, {supply: columns}, at the corner's supply."""
    if set(sweeps) != set(SUPPLIES):
        raise SensorError("the sweeps are not at 1.14 V, 1.20 V and 1.26 V")
    own = min(SUPPLIES, key=lambda supply: abs(supply - vdd))
    if abs(own - vdd) > 1e-3:
        raise SensorError(f"no sweep at the corner's {vdd:g} V")
    base = sweeps[own]
    temps = base["temp"]
    vin = base["inp"] - base["inn"]
    gradient = slope(temps, vin)
    values = {
        "slope_uv_per_k": 1e6 * gradient,
        "nonlinearity_k": nonlinearity_k(temps, vin),
        "centre_mv": 1e3 * at_temperature(temps, vin, CENTRE),
        "centre_c": centre_c(temps, vin),
        "vout_cold_v": at_temperature(temps, base["vref"] + GAIN * vin, COLD),
        "vout_hot_v": at_temperature(temps, base["vref"] + GAIN * vin, HOT),
    }
    low, high = sweeps[SUPPLIES[0]], sweeps[SUPPLIES[-1]]
    for sweep in (low, high):
        if not np.array_equal(np.sort(sweep["temp"]), np.sort(temps)):
            raise SensorError("the sweeps hold different temperatures")
    values["supply_k"] = supply_k(low["temp"], low["inp"] - low["inn"],
                                  np.interp(low["temp"], *_sorted(high["temp"],
                                                                  high["inp"] - high["inn"])),
                                  gradient)
    levels = np.concatenate([np.concatenate([sweep["inp"], sweep["inn"]])
                             for sweep in sweeps.values()])
    values["cm_min_v"] = float(np.min(levels))
    values["cm_max_v"] = float(np.max(levels))
    return values


def settle_figures(names, table, gradient):
    """Settling after the wake and after TS_EN rises again, and the bridge mode."""
    if names[0] != "time":
        raise SensorError("the settle run does not start with time")
    index = {name: column for column, name in enumerate(names)}
    for name in ("v(inp_t)", "v(inn_t)"):
        if name not in index:
            raise SensorError(f"the settle run has no {name}")
    time = table[:, 0]
    vin = table[:, index["v(inp_t)"]] - table[:, index["v(inn_t)"]]
    band = SETTLE_BAND_K * abs(gradient)
    end_wake = BRIDGE - 1e-6
    final = measure.value_at(time, vin, end_wake)
    settle = measure.settling_time(time, vin, WAKE, end_wake, final, band) - WAKE
    if time[-1] < STOP * (1 - 1e-6):
        raise SensorError(f"the settle run stops at {time[-1]:g} s")
    final = vin[-1]
    rewake = measure.settling_time(time, vin, REWAKE, time[-1], final, band) - REWAKE
    return {"settle_us": 1e6 * settle, "rewake_us": 1e6 * rewake}


# The start-up injector of the sensor's own core and the core's 1x branch,
# whose currents the settle deck saves where the sensor has them.
INJECTOR = "xinject"
CORE_1X = ("xm1a", "xm1b")


def device_current(instance, model="nsg13_lv_nmos"):
    return f"@n.{INSTANCE}.{instance}.{model}[ids]"


def injector_probes(found):
    """Device currents to save, if the sensor has a start-up injector."""
    names = {words[0] for words in found[CELL][1]}
    if INJECTOR not in names:
        return []
    missing = [name for name in CORE_1X if name not in names]
    if missing:
        raise SensorError(f"the sensor has an injector but no {', '.join(missing)}")
    return [device_current(name) for name in (INJECTOR,) + CORE_1X]


def injector_share_pct(names, table):
    """Largest injector current over the core's 1x branch while the core runs."""
    index = {name: column for column, name in enumerate(names)}
    # a raw file names a saved device current i(@n...)
    probes = [f"i({device_current(name)})" for name in (INJECTOR,) + CORE_1X]
    for probe in probes:
        if probe not in index:
            raise SensorError(f"the settle run has no {probe}")
    time = table[:, 0]
    running = (((time >= WAKE + 20e-6) & (time <= BRIDGE - 1e-6))
               | ((time >= REWAKE + 20e-6) & (time <= time[-1])))
    if not np.any(running):
        raise SensorError("the settle run has no point with the core running")
    injector = np.abs(table[running, index[probes[0]]])
    core = sum(np.abs(table[running, index[probe]]) for probe in probes[1:])
    if np.any(core <= 0):
        raise SensorError("the core's 1x branch carries no current while it runs")
    return float(100 * np.max(injector / core))


def settle(run, probes=()):
    """Runs the settle deck; returns it, its log and the transient's names and points."""
    cells = set(nodes.subcircuits(pathlib.Path(run.netlist).read_text()))
    if CELL not in cells:
        raise SensorError(f"signoff's netlist holds no {CELL}")
    deck = runner.command_deck(DECK.read_text(), run.header, run.netlist, cells, ROOT,
                               run.pdk_root)
    if "\nsave all\n" not in deck:
        raise SensorError("the settle deck has no save all line")
    deck = deck.replace("\nsave all\n", "\n" + " ".join(["save all"] + list(probes)) + "\n", 1)
    log = run.ngspice("tsense_settle", deck)
    names, table = measure.read_raw(run.folder / "tsense.raw")
    return deck, log, names, table


def corner_sweeps(run, deck, names, table):
    """The three supplies' sweeps from the transient's last point, the corner's own and the log."""
    state = measure.state_at(names, table, table[-1, 0])
    temp = float(run.temp)
    log = run.ngspice("tsense_sweep", runner.nodeset_deck(deck, state, sweep_control(run.vdd, temp)))
    legs = range(len(sweep_legs(temp)))
    sweeps = {supply: read_sweep([run.folder / sweep_name(supply, leg) for leg in legs])
              for supply in SUPPLIES}
    return sweeps, sweeps[min(SUPPLIES, key=lambda supply: abs(supply - run.vdd))], log


def figures(run):
    found, _ = nodes.read_netlists([run.netlist])
    if CELL not in found:
        raise SensorError(f"signoff's netlist holds no {CELL}")
    probes = injector_probes(found)
    deck, _, names, table = settle(run, probes)
    nets, _ = nodes.top_instance(deck, INSTANCE)

    down = measure.operating_point(run.folder / "tsense_pd.raw")
    away, checked = floating(found, nets, down)
    bridge_state = measure.state_at(names, table, REWAKE - 1e-6)
    run.ngspice("tsense_bridge", runner.nodeset_deck(deck, bridge_state,
                                                     BRIDGE_CONTROL.format(vdd=f"{run.vdd:g}")))
    bridge = measure.operating_point(run.folder / "tsense_bridge.raw")
    away_bridge, _ = floating(found, nets, bridge)
    for node, voltage in away:
        print(f"tsense: {node} at {voltage:.4f} V in power-down", file=sys.stderr)
    for node, voltage in away_bridge:
        print(f"tsense: {node} at {voltage:.4f} V in the bridge mode", file=sys.stderr)
    values = {"pd_na": 1e9 * down["i(vmeter)"], "bridge_na": 1e9 * bridge["i(vmeter)"],
              "pd_vref_na": -1e9 * down["i(vrs)"], "bridge_vref_na": -1e9 * bridge["i(vrs)"],
              "floating_nodes": len({node for node, _ in away + away_bridge}),
              "nodes_checked": checked, "area_um2": drawn_area_um2(found, CELL)}

    sweeps, own, _ = corner_sweeps(run, deck, names, table)
    values.update(transfer_figures(sweeps, run.vdd))
    values["i_vdd_ua"] = 1e6 * at_temperature(own["temp"], own["i_vdd"], run.temp)
    values["i_vref_ua"] = 1e6 * at_temperature(own["temp"], own["i_vref"], run.temp)
    values.update(settle_figures(names, table, 1e-6 * values["slope_uv_per_k"]))
    if probes:
        values["injector_share_pct"] = injector_share_pct(names, table)
    return values


def main():
    try:
        found = nodes.subcircuits(pathlib.Path(runner.Run().netlist).read_text())
        if CELL not in found:
            raise SensorError(f"signoff's netlist holds no {CELL}")
        names = FIGURES + (("injector_share_pct",) if injector_probes(found) else ())
    except (runner.RunError, nodes.NetlistError, SensorError, OSError) as error:
        print(f"tsense: {error}", file=sys.stderr)
        return 1
    return runner.print_figures("tsense", figures, names)


if __name__ == "__main__":
    sys.exit(main())
