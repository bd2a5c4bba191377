# ---------------------------------------------------------------------------
# test_model.py  model equations against hand-worked answers
# ---------------------------------------------------------------------------
import math

import pytest

from milbridge import model

IDEAL = 1e12
VREF = 0.6


# ---------------------------------------------------------------- gain error

def test_ideal_gains_give_32():
    x = model.output(0.01, 0.58, VREF, IDEAL, IDEAL, 31.0, 31.0)
    assert x == pytest.approx(0.32, rel=1e-9)


def test_a2_alone_sets_the_gain_error():
    # x = 32 d / (1 + 32 / A2): A2 = 3200 gives 1/1.01 - 1 = -0.990 %
    error = model.gain_error_pct(VREF, VREF, IDEAL, 3200.0, 31.0, 31.0)
    assert error == pytest.approx(100 * (1 / 1.01 - 1), rel=1e-6)


def test_a1_gain_enters_at_half_weight():
    # A1 sees INN = VCM - d/2, so x = 16 d + 16 d / (1 + e) with e = 1 / (A1 beta1)
    a1 = 1000.0
    epsilon = 32 / (31 * a1)
    error = model.gain_error_pct(VREF, VREF, a1, IDEAL, 31.0, 31.0)
    assert error == pytest.approx(-50 * epsilon / (1 + epsilon), rel=1e-6)


def test_common_mode_term_sign_and_size():
    # VCM 22.5 mV below VREF with A1 = 750: -30 uV at the input, -0.3 % of full scale
    vcm = VREF - 0.0225
    term = model.common_mode_term(vcm, VREF, 750.0)
    assert term == pytest.approx(-30e-6)
    balance = model.output(0.0, vcm, VREF, 750.0, IDEAL, 31.0, 31.0)
    assert balance / 32 == pytest.approx(term * 32 / 31 / (1 + 32 / (31 * 750)), rel=1e-6)
    high = model.full_scale_error_pct(vcm, VREF, 750.0, IDEAL, 31.0, 31.0)
    low = model.full_scale_error_pct(VREF + 0.0225, VREF, 750.0, IDEAL, 31.0, 31.0)
    assert high < 0 < low


def test_ratio_mismatch_moves_the_gain():
    # Rd/Rc of 30 with Rb/Ra of 30: 1 + 30 = 31 against 32
    error = model.gain_error_pct(VREF, VREF, IDEAL, IDEAL, 30.0, 30.0)
    assert error == pytest.approx(100 * (31 / 32 - 1), rel=1e-6)


def test_level_gain_interpolates_in_either_order():
    forward = model.level_gain([-0.3, 0.0, 0.3], [1e4, 3e4, 2e4])
    backward = model.level_gain([0.3, 0.0, -0.3], [2e4, 3e4, 1e4])
    for level in (-0.5, -0.15, 0.0, 0.15, 0.5):
        assert forward(level) == backward(level)
    assert forward(-0.15) == pytest.approx(2e4)
    assert forward(0.15) == pytest.approx(2.5e4)
    assert forward(0.5) == pytest.approx(2e4)


def test_level_dependent_gain_bends_the_chord():
    flat = model.chord_error_pct(0.01, VREF, VREF, IDEAL, 3e4, 31.0, 31.0)
    falling = model.level_gain([-0.32, 0.0, 0.32], [3e4, 3e4, 3e3])
    bent = model.chord_error_pct(0.01, VREF, VREF, IDEAL, falling, 31.0, 31.0)
    other = model.chord_error_pct(-0.01, VREF, VREF, IDEAL, falling, 31.0, 31.0)
    assert bent < flat
    assert other == pytest.approx(flat, rel=1e-3)


def test_duplicate_level_fails():
    with pytest.raises(model.ModelError):
        model.level_gain([0.0, 0.0], [1e4, 2e4])


def test_nan_gain_fails():
    with pytest.raises(model.ModelError):
        model.output(0.01, 0.58, VREF, float("nan"), IDEAL, 31.0, 31.0)


# ---------------------------------------------------------------- offset and trim

def test_trim_law_at_the_architecture_figures():
    # n I_D r = 0.3226 mV: +10.32 mV at code 0, 0 at 16, -9.68 mV at 31
    n, idr = 1.2, 0.3226e-3 / 1.2
    assert model.trim_correction(0, n, idr) == pytest.approx(10.3232e-3)
    assert model.trim_correction(16, n, idr) == 0
    assert model.trim_correction(31, n, idr) == pytest.approx(-9.6780e-3)
    assert model.trim_step(n, idr) == pytest.approx(0.6452e-3)


def test_trim_code_outside_range_fails():
    with pytest.raises(model.ModelError):
        model.trim_correction(32, 1.2, 0.27e-3)


def test_residual_is_half_a_step_and_the_non_uniformity():
    assert model.trim_residual(0.645e-3, 0.08e-3) == pytest.approx(0.4025e-3)


def test_pelgrom_pair():
    # 2.2 mV um over 240 um2, difference of two devices: 0.2008 mV
    sigma = model.pelgrom_offset(2.2e-3, 0.0, 240.0, 29.0)
    assert sigma == pytest.approx(math.sqrt(2) * 2.2e-3 / math.sqrt(240.0))
    with_beta = model.pelgrom_offset(2.2e-3, 0.0033, 240.0, 29.0)
    assert with_beta > sigma


def test_untrimmed_sigma_refers_mirror_through_gm_ratio():
    # mirror 1.74 mV at its gate, gm/ID 10 against 29: 0.6 mV at the input
    one = model.untrimmed_sigma(0.0, 1.74e-3, 29.0, 10.0, opamps=1)
    assert one == pytest.approx(1.74e-3 * 10 / 29)
    both = model.untrimmed_sigma(0.2e-3, 1.74e-3, 29.0, 10.0)
    assert both == pytest.approx(math.sqrt(2) * math.hypot(0.2e-3, 0.6e-3), rel=1e-3)


def test_trimmed_drift_is_correction_over_temperature():
    # 1 mV of PTAT correction at 27 C moves 3.33 uV/K
    assert model.trimmed_drift(1e-3, 27.0) == pytest.approx(1e-3 / 300.15)
    assert model.trimmed_drift(-1e-3, 27.0) == pytest.approx(-1e-3 / 300.15)


# ---------------------------------------------------------------- noise

def test_white_noise_integral():
    # 50 nV/rtHz from 1 Hz to 1 kHz: 50n sqrt(999) = 1.580 uV
    assert model.noise_rms(50e-9, 0.0) == pytest.approx(50e-9 * math.sqrt(999.0))


def test_flicker_noise_integral():
    # 3.7 uV/rtHz at 1 Hz with a 100 nV floor: corner 1369 Hz
    white = 100e-9
    corner = (3.7e-6 / white) ** 2 - 1
    rms = model.noise_rms(white, corner)
    expected = math.sqrt(white ** 2 * 999 + white ** 2 * corner * math.log(1000))
    assert rms == pytest.approx(expected)
    assert model.noise_density(1.0, white, corner) == pytest.approx(3.7e-6)
    assert model.noise_density(corner, white, corner) == pytest.approx(white * math.sqrt(2))


def test_noise_band_backwards_fails():
    with pytest.raises(model.ModelError):
        model.noise_rms(50e-9, 10.0, 1e3, 1.0)


# ---------------------------------------------------------------- wake-up

def test_amp_enable_at_second_edge():
    # two periods of 32.768 kHz less 100 ns: 60.935 us
    assert model.amp_enable_delay(32768.0, 100e-9) == pytest.approx(2 / 32768 - 100e-9)


def test_loop_time_constant():
    # 1 / (2 pi 31.83 kHz) = 5 us
    assert model.loop_time_constant(1 / (2 * math.pi * 5e-6)) == pytest.approx(5e-6, rel=1e-12)
    with pytest.raises(model.ModelError):
        model.loop_time_constant(0.0)


def test_small_step_does_not_slew():
    # 0.5 V/us for 5 us allows 2.5 V of linear error, far above 0.32 V
    fc = 1 / (2 * math.pi * 5e-6)
    assert model.slew_time(0.32, 0.5e6, fc) == 0.0
    assert model.slew_time(-0.32, 0.5e6, fc) == 0.0


def test_large_step_slews_down_to_the_linear_error():
    # 0.1 V/us for 5 us: linear below 0.5 V, so 0.3 V of a 0.8 V error slews for 3 us
    fc = 1 / (2 * math.pi * 5e-6)
    assert model.slew_time(0.8, 0.1e6, fc) == pytest.approx(3e-6, rel=1e-9)
    assert model.slew_time(-0.8, 0.1e6, fc) == pytest.approx(3e-6, rel=1e-9)
    assert model.slew_time(0.8, 0.2e6, fc) == pytest.approx(0, abs=1e-15)


def test_slew_with_garbled_input_fails():
    with pytest.raises(model.ModelError):
        model.slew_time(float("nan"), 0.5e6, 30e3)
    with pytest.raises(model.ModelError):
        model.slew_time(0.32, 0.0, 30e3)


def test_closing_from_the_step_alone():
    # single pole, error equal to the step: tau ln(200)
    fc = 1 / (2 * math.pi * 5e-6)
    assert model.closing_time(0.32, 0.32, 0.5e6, fc, 90.0) == pytest.approx(5e-6 * math.log(200),
                                                                            rel=1e-9)


def test_closing_from_an_undershoot_takes_longer():
    # 0.40 V of error to 0.5 % of a 0.32 V step: tau ln(0.40 / 0.0016) = tau ln(250)
    fc = 1 / (2 * math.pi * 5e-6)
    assert model.closing_time(0.40, 0.32, 0.5e6, fc, 90.0) == pytest.approx(5e-6 * math.log(250),
                                                                            rel=1e-9)
    assert model.closing_time(-0.40, -0.32, 0.5e6, fc, 90.0) == pytest.approx(
        5e-6 * math.log(250), rel=1e-9)
    # an overshoot leaves less to close: tau ln(0.24 / 0.0016) = tau ln(150)
    assert model.closing_time(0.24, 0.32, 0.5e6, fc, 90.0) == pytest.approx(5e-6 * math.log(150),
                                                                            rel=1e-9)


def test_closing_after_slewing_starts_at_the_linear_error():
    # 0.1 V/us for 5 us leaves 0.5 V to close to 0.5 % of 0.8 V: tau ln(125)
    fc = 1 / (2 * math.pi * 5e-6)
    assert model.closing_time(0.8, 0.8, 0.1e6, fc, 90.0) == pytest.approx(5e-6 * math.log(125),
                                                                          rel=1e-9)


def test_closing_inside_the_band_takes_no_time():
    assert model.closing_time(0.001, 0.32, 0.5e6, 30e3, 87.0) == 0.0


def test_single_pole_settling():
    # ln(200) / (2 pi 30 kHz) = 28.1 us
    expected = math.log(200) / (2 * math.pi * 30e3)
    assert model.settling_time(30e3, 90.0) == pytest.approx(expected, rel=1e-9)


def critical_margin():
    # zeta = sin(PM) / (2 sqrt(cos(PM))) = 1
    low, high = 60.0, 89.0
    for _ in range(100):
        middle = (low + high) / 2
        margin = math.radians(middle)
        if math.sin(margin) / (2 * math.sqrt(math.cos(margin))) < 1:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def test_critically_damped_settling():
    margin = critical_margin()
    wc = 2 * math.pi * 30e3
    wn = wc / math.sqrt(math.cos(math.radians(margin)))
    low, high = 1.0, 20.0
    for _ in range(100):
        middle = (low + high) / 2
        if (1 + middle) * math.exp(-middle) > 0.005:
            low = middle
        else:
            high = middle
    expected = (low + high) / 2 / wn
    assert model.settling_time(30e3, margin) == pytest.approx(expected, rel=1e-3)


def test_low_margin_rings_longer():
    wide = model.settling_time(30e3, 87.0)
    ringing = model.settling_time(30e3, 40.0)
    assert ringing > wide
    assert model.settling_time(60e3, 87.0) == pytest.approx(wide / 2, rel=1e-6)


def test_wake_waits_for_the_later_start_in_either_order():
    assert model.wake_time(10e-6, 61e-6, 4e-6, 0.5e-6, 25e-6) == pytest.approx(90.5e-6)
    assert model.wake_time(70e-6, 61e-6, 4e-6, 0.5e-6, 25e-6) == pytest.approx(99.5e-6)


def test_wake_adds_enable_slew_and_settling():
    base = model.wake_time(10e-6, 61e-6, 0.0, 0.0, 0.0)
    assert model.wake_time(10e-6, 61e-6, 4e-6, 0.0, 0.0) - base == pytest.approx(4e-6)
    assert model.wake_time(10e-6, 61e-6, 0.0, 0.5e-6, 0.0) - base == pytest.approx(0.5e-6)
    assert model.wake_time(10e-6, 61e-6, 0.0, 0.0, 25e-6) - base == pytest.approx(25e-6)


@pytest.mark.parametrize("terms", [(10e-6, 61e-6, -4e-6, 0.0, 25e-6),
                                   (10e-6, 61e-6, 4e-6, float("nan"), 25e-6),
                                   (10e-6, 61e-6, 4e-6, 0.0, None)])
def test_wake_with_a_bad_term_fails(terms):
    with pytest.raises(model.ModelError):
        model.wake_time(*terms)


def test_bad_margin_fails():
    with pytest.raises(model.ModelError):
        model.settling_time(30e3, 0.0)
    with pytest.raises(model.ModelError):
        model.settling_time(float("nan"), 60.0)


def test_level_gain_is_incremental():
    # A = 1e4 (1 + l): the error to l = 0.5 is ln(1.5) / 1e4, not 0.5 / A(0.5)
    gain = model.level_gain([0.0, 1.0], [1e4, 2e4])
    assert model.input_error(gain, 0.5) == pytest.approx(math.log(1.5) / 1e4, rel=1e-6)
    assert model.input_error(3e4, 0.3) == pytest.approx(1e-5)


# ---------------------------------------------------------------- temperature sensor

WARM = 300.0 - model.KELVIN


def test_thermal_voltage_at_300_k():
    assert model.thermal_voltage(WARM) == pytest.approx(25.852e-3, rel=1e-5)
    with pytest.raises(model.ModelError):
        model.thermal_voltage(-300.0)


def test_ptat_current_of_the_core():
    # 1.08 x 25.852 mV x ln 8 over 240 kohm: 241.91 nA, and twice that through a 1:2 copy
    assert model.ptat_current(1.08, WARM, 240e3) == pytest.approx(241.91e-9, rel=1e-4)
    assert model.ptat_current(1.08, WARM, 240e3, copy=2.0) == pytest.approx(483.82e-9, rel=1e-4)
    hotter = model.ptat_current(1.08, 360.0 - model.KELVIN, 240e3)
    assert hotter == pytest.approx(1.2 * 241.91e-9, rel=1e-4)


def test_core_current_with_the_inversion_term():
    # U_T / I_x of 4 kohm against 240 kohm: (53.758 +- 3.5) mV over 236 kohm
    i_x = model.thermal_voltage(WARM) / 4e3
    current = model.core_current(WARM, 240e3, 3.5e-3, i_x)
    assert current == pytest.approx(242.62e-9, rel=1e-4)
    law = model.thermal_voltage(WARM) * (math.log(8) + current / i_x) + 3.5e-3
    assert current * 240e3 == pytest.approx(law, rel=1e-12)
    assert model.core_current(WARM, 240e3, -3.5e-3, i_x) == pytest.approx(212.96e-9, rel=1e-4)
    assert model.core_current(WARM, 240e3, 3.5e-3, i_x, copy=0.5) == pytest.approx(121.31e-9,
                                                                                   rel=1e-4)


def test_core_current_without_the_terms_is_the_bare_law():
    bare = model.core_current(WARM, 240e3, 0.0, 1e6)
    assert bare == pytest.approx(model.ptat_current(1.0, WARM, 240e3), rel=1e-9)


@pytest.mark.parametrize("arguments", [(WARM, 240e3, 3.5e-3, 1e-7), (WARM, -240e3, 3.5e-3, 6e-6),
                                       (WARM, 240e3, float("nan"), 6e-6),
                                       (WARM, 240e3, -0.06, 6e-6)])
def test_core_current_with_a_bad_term_fails(arguments):
    with pytest.raises(model.ModelError):
        model.core_current(*arguments)


def test_string_nodes_by_hand():
    # R1 10, R0 2, R2 20 and R_T 4 ohm, 10 mA into the tap
    inp, inn, tap = model.string_nodes(0.01, 0.6, 10.0, 2.0, 20.0, 4.0)
    assert (inp, inn, tap) == pytest.approx((0.49, 0.475, 0.45))
    assert (0.6 - inn) / 10 == pytest.approx((inn - tap) / 2)
    assert (inn - tap) / 2 + 0.01 == pytest.approx(tap / 20)


def test_string_without_current_is_a_divider():
    inp, inn, tap = model.string_nodes(0.0, 0.6, 10.0, 2.0, 20.0, 4.0)
    assert (inp, inn, tap) == pytest.approx((0.375, 0.4125, 0.375))


def test_sensor_input_by_hand():
    # I (R_T + R0 R2 / R) - VREF R0 / R with R = 32 ohm
    assert model.sensor_input(0.01, 0.6, 10.0, 2.0, 20.0, 4.0) == pytest.approx(0.015)
    assert model.sensor_input(-0.01, 0.6, 10.0, 2.0, 20.0, 4.0) == pytest.approx(-0.09)
    assert model.sensor_input(0.01, 0.6, 20.0, 2.0, 10.0, 4.0) == pytest.approx(0.00875)


def test_sensor_input_at_the_drawn_units():
    # R1 10, R0 7/3, R2 25 and R_T 7/2 units: 5.0625 units of I and VREF / 16
    unit = 30e3
    vin = model.sensor_input(1e-6, 0.6, 10 * unit, 7 / 3 * unit, 25 * unit, 3.5 * unit)
    assert vin == pytest.approx(5.0625 * unit * 1e-6 - 0.6 / 16, rel=1e-12)


@pytest.mark.parametrize("arguments", [(0.01, 0.6, 10.0, 0.0, 20.0, 4.0),
                                       (0.01, 0.6, 10.0, 2.0, -20.0, 4.0),
                                       (float("nan"), 0.6, 10.0, 2.0, 20.0, 4.0),
                                       (0.01, None, 10.0, 2.0, 20.0, 4.0)])
def test_string_with_a_bad_value_fails(arguments):
    with pytest.raises(model.ModelError):
        model.sensor_input(*arguments)
