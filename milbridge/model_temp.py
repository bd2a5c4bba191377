# ---------------------------------------------------------------------------
# model_temp.py  sensor model against its transistor sweep
# ---------------------------------------------------------------------------
"""The sensor's law beside the transistors, from -20 C to 85 C.

The core's parameters are taken at the corner's own temperature, from the
sensor and from its pair alone, and the resistors from one rppd segment of
each drawn length over temperature. The transistor sweep is that of
milbridge.tsense.
"""

import sys

import numpy as np

from milbridge import measure, model, runner, tsense

ROOT = tsense.ROOT

FIGURES = ("error_k", "slope_uv_per_k", "slope_model_uv_per_k", "centre_mv", "centre_model_mv",
           "offset_mv", "i_x_ua", "copy_ratio", "vref_v", "foot_ohm", "r_unit_kohm", "core_ua",
           "m", "error_fixed_m_k")

# Each resistor of spice/tsense.spice as counts of its 60 um, 30 um and
# 10 um segments, all of them rppd 0.5 um wide.
LENGTHS_UM = (60, 30, 10)
WIDTH_UM = 0.5
SEGMENTS = {
    "r_s": (8, 0, 0),
    "r_t": (3, 1, 0),
    "r1":  (10, 0, 0),
    "r0":  (2, 0, 2),
    "r2":  (25, 0, 0),
}
UNITS = tuple(f"r{length}" for length in LENGTHS_UM)
SEGMENT_V = 0.01

# the core's pair as drawn, 1x of two 8/2 units and 8x of sixteen
PAIR_UNIT = "sg13_lv_nmos w=8u l=2u ad=2.72p as=2.72p pd=16.68u ps=16.68u"
PAIR_UNITS = (2, 16)
GATE_SWEEP = (-0.2, 0.45, 0.0005)
PAIR_SPAN = 1.5
PAIR_POINTS = 10

CORE_VALUES = ("core_v", "rt_v", "r2_v", "foot_v", "vref_v", "vds1_v", "vds2_v")


class ModelTempError(measure.MeasureError):
    pass


# ---------------------------------------------------------------- decks

# the sensor enabled at DC, at the corner's temperature and supply
CORE_CONTROL = """\
.control
set noaskquit
set numdgt=12
alter ven_dc dc = {vdd}
alter vts_dc dc = {vdd}
op
let core_v = v(xts.source2)
let rt_v   = v(inp_t) - v(xts.tap)
let r2_v   = v(xts.tap) - v(xts.foot)
let foot_v = v(xts.foot)
let vref_v = v(vref)
let vds1_v = v(xts.drain1)
let vds2_v = v(xts.drain2) - v(xts.source2)
print core_v rt_v r2_v foot_v vref_v vds1_v vds2_v
.endc
.end
"""

RESISTOR_DECK = """\
model_temp rppd segments over temperature
.include {header}

{segments}

.control
set noaskquit
set wr_singlescale
set wr_vecnames
dc temp {cold:g} {hot:g} {step:g}
{units}
wrdata model_temp_resistors.txt {names}
.endc
.end
"""


# The wide device's source takes the 1x device's current from an ideal
# copy, so one gate sweep gives the pair's drop against its current.
PAIR_DECK = """\
model_temp core pair alone, the wide device at the 1x device's current
.include {header}

vg      ngate   0 0
vdrain1 drain1  0 {vds1:.9g}
{devices}
fcopy   source2 0 vdrain1 -1
bdrain2 drain2  0 v = v(source2) + {vds2:.9g}

.control
set noaskquit
set wr_singlescale
set wr_vecnames
dc vg {low:g} {high:g} {step:g}
let pair_i = -i(vdrain1)
let pair_v = v(source2)
wrdata model_temp_pair.txt pair_i pair_v
.endc
.end
"""


def pair_deck(header, vds1, vds2):
    devices = [f"{f'xm1_{unit}':8s}drain1 ngate 0 0 {PAIR_UNIT}" for unit in range(PAIR_UNITS[0])]
    devices += [f"{f'xm2_{unit}':8s}drain2 ngate source2 0 {PAIR_UNIT}"
                for unit in range(PAIR_UNITS[1])]
    low, high, step = GATE_SWEEP
    return PAIR_DECK.format(header=header, vds1=vds1, vds2=vds2, devices="\n".join(devices),
                            low=low, high=high, step=step)


def resistor_deck(header):
    segments, units = [], []
    for length in LENGTHS_UM:
        segments.append(f"v{length}  a{length} 0 {SEGMENT_V:g}")
        segments.append(f"x{length}  a{length} 0 0 rppd w={WIDTH_UM:g}u l={length:g}u b=0")
        units.append(f"let r{length} = -{SEGMENT_V:g} / i(v{length})")
    return RESISTOR_DECK.format(header=header, segments="\n".join(segments),
                                cold=tsense.COLD, hot=tsense.HOT, step=tsense.STEP_K,
                                units="\n".join(units), names=" ".join(UNITS))


# ---------------------------------------------------------------- parameters

def read_segments(path):
    return measure.read_columns(path, ("temp-sweep",) + UNITS)


def read_pair(path):
    return measure.read_columns(path, ("pair_i", "pair_v"))


def resistances(columns, temp):
    """The sensor's resistors at one temperature, from the segment sweep."""
    units = [tsense.at_temperature(columns["temp-sweep"], columns[name], temp) for name in UNITS]
    temps = np.asarray(columns["temp-sweep"], float)
    if not temps.min() - 1e-6 <= temp <= temps.max() + 1e-6:
        raise ModelTempError(f"{temp:g} C lies outside the segment sweep")
    if min(units) <= 0:
        raise ModelTempError("a segment's resistance is not positive")
    return {name: float(np.dot(counts, units)) for name, counts in SEGMENTS.items()}


def core_parameters(point, resistors, temp_c):
    """m, the output copy ratio, VREF and the foot switch, from one operating point.

    m is the drop on R_S over U_T ln 8. The copy ratio is the current in R_T
    over the current in R_S, and the foot is what R2's current sees below R2.
    """
    missing = [name for name in CORE_VALUES if name not in point]
    if missing:
        raise ModelTempError(f"the operating point has no {', '.join(missing)}")
    for name in ("core_v", "rt_v", "r2_v", "vref_v"):
        if not point[name] > 0:
            raise ModelTempError(f"{name} is {point[name]:g} V, not positive")
    if point["foot_v"] < 0:
        raise ModelTempError(f"the foot sits at {point['foot_v']:g} V, below VSS")
    core = point["core_v"] / resistors["r_s"]
    return {
        "m": point["core_v"] / (model.thermal_voltage(temp_c) * np.log(model.PAIR_RATIO)),
        "copy_ratio": point["rt_v"] / resistors["r_t"] / core,
        "vref_v": point["vref_v"],
        "foot_ohm": point["foot_v"] * resistors["r2"] / point["r2_v"],
        "r_unit_kohm": resistors["r_s"] / SEGMENTS["r_s"][0] / 1e3,
        "core_ua": 1e6 * core,
    }


def pair_resistance(current, drop, centre):
    """Slope of the pair's drop against its current, from centre / 1.5 to 1.5 centre."""
    current = np.asarray(current, float)
    drop = np.asarray(drop, float)
    if current.shape != drop.shape or current.ndim != 1:
        raise ModelTempError("the pair's currents and drops do not pair up")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(drop))):
        raise ModelTempError("the pair sweep holds a value that is not finite")
    if not centre > 0:
        raise ModelTempError("the core's current is not positive")
    inside = (current >= centre / PAIR_SPAN) & (current <= centre * PAIR_SPAN)
    if np.count_nonzero(inside) < PAIR_POINTS:
        raise ModelTempError(f"the pair sweep holds {np.count_nonzero(inside)} points about "
                             f"{1e6 * centre:g} uA, fewer than {PAIR_POINTS}")
    slope = np.polyfit(current[inside], drop[inside], 1)[0]
    if not slope > 0:
        raise ModelTempError("the pair's drop does not rise with its current")
    return float(slope)


def inversion_parameters(point, resistance, temp_c, core):
    """I_x and V_0 of the core's law, from the pair's slope and the sensor's drop on R_S."""
    thermal = model.thermal_voltage(temp_c)
    i_x = thermal / resistance
    offset = point["core_v"] - thermal * (np.log(model.PAIR_RATIO) + core / i_x)
    return {"i_x_ua": 1e6 * i_x, "offset_mv": 1e3 * offset}


# ---------------------------------------------------------------- model

def predict(temps, columns, parameters, fixed_m=False):
    """The model's V_in at each temperature, the foot switch in series with R2.

    With fixed_m the core keeps its m of the corner's temperature instead.
    """
    values = []
    for temp in np.asarray(temps, float):
        resistors = resistances(columns, temp)
        if fixed_m:
            current = model.ptat_current(parameters["m"], float(temp), resistors["r_s"],
                                         parameters["copy_ratio"])
        else:
            current = model.core_current(float(temp), resistors["r_s"],
                                         1e-3 * parameters["offset_mv"],
                                         1e-6 * parameters["i_x_ua"], parameters["copy_ratio"])
        values.append(model.sensor_input(current, parameters["vref_v"], resistors["r1"],
                                         resistors["r0"], resistors["r2"] + parameters["foot_ohm"],
                                         resistors["r_t"]))
    return np.array(values)


def error_k(temps, predicted, simulated):
    """Largest |V_in model - V_in transistors| over the transistors' slope, in kelvin."""
    shapes = {np.shape(temps), np.shape(predicted), np.shape(simulated)}
    if len(shapes) != 1:
        raise ModelTempError("the model and the sweep hold different temperatures")
    gradient = tsense.slope(temps, simulated)
    if gradient == 0:
        raise ModelTempError("the reading does not move with temperature")
    difference = np.asarray(predicted, float) - np.asarray(simulated, float)
    if not np.all(np.isfinite(difference)):
        raise ModelTempError("the model holds a value that is not finite")
    return float(np.max(np.abs(difference)) / abs(gradient))


# ---------------------------------------------------------------- bench

def simulate(run, name, deck, names=()):
    """One deck in the bench's folder and the figures it prints; an error in its log fails."""
    return runner.read_printed(run.ngspice(name, deck), names)


def figures(run):
    settle, log, names, table = tsense.settle(run)
    runner.read_printed(log, ())
    state = measure.state_at(names, table, table[-1, 0])
    temp = float(run.temp)

    # the sensor at the corner's temperature
    point = simulate(run, "model_temp_core",
                     runner.nodeset_deck(settle, state, CORE_CONTROL.format(vdd=f"{run.vdd:g}")),
                     CORE_VALUES)

    # rppd over temperature
    simulate(run, "model_temp_resistors", resistor_deck(run.header))
    columns = read_segments(run.folder / "model_temp_resistors.txt")
    parameters = core_parameters(point, resistances(columns, temp), temp)

    # the pair alone at the core's drain voltages
    simulate(run, "model_temp_pair", pair_deck(run.header, point["vds1_v"], point["vds2_v"]))
    pair = read_pair(run.folder / "model_temp_pair.txt")
    core = 1e-6 * parameters["core_ua"]
    resistance = pair_resistance(pair["pair_i"], pair["pair_v"], core)
    parameters.update(inversion_parameters(point, resistance, temp, core))

    # the transistors
    sweeps, own, log = tsense.corner_sweeps(run, settle, names, table)
    runner.read_printed(log, ())
    bench = tsense.transfer_figures(sweeps, run.vdd)
    temps, simulated = own["temp"], own["inp"] - own["inn"]

    predicted = predict(temps, columns, parameters)
    values = dict(parameters)
    values.update({
        "error_k": error_k(temps, predicted, simulated),
        "error_fixed_m_k": error_k(temps, predict(temps, columns, parameters, fixed_m=True),
                                   simulated),
        "slope_uv_per_k": bench["slope_uv_per_k"],
        "slope_model_uv_per_k": 1e6 * tsense.slope(temps, predicted),
        "centre_mv": bench["centre_mv"],
        "centre_model_mv": 1e3 * tsense.at_temperature(temps, predicted, tsense.CENTRE),
    })
    return values


def checked_figures(run):
    try:
        return figures(run)
    except model.ModelError as error:
        raise ModelTempError(str(error)) from error


def main():
    return runner.print_figures("model_temp", checked_figures, FIGURES)


if __name__ == "__main__":
    sys.exit(main())
