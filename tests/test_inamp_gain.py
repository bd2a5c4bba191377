# ---------------------------------------------------------------------------
# test_inamp_gain.py  gain resistor strings of the instrumentation amplifier
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "spice" / "inamp_gain.py"
spec = importlib.util.spec_from_file_location("inamp_gain", SCRIPT)
inamp_gain = importlib.util.module_from_spec(spec)
spec.loader.exec_module(inamp_gain)

INAMP = ROOT / "spice" / "inamp.spice"


def units_between(text, start, stop, unit):
    """Count the resistors of one unit on the only path from start to stop."""
    edges = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("x") and " ".join(fields[4:]) == unit:
            edges.setdefault(fields[1], []).append(fields[2])
    count, node = 0, start
    while node != stop:
        following = edges.get(node, [])
        if len(following) != 1:
            raise ValueError(f"string breaks or branches at {node}")
        node = following[0]
        count += 1
    return count


def test_file_matches_generator():
    assert inamp_gain.main(["--check", str(INAMP)]) == 0


def test_changed_file_is_caught(tmp_path):
    copy = tmp_path / "inamp.spice"
    copy.write_text(INAMP.read_text().replace("xrd7   rd6  rd7 ", "xrd7   rd6  rd8 "))
    assert inamp_gain.main(["--check", str(copy)]) == 1


def test_file_without_markers_fails(tmp_path):
    copy = tmp_path / "inamp.spice"
    copy.write_text(INAMP.read_text().replace(inamp_gain.END, "* end"))
    with pytest.raises(SystemExit):
        inamp_gain.main(["--check", str(copy)])


def test_both_strings_hold_31_units():
    text = "\n".join(inamp_gain.strings())
    assert units_between(text, "fb1", "vref", inamp_gain.RA_UNIT) == 31
    assert units_between(text, "fb2", "vout", inamp_gain.RC_UNIT) == 31


def test_a_skipped_unit_is_counted():
    text = "\n".join(inamp_gain.strings()).replace("xrb2   rb1  rb2 ", "xrb2   rb1  rb3 ")
    assert units_between(text, "fb1", "vref", inamp_gain.RA_UNIT) == 30


def test_a_broken_string_fails():
    text = "\n".join(inamp_gain.strings()).replace("xrd9   rd8  rd9 ", "xrd9   rd8  rdx ")
    with pytest.raises(ValueError):
        units_between(text, "fb2", "vout", inamp_gain.RC_UNIT)
