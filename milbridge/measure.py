# ---------------------------------------------------------------------------
# measure.py  waveform, loop-gain and spectrum measurements
# ---------------------------------------------------------------------------
"""Measurements that the model bench takes from ngspice results.

Waveforms are sampled at ngspice's own time points, so every edge is found
by linear interpolation between two points.
"""

import math
import pathlib

import numpy as np


class MeasureError(Exception):
    """A waveform, spectrum or file is missing, garbled or lacks the event."""


def _arrays(*columns, names=("x", "y")):
    arrays = []
    for name, column in zip(names, columns):
        try:
            array = np.asarray(column, dtype=float)
        except (TypeError, ValueError) as error:
            raise MeasureError(f"{name} is not numeric") from error
        if array.ndim != 1 or len(array) < 2:
            raise MeasureError(f"{name} needs at least two samples")
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"{name} holds a value that is not finite")
        arrays.append(array)
    if len({len(array) for array in arrays}) != 1:
        raise MeasureError("the columns differ in length")
    return arrays


def _time(time):
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    return time


def value_at(time, value, at):
    """The waveform at one time, linear between samples."""
    time, value = _arrays(time, value, names=("time", "value"))
    _time(time)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:g} s lies outside the waveform ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(at, time, value))


# ---------------------------------------------------------------- edges

def crossing(time, value, level, edge, after=None, before=None):
    """First time the waveform crosses level on a rising or falling edge."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    time, value = _arrays(time, value, names=("time", "value"))
    _time(time)
    start = -math.inf if after is None else after
    stop = math.inf if before is None else before
    above = value > level
    for index in range(len(time) - 1):
        if time[index + 1] < start or time[index] > stop:
            continue
        rising = not above[index] and above[index + 1]
        falling = above[index] and not above[index + 1]
        if (edge == "rise" and rising) or (edge == "fall" and falling):
            t0, t1 = time[index], time[index + 1]
            v0, v1 = value[index], value[index + 1]
            at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if start <= at <= stop:
                return float(at)
    raise MeasureError(f"no {edge} through {level:g} in the window")


def settling_time(time, value, start, stop, final, band):
    """The last time in [start, stop] that the waveform enters final +- band.

    The waveform must be inside the band at stop. One that never leaves it
    is settled at start.
    """
    time, value = _arrays(time, value, names=("time", "value"))
    _time(time)
    if not band > 0:
        raise MeasureError("the band must be positive")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the window lies outside the waveform")
    error = np.abs(value - final)
    if value_at(time, error, stop) > band:
        raise MeasureError(f"not within {band:g} of {final:g} at {stop:g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    errors = np.interp(points, time, error)
    outside = np.nonzero(errors > band)[0]
    if len(outside) == 0:
        return float(start)
    index = outside[-1]
    t0, t1 = points[index], points[index + 1]
    e0, e1 = errors[index], errors[index + 1]
    return float(t0 + (e0 - band) * (t1 - t0) / (e0 - e1))


def excursion(time, value, start, stop):
    """The highest point in [start, stop], then the lowest point after it.

    Returns the times and values of both, at the samples. The peak must lie
    inside the window and the waveform must turn upwards again before stop.
    """
    time, value = _arrays(time, value, names=("time", "value"))
    _time(time)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the window lies outside the waveform")
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if len(inside) < 3:
        raise MeasureError("the window holds too few samples")
    peak = inside[np.argmax(value[inside])]
    if peak == inside[0] or peak == inside[-1]:
        raise MeasureError("the waveform has no peak inside the window")
    after = inside[inside > peak]
    low = after[np.argmin(value[after])]
    if low == inside[-1]:
        raise MeasureError("the waveform does not turn after its peak inside the window")
    return float(time[peak]), float(value[peak]), float(time[low]), float(value[low])


def startup_time(time, current, start, stop, band=0.05):
    """Time from start until the current stays within band of its value at stop."""
    final = value_at(time, current, stop)
    if final == 0:
        raise MeasureError("the current is zero at the end of the window")
    return settling_time(time, current, start, stop, final, band * abs(final)) - start


def slew_rate(time, value, start, stop, edge, low=0.2, high=0.8):
    """Slope of a large step between low and high fractions of its swing.

    The swing runs from the value at start to the value at stop, and its
    direction must match edge.
    """
    if not 0 < low < high < 1:
        raise MeasureError("the fractions must satisfy 0 < low < high < 1")
    first = value_at(time, value, start)
    last = value_at(time, value, stop)
    swing = last - first
    if swing == 0 or (swing > 0) != (edge == "rise"):
        raise MeasureError(f"the step from {first:g} to {last:g} is not a {edge}")
    t_low = crossing(time, value, first + low * swing, edge, start, stop)
    t_high = crossing(time, value, first + high * swing, edge, t_low, stop)
    if t_high <= t_low:
        raise MeasureError("the edge is too fast for the time points")
    return abs(swing) * (high - low) / (t_high - t_low)


# ---------------------------------------------------------------- loop gain

def _loop(frequency, loop):
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or len(frequency) < 2 or loop.shape != frequency.shape:
        raise MeasureError("frequency and loop gain must be matching vectors")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise MeasureError("the loop gain holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must be positive and increasing")
    if np.any(loop == 0):
        raise MeasureError("the loop gain is zero at some frequency")
    return frequency, loop


def crossover(frequency, loop):
    """Frequency where the loop gain magnitude first falls through 1, log-interpolated."""
    frequency, loop = _loop(frequency, loop)
    magnitude = np.log(np.abs(loop))
    if magnitude[0] <= 0:
        raise MeasureError("the loop gain is under 1 at the lowest frequency")
    for index in range(len(frequency) - 1):
        if magnitude[index] > 0 >= magnitude[index + 1]:
            f0, f1 = np.log(frequency[index]), np.log(frequency[index + 1])
            m0, m1 = magnitude[index], magnitude[index + 1]
            return float(np.exp(f0 + m0 * (f1 - f0) / (m0 - m1)))
    raise MeasureError("the loop gain never falls through 1")


def phase_margin(frequency, loop):
    """180 degrees plus the loop's phase at crossover.

    The phase is unwrapped from the lowest frequency, where a negative
    feedback loop gain as measured sits near 0 degrees.
    """
    frequency, loop = _loop(frequency, loop)
    at = crossover(frequency, loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    start = phase[0]
    if abs(start) > 90:
        raise MeasureError(f"the loop gain starts at {start:.1f} deg, not near 0")
    return float(180 + np.interp(np.log(at), np.log(frequency), phase))


# ---------------------------------------------------------------- noise

def fit_noise(frequency, density):
    """White density and 1/f corner of an input noise spectrum.

    The power density is fitted as a + b/f with every point weighted by its
    own size, so each decade counts alike. Returns (white in V/rtHz, corner
    in Hz).
    """
    frequency, density = _arrays(frequency, density, names=("frequency", "density"))
    if np.any(frequency <= 0) or np.any(density <= 0):
        raise MeasureError("frequencies and densities must be positive")
    if len(frequency) < 3:
        raise MeasureError("a fit needs three points or more")
    scale = float(np.median(density)) ** 2
    power = density ** 2 / scale
    design = np.column_stack((1 / power, 1 / (frequency * power)))
    (white_power, flicker), *_ = np.linalg.lstsq(design, np.ones_like(power), rcond=None)

    # a white spectrum can leave a flicker term of rounding size on either side of zero
    if abs(flicker) < 1e-9 * white_power * float(np.max(frequency)):
        flicker = 0.0
    if white_power <= 0 or flicker < 0:
        raise MeasureError("the spectrum is not white plus 1/f")
    return float(math.sqrt(white_power * scale)), float(flicker / white_power)


# ---------------------------------------------------------------- ngspice files

def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path.name} is empty")
    header = lines[0].split()
    columns = {}
    for name in names:
        if name not in header:
            raise MeasureError(f"{path.name} has no column {name}")
        columns[name] = header.index(name)
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise MeasureError(f"{path.name} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path.name} line {number} is not numeric") from error
    if len(rows) < 2:
        raise MeasureError(f"{path.name} holds fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path.name} holds a value that is not finite")
    return {name: table[:, index] for name, index in columns.items()}


def read_raw(path):
    """Names and points of a real ngspice binary raw file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path.name} is not a binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    for line in header:
        key, _, rest = line.partition(":")
        fields[key.strip()] = rest.strip()
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path.name} holds complex data")
    try:
        variables = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        first = header.index("Variables:") + 1
        names = [header[first + index].split()[1] for index in range(variables)]
    except (KeyError, ValueError, IndexError) as error:
        raise MeasureError(f"{path.name} has a garbled header") from error
    body = data[marker + len(b"Binary:\n"):]
    if len(body) < 8 * variables * points or points < 1:
        raise MeasureError(f"{path.name} is cut short")
    table = np.frombuffer(body, dtype="<f8", count=variables * points).reshape(points, variables)
    return names, table


def operating_point(path):
    """Every vector of a raw file that holds one operating point, by name."""
    names, table = read_raw(path)
    if table.shape[0] != 1:
        raise MeasureError(f"{pathlib.Path(path).name} holds {table.shape[0]} points, "
                           "not one operating point")
    return dict(zip(names, table[0]))


def state_at(names, table, at):
    """Every node voltage of a raw transient at one time, for .nodeset lines.

    Device-internal nodes (their names hold #) are left out.
    """
    if names[0] != "time":
        raise MeasureError("the raw file does not start with time")
    time = table[:, 0]
    state = {}
    for index, name in enumerate(names[1:], 1):
        if name.startswith("v(") and name.endswith(")") and "#" not in name:
            state[name[2:-1]] = value_at(time, table[:, index], at)
    if not state:
        raise MeasureError("the raw file holds no node voltage")
    return state
