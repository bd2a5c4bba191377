# ---------------------------------------------------------------------------
# test_model_records.py  linearity curves from a model bench record
# ---------------------------------------------------------------------------
import pytest

from milbridge import model, model_records


def record(a2_high=3.2e4):
    levels = {"minus_full": (-0.32, -0.01, 3.2e4), "zero": (0.0, -0.02, 3.2e4),
              "plus_full": (0.32, -0.03, a2_high)}
    return {
        "gain_levels": {label: {"x": x, "y": y, "a1": 1e12, "a2": gain, "d": 0.0}
                        for label, (x, y, gain) in levels.items()},
        "vcm": 0.58, "vref": 0.6, "ratio_a": 31.0, "ratio_c": 31.0,
        "transistor_points": {
            "zero": {"x": 1e-4, "d": 0.0},
            "minus_full": {"x": 1e-4 - 0.32 * 0.998, "d": -0.01},
            "minus_half": {"x": 1e-4 - 0.16 * 0.999, "d": -0.005},
            "plus_half": {"x": 1e-4 + 0.16 * 0.999, "d": 0.005},
            "plus_full": {"x": 1e-4 + 0.32 * 0.998, "d": 0.01},
        },
    }


def test_flat_gain_gives_a_flat_curve():
    # A2 = 32000 at a noise gain of 32: 1 / (1 + 1e-3) - 1 = -0.0999 %
    curve = model_records.model_curve(record(), [-10.0, 0.0, 10.0])
    assert curve == pytest.approx([100 * (1 / 1.001 - 1)] * 3, rel=1e-4)


def test_falling_gain_bends_only_its_side():
    curve = model_records.model_curve(record(a2_high=3.2e3), [-10.0, 10.0])
    assert curve[0] == pytest.approx(100 * (1 / 1.001 - 1), rel=1e-4)
    assert curve[1] < curve[0]


def test_transistor_points_through_zero():
    points = dict(model_records.transistor_curve(record()))
    assert points[-10.0] == pytest.approx(-0.2)
    assert points[5.0] == pytest.approx(-0.1)


def test_record_without_zero_fails():
    broken = record()
    del broken["transistor_points"]["zero"]
    with pytest.raises(KeyError):
        model_records.transistor_curve(broken)


def test_record_with_bad_gain_fails():
    broken = record()
    broken["gain_levels"]["zero"]["a2"] = -1.0
    with pytest.raises(model.ModelError):
        model_records.model_curve(broken, [1.0])
