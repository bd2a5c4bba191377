# ---------------------------------------------------------------------------
# results.py  figures and waveforms read back from simulations
# ---------------------------------------------------------------------------
"""Readers for what the benches leave in their run folders.

A bench prints each figure on its own line as `name = number`. ngspice's
wrdata writes one pair of columns for every vector, its time and its value,
with no header.
"""

import math
import pathlib
import subprocess

import numpy

from milbridge import measure


class ResultError(Exception):
    """A figure or waveform is missing, garbled or out of order."""


# ---------------------------------------------------------------- figures

def parse_figures(text, names):
    """Return {name: value} for the named figures of a print-out.

    Each name must be printed exactly once, as a finite number.
    """
    values = {}
    for name in names:
        found = [line for line in text.splitlines()
                 if line.split("=", 1)[0].strip() == name and "=" in line]
        if not found:
            raise ResultError(f"{name} is missing from the print-out")
        if len(found) > 1:
            raise ResultError(f"{name} is printed {len(found)} times")
        field = found[0].split("=", 1)[1].strip()
        try:
            value = float(field)
        except ValueError:
            raise ResultError(f"{name} is not a number: {field!r}") from None
        if not math.isfinite(value):
            raise ResultError(f"{name} is not finite: {field!r}")
        values[name] = value
    return values


def read_figures(path, names):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ResultError(f"{path} is missing")
    return parse_figures(path.read_text(), names)


# ---------------------------------------------------------------- waveforms

def parse_wrdata(text, count):
    """Return the time and the count vectors of a wrdata file.

    Every vector must share one time column, which must rise throughout.
    """
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * count:
            raise ResultError(f"line {number} has {len(fields)} columns, not {2 * count}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ResultError(f"line {number} is not all numbers: {line.strip()!r}") from None
    if len(rows) < 2:
        raise ResultError("the waveform has fewer than two points")
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise ResultError("the waveform holds a value that is not finite")
    time = table[:, 0]
    for index in range(1, count):
        if not numpy.array_equal(table[:, 2 * index], time):
            raise ResultError(f"vector {index + 1} has its own time column")
    if not numpy.all(numpy.diff(time) > 0):
        raise ResultError("the time column does not rise throughout")
    return time, [table[:, 2 * index + 1] for index in range(count)]


def read_wrdata(path, count):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ResultError(f"{path} is missing")
    return parse_wrdata(path.read_text(), count)


def crossing(time, values, level, edge):
    """Time of the first rising or falling crossing of level, interpolated."""
    try:
        return measure.crossing(time, values, level, edge)
    except measure.MeasureError as error:
        raise ResultError(str(error)) from None


# ---------------------------------------------------------------- runs

def run_bench(config, bench, out, corner="tt"):
    """Run one bench at one corner on one core and return its run folder."""
    command = ["signoff", "sim", config, bench, "--corner", corner,
               "--out", str(out), "-j", "1"]
    print(" ".join(command), flush=True)
    result = subprocess.run(command)
    if result.returncode != 0:
        raise ResultError(f"signoff sim exited {result.returncode} on bench {bench}")
    folder = pathlib.Path(out) / "spec" / bench / corner
    if not folder.is_dir():
        raise ResultError(f"signoff sim left no run folder {folder}")
    return folder
