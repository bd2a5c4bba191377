# ---------------------------------------------------------------------------
# test_model_temp.py  sensor model bench: decks, parameters and the error
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from milbridge import measure, model, model_temp, runner
from milbridge.model_temp import ModelTempError

TEMPS = np.arange(-20.0, 86.0, 5.0)
SLOPE = 117e-6
WARM = 300.0 - model.KELVIN


def segments(coefficient=0.0):
    scale = 1 + coefficient * (TEMPS - 25.0)
    return {"temp-sweep": TEMPS.copy(), "r60": 30e3 * scale, "r30": 15.1e3 * scale,
            "r10": 5.1e3 * scale}


def operating_point(current=0.24e-6, copy=1.002, foot=700.0):
    """The values the core deck prints, worked from the string at 25 C."""
    resistors = model_temp.resistances(segments(), 25.0)
    inp, inn, tap = model.string_nodes(copy * current, 0.6, resistors["r1"], resistors["r0"],
                                       resistors["r2"] + foot, resistors["r_t"])
    foot_v = tap * foot / (resistors["r2"] + foot)
    point = {"core_v": current * resistors["r_s"], "rt_v": inp - tap, "r2_v": tap - foot_v,
             "foot_v": foot_v, "vref_v": 0.6, "vds1_v": 0.184, "vds2_v": 0.184}
    return point, inp - inn


# ---------------------------------------------------------------- decks

def test_resistor_deck_sweeps_one_segment_of_each_length():
    lines = model_temp.resistor_deck("/run/header.spice").splitlines()
    assert not lines[0].startswith((".", "*"))
    assert ".include /run/header.spice" in lines
    for length in (60, 30, 10):
        assert f"x{length}  a{length} 0 0 rppd w=0.5u l={length}u b=0" in lines
        assert f"let r{length} = -0.01 / i(v{length})" in lines
    assert "dc temp -20 85 5" in lines
    assert "wrdata model_temp_resistors.txt r60 r30 r10" in lines


def test_pair_deck_draws_the_core_pair():
    lines = model_temp.pair_deck("/run/header.spice", 0.184, 0.0123).splitlines()
    assert sum(" drain1 ngate 0 0 sg13_lv_nmos w=8u l=2u " in line for line in lines) == 2
    assert sum(" drain2 ngate source2 0 sg13_lv_nmos w=8u l=2u " in line for line in lines) == 16
    assert "vdrain1 drain1  0 0.184" in lines
    assert "bdrain2 drain2  0 v = v(source2) + 0.0123" in lines
    assert "fcopy   source2 0 vdrain1 -1" in lines


# ---------------------------------------------------------------- parameters

def test_resistors_add_up_by_segments():
    resistors = model_temp.resistances(segments(), 25.0)
    assert resistors == pytest.approx({"r_s": 240e3, "r_t": 105.1e3, "r1": 300e3,
                                       "r0": 70.2e3, "r2": 750e3})


def test_resistors_between_sweep_points():
    resistors = model_temp.resistances(segments(1e-3), 27.5)
    assert resistors["r_s"] == pytest.approx(240e3 * 1.0025)


@pytest.mark.parametrize("temp", [-25.0, 90.0])
def test_resistors_outside_the_sweep_fail(temp):
    with pytest.raises(ModelTempError):
        model_temp.resistances(segments(), temp)


def test_negative_segment_fails():
    columns = segments()
    columns["r10"] = -columns["r10"]
    with pytest.raises(ModelTempError):
        model_temp.resistances(columns, 25.0)


def test_garbled_segment_file_fails(tmp_path):
    path = tmp_path / "model_temp_resistors.txt"
    path.write_text(" temp-sweep r60 r30\n-20 30e3 15e3\n85 31e3 15.5e3\n")
    with pytest.raises(measure.MeasureError):
        model_temp.read_segments(path)
    path.write_text(" temp-sweep r60 r30 r10\n-20 30e3 15e3 5e3\n85 31e3 oops 5.1e3\n")
    with pytest.raises(measure.MeasureError):
        model_temp.read_segments(path)


def test_core_parameters_by_hand():
    point = {"core_v": 0.058, "rt_v": 0.0255, "r2_v": 0.4613, "foot_v": 4.2e-4, "vref_v": 0.5996,
             "vds1_v": 0.184, "vds2_v": 0.184}
    resistors = {"r_s": 240e3, "r_t": 105e3, "r1": 300e3, "r0": 70e3, "r2": 750e3}
    values = model_temp.core_parameters(point, resistors, WARM)
    # 58 mV over 25.852 mV ln 8, 242.86 nA in R_T over 241.67 nA in R_S
    assert values["m"] == pytest.approx(1.078914, rel=1e-6)
    assert values["copy_ratio"] == pytest.approx(1.004926, rel=1e-6)
    assert values["foot_ohm"] == pytest.approx(682.85, rel=1e-5)
    assert values["core_ua"] == pytest.approx(0.241667, rel=1e-5)
    assert values["r_unit_kohm"] == pytest.approx(30.0)
    assert values["vref_v"] == 0.5996


@pytest.mark.parametrize("change", [("core_v", None), ("rt_v", -0.0255), ("vref_v", 0.0),
                                    ("foot_v", -1e-4), ("core_v", math.nan)])
def test_core_parameters_with_a_bad_value_fail(change):
    point, _ = operating_point()
    name, value = change
    if value is None:
        del point[name]
    else:
        point[name] = value
    with pytest.raises(ModelTempError):
        model_temp.core_parameters(point, model_temp.resistances(segments(), 25.0), 25.0)


def test_core_log_without_a_value_fails():
    text = "core_v = 5.8e-02\nrt_v = 2.5e-02\nr2_v = 4.6e-01\nfoot_v = 4.2e-04\nvref_v = 6.0e-01\n"
    with pytest.raises(runner.RunError):
        runner.read_printed(text + "vds1_v = 1.8e-01\n", model_temp.CORE_VALUES)
    with pytest.raises(runner.RunError):
        runner.read_printed(text + "vds1_v = 1.8e-01\nvds2_v = 1.8e-01\nno convergence\n",
                            model_temp.CORE_VALUES)


CURRENTS = np.linspace(0.05e-6, 1e-6, 200)


def test_pair_resistance_of_a_line_in_either_order():
    drop = 0.0572 + 3.9e3 * CURRENTS
    assert model_temp.pair_resistance(CURRENTS, drop, 0.24e-6) == pytest.approx(3.9e3)
    assert model_temp.pair_resistance(CURRENTS[::-1], drop[::-1], 0.24e-6) == pytest.approx(3.9e3)


def test_pair_resistance_reads_only_about_the_core():
    drop = 0.0572 + 3.9e3 * CURRENTS + np.where(CURRENTS > 0.4e-6, 1e4 * CURRENTS, 0.0)
    assert model_temp.pair_resistance(CURRENTS, drop, 0.24e-6) == pytest.approx(3.9e3)


@pytest.mark.parametrize("centre", [2e-6, 0.0])
def test_pair_resistance_far_from_the_sweep_fails(centre):
    with pytest.raises(ModelTempError):
        model_temp.pair_resistance(CURRENTS, 0.0572 + 3.9e3 * CURRENTS, centre)


def test_falling_or_broken_pair_sweep_fails():
    with pytest.raises(ModelTempError):
        model_temp.pair_resistance(CURRENTS, 0.0572 - 3.9e3 * CURRENTS, 0.24e-6)
    drop = 0.0572 + 3.9e3 * CURRENTS
    drop[100] = math.nan
    with pytest.raises(ModelTempError):
        model_temp.pair_resistance(CURRENTS, drop, 0.24e-6)
    with pytest.raises(ModelTempError):
        model_temp.pair_resistance(CURRENTS[:-1], drop, 0.24e-6)


def test_inversion_parameters_by_hand():
    # 4 kohm at 300 K: I_x = 25.852 mV / 4 kohm, and V_0 = 58 - 53.7577 - 0.96 mV
    values = model_temp.inversion_parameters({"core_v": 0.058}, 4e3, WARM, 0.24e-6)
    assert values["i_x_ua"] == pytest.approx(6.4630, rel=1e-4)
    assert values["offset_mv"] == pytest.approx(3.28228, rel=1e-5)


# ---------------------------------------------------------------- model

@pytest.mark.parametrize("fixed_m", [False, True])
def test_model_returns_the_operating_point_at_its_temperature(fixed_m):
    point, vin = operating_point()
    parameters = model_temp.core_parameters(point, model_temp.resistances(segments(), 25.0), 25.0)
    assert parameters["copy_ratio"] == pytest.approx(1.002, rel=1e-9)
    assert parameters["foot_ohm"] == pytest.approx(700.0, rel=1e-9)
    parameters.update(model_temp.inversion_parameters(point, 3.9e3, 25.0, 0.24e-6))
    predicted = model_temp.predict(np.array([25.0]), segments(), parameters, fixed_m=fixed_m)
    assert predicted[0] == pytest.approx(vin, abs=1e-12)


def test_fixed_m_with_flat_resistors_is_a_line_in_kelvin():
    point, _ = operating_point()
    parameters = model_temp.core_parameters(point, model_temp.resistances(segments(), 25.0), 25.0)
    predicted = model_temp.predict(TEMPS, segments(), parameters, fixed_m=True)
    gain = 105.1e3 + 70.2e3 * 750.7e3 / (300e3 + 70.2e3 + 750.7e3)
    expected = 1.002 * parameters["m"] * model.BOLTZMANN_Q * math.log(8) * gain / 240e3
    assert np.diff(predicted) / 5.0 == pytest.approx(np.full(len(TEMPS) - 1, expected), rel=1e-9)


def test_inversion_term_lowers_the_slope_below_fixed_m():
    point, _ = operating_point()
    parameters = model_temp.core_parameters(point, model_temp.resistances(segments(), 25.0), 25.0)
    parameters.update(model_temp.inversion_parameters(point, 3.9e3, 25.0, 0.24e-6))
    law = model_temp.predict(TEMPS, segments(), parameters)
    fixed = model_temp.predict(TEMPS, segments(), parameters, fixed_m=True)
    assert law[0] > fixed[0] and law[-1] < fixed[-1]


# ---------------------------------------------------------------- error

@pytest.mark.parametrize("bumps", [((0, 58.5e-6), (11, -23.4e-6)), ((-1, 58.5e-6), (11, 23.4e-6)),
                                   ((0, 23.4e-6), (11, -58.5e-6)), ((-1, -23.4e-6), (11, 58.5e-6))])
def test_error_takes_the_worst_point(bumps):
    simulated = SLOPE * (TEMPS - 32.5)
    predicted = simulated.copy()
    for index, bump in bumps:
        predicted[index] += bump
    assert model_temp.error_k(TEMPS, predicted, simulated) == pytest.approx(0.5)


def test_error_of_a_falling_reading_is_positive():
    simulated = -SLOPE * TEMPS
    assert model_temp.error_k(TEMPS, simulated + 11.7e-6, simulated) == pytest.approx(0.1)


def test_error_of_a_flat_or_short_reading_fails():
    with pytest.raises(measure.MeasureError):
        model_temp.error_k(TEMPS, np.zeros_like(TEMPS), np.zeros_like(TEMPS))
    with pytest.raises(measure.MeasureError):
        model_temp.error_k(TEMPS[1:], SLOPE * TEMPS[1:], SLOPE * TEMPS[1:])


def test_error_of_mismatched_or_broken_model_fails():
    simulated = SLOPE * TEMPS
    with pytest.raises(ModelTempError):
        model_temp.error_k(TEMPS, simulated[:-1], simulated)
    predicted = simulated.copy()
    predicted[4] = math.inf
    with pytest.raises(ModelTempError):
        model_temp.error_k(TEMPS, predicted, simulated)
