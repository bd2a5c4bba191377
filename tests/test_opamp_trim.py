# ---------------------------------------------------------------------------
# test_opamp_trim.py  op-amp trim string and tap tree
# ---------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "spice" / "opamp_trim.py"
spec = importlib.util.spec_from_file_location("opamp_trim", SCRIPT)
opamp_trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(opamp_trim)

OPAMP = (ROOT / "spice" / "opamp.spice").read_text()


# ---------------------------------------------------------------- file against generator

def test_file_matches_generator():
    assert opamp_trim.main(["--check", str(ROOT / "spice" / "opamp.spice")]) == 0


def test_changed_file_is_caught(tmp_path):
    copy = tmp_path / "opamp.spice"
    copy.write_text(OPAMP.replace("Xr7         tap7     tap8 ", "Xr7         tap8     tap7 "))
    assert opamp_trim.main(["--check", str(copy)]) == 1


def test_file_without_markers_fails(tmp_path):
    copy = tmp_path / "opamp.spice"
    copy.write_text(OPAMP.replace(opamp_trim.BEGIN, "* trim"))
    with pytest.raises(SystemExit):
        opamp_trim.main(["--check", str(copy)])


# ---------------------------------------------------------------- tree wiring

@pytest.mark.parametrize("code", range(32))
def test_every_code_selects_its_own_tap(code):
    assert opamp_trim.selected_taps(OPAMP, code) == [f"tap{code}"]


def test_swapped_taps_are_caught():
    # taps 5 and 6 exchanged at the leaves, as a wiring slip would do
    text = (OPAMP.replace("Xsw0_5      tap5 ", "Xsw0_5      tapX ")
                 .replace("Xsw0_6      tap6 ", "Xsw0_6      tap5 ")
                 .replace("Xsw0_5      tapX ", "Xsw0_5      tap6 "))
    assert opamp_trim.selected_taps(text, 5) == ["tap6"]
    assert opamp_trim.selected_taps(text, 6) == ["tap5"]


def test_swapped_gate_phase_is_caught():
    text = OPAMP.replace("Xsw4_0      s4_0     tg4", "Xsw4_0      s4_0     tb4")
    assert opamp_trim.selected_taps(text, 0) != ["tap0"]


def test_code_outside_range_fails():
    with pytest.raises(ValueError):
        opamp_trim.selected_taps(OPAMP, 32)


def test_netlist_without_switches_fails():
    with pytest.raises(ValueError):
        opamp_trim.selected_taps("* empty\n", 3)


def test_garbled_switch_line_fails():
    with pytest.raises(ValueError):
        opamp_trim.selected_taps("Xsw0_0 tap0 t0\n", 0)
