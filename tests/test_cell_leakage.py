# ---------------------------------------------------------------------------
# test_cell_leakage.py  ammeters on the routed sequencer and their averages
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from milbridge import cell_leakage

KIT = """.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q D RESET_B CLK VDD VSS
.ends
.subckt sg13g2_fill_1 VDD VSS
.ends
"""

ROUTED = """* routed
.subckt sequencer vdd vss pd clk ready
X_04_ _00_ stage_2 vdd vss sg13g2_inv_1
X_20_ stage_0 _01_ pd clock vdd vss sg13g2_dfrbpq_1
XFILLER_1 vdd vss sg13g2_fill_1
.ends
"""


# ---------------------------------------------------------------- netlist

def test_each_cell_gets_its_own_ammeter():
    text, instances = cell_leakage.split_supplies(ROUTED, cell_leakage.kit_pins(KIT))
    assert instances == [("vi_04_", "sg13g2_inv_1"), ("vi_20_", "sg13g2_dfrbpq_1")]
    lines = text.splitlines()
    assert "X_04_ _00_ stage_2 vdd_vi_04_ vss sg13g2_inv_1" in lines
    assert "vi_04_ vdd vdd_vi_04_ 0" in lines
    assert "X_20_ stage_0 _01_ pd clock vdd_vi_20_ vss sg13g2_dfrbpq_1" in lines
    assert "XFILLER_1 vdd vss sg13g2_fill_1" in lines


def test_cell_with_wrong_pin_count_fails():
    routed = ROUTED.replace("X_04_ _00_ stage_2 vdd vss", "X_04_ _00_ vdd vss")
    with pytest.raises(cell_leakage.LeakageError):
        cell_leakage.split_supplies(routed, cell_leakage.kit_pins(KIT))


def test_cell_off_the_supply_fails():
    routed = ROUTED.replace("X_04_ _00_ stage_2 vdd vss", "X_04_ _00_ stage_2 vss vdd")
    with pytest.raises(cell_leakage.LeakageError):
        cell_leakage.split_supplies(routed, cell_leakage.kit_pins(KIT))


def test_netlist_without_the_sequencer_fails():
    with pytest.raises(cell_leakage.LeakageError):
        cell_leakage.split_supplies(ROUTED.replace("sequencer", "other"),
                                    cell_leakage.kit_pins(KIT))


def test_empty_kit_fails():
    with pytest.raises(cell_leakage.LeakageError):
        cell_leakage.kit_pins("* nothing\n")


# ---------------------------------------------------------------- averages

def test_average_of_a_ramp():
    time = np.linspace(0, 1e-3, 101)
    assert cell_leakage.average(time, 2 * time / 1e-3, 0.25e-3, 0.75e-3) == pytest.approx(1.0)


def test_average_of_a_pulse_counts_its_width():
    time = np.array([0, 1e-6, 1e-6, 3e-6, 3e-6, 10e-6])
    value = np.array([0, 0, 4, 4, 0, 0])
    assert cell_leakage.average(time, value, 0, 8e-6) == pytest.approx(1.0)


def test_window_outside_the_run_fails():
    with pytest.raises(cell_leakage.LeakageError):
        cell_leakage.average(np.array([0, 1e-6]), np.array([1, 1]), 0, 2e-6)


def test_currents_of_each_ammeter_in_na():
    period = 1 / cell_leakage.CLOCK_HZ
    time = np.linspace(0, 109e-6, 1091)
    names = ["time", "i(v.xsequencer.vi_04_)", "i(v.xsequencer.vi_20_)"]
    table = np.column_stack([time, np.full_like(time, 4.45e-9), np.full_like(time, 17.6e-9)])
    instances = [("vi_04_", "sg13g2_inv_1"), ("vi_20_", "sg13g2_dfrbpq_1")]
    currents = cell_leakage.cell_currents(names, table, instances)
    assert currents == pytest.approx({"vi_04_": 4.45, "vi_20_": 17.6})
    assert cell_leakage.FIRST_EDGE + cell_leakage.WINDOW[1] * period < 109e-6


def test_missing_ammeter_fails():
    time = np.linspace(0, 109e-6, 11)
    table = np.column_stack([time, time])
    with pytest.raises(cell_leakage.LeakageError):
        cell_leakage.cell_currents(["time", "i(v.xsequencer.vi_04_)"], table,
                                   [("vi_20_", "sg13g2_dfrbpq_1")])


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_totals_sum_each_cell_and_put_the_largest_first(order):
    instances = [("a", "sg13g2_inv_1"), ("b", "sg13g2_dfrbpq_1"), ("c", "sg13g2_inv_1")]
    currents = {"a": 4.45, "b": 17.6, "c": 1.6}
    rows = cell_leakage.cell_totals([instances[index] for index in order], currents)
    assert rows[0] == ("sg13g2_dfrbpq_1", 1, pytest.approx(17.6))
    assert rows[1] == ("sg13g2_inv_1", 2, pytest.approx(6.05))


def test_run_outside_signoff_fails():
    with pytest.raises(cell_leakage.LeakageError):
        cell_leakage.run(environ={})
