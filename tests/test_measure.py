# ---------------------------------------------------------------------------
# test_measure.py  edges, settling, slew, loop gain and noise fit
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from milbridge import measure

TAU = 5e-6


def exponential(final=1.0, start=0.0, t0=10e-6, stop=200e-6, points=20001):
    time = np.linspace(0, stop, points)
    value = np.where(time < t0, start, final + (start - final) * np.exp(-(time - t0) / TAU))
    return time, value


# ---------------------------------------------------------------- edges

def test_crossing_on_each_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    assert measure.crossing(time, value, 0.25, "rise") == pytest.approx(0.25)
    assert measure.crossing(time, value, 0.25, "fall") == pytest.approx(2.75)


def test_crossing_after_a_time():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert measure.crossing(time, value, 0.5, "rise", after=1.0) == pytest.approx(2.5)


def test_crossing_without_its_edge_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, np.array([1.0, 0.0]), 0.5, "rise")
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, np.array([0.0, 1.0]), 0.5, "sideways")


# ---------------------------------------------------------------- settling

def test_settling_of_a_rising_exponential():
    # 0.5 % of a unit step: tau ln(200) after the step at 10 us
    time, value = exponential()
    settled = measure.settling_time(time, value, 0.0, 190e-6, 1.0, 0.005)
    assert settled == pytest.approx(10e-6 + TAU * math.log(200), rel=1e-4)


def test_settling_of_a_falling_exponential():
    time, value = exponential(final=0.6, start=0.92)
    settled = measure.settling_time(time, value, 0.0, 190e-6, 0.6, 0.005 * 0.32)
    assert settled == pytest.approx(10e-6 + TAU * math.log(200), rel=1e-4)


@pytest.mark.parametrize("first, second", [(0.5, 0.02), (0.02, 0.5)])
def test_settling_takes_the_last_excursion(first, second):
    time = np.linspace(0, 100e-6, 10001)
    value = np.zeros_like(time)
    value[(time > 10e-6) & (time < 20e-6)] = first
    value[(time > 40e-6) & (time < 50e-6)] = second
    settled = measure.settling_time(time, value, 0.0, 90e-6, 0.0, 0.01)
    assert settled == pytest.approx(50e-6, abs=2e-8)


def test_settled_throughout_is_the_start():
    time, value = exponential(final=1.0, start=1.0)
    assert measure.settling_time(time, value, 5e-6, 100e-6, 1.0, 0.01) == 5e-6


def test_unsettled_waveform_fails():
    time, value = exponential()
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, value, 0.0, 20e-6, 1.0, 0.005)


def test_startup_from_an_overshoot():
    # 3 times the final current decaying back: tau ln(2 / 0.05) after 1 us
    time = np.linspace(0, 60e-6, 60001)
    current = np.where(time < 1e-6, 0.0, 0.25e-6 * (1 + 2 * np.exp(-(time - 1e-6) / TAU)))
    assert measure.startup_time(time, current, 1e-6, 59e-6) == pytest.approx(
        TAU * math.log(40), rel=1e-3)


def test_startup_with_sink_current_sign():
    time = np.linspace(0, 60e-6, 60001)
    current = np.where(time < 1e-6, 0.0, -0.25e-6 * (1 - np.exp(-(time - 1e-6) / TAU)))
    assert measure.startup_time(time, current, 1e-6, 59e-6) == pytest.approx(
        TAU * math.log(20), rel=1e-4)


# ---------------------------------------------------------------- excursion

def test_excursion_peak_then_turn():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    value = np.array([0.6, 0.8, 1.0, 0.7, 0.5, 0.55, 0.6])
    assert measure.excursion(time, value, 0.0, 6.0) == (2.0, 1.0, 4.0, 0.5)


def test_excursion_takes_the_highest_then_the_lowest_after_it():
    # a lower value ahead of the peak is not the turn
    time = np.arange(9.0)
    value = np.array([0.6, 0.2, 0.9, 1.1, 0.8, 0.4, 0.45, 0.5, 0.5])
    assert measure.excursion(time, value, 0.0, 8.0) == (3.0, 1.1, 5.0, 0.4)
    assert measure.excursion(time, value, 1.5, 8.0)[2:] == (5.0, 0.4)


@pytest.mark.parametrize("value", [[0.6, 0.7, 0.8, 0.9, 1.0],
                                   [1.0, 0.9, 0.8, 0.9, 0.95],
                                   [0.6, 1.0, 0.8, 0.7, 0.6]])
def test_excursion_without_peak_or_turn_fails(value):
    with pytest.raises(measure.MeasureError):
        measure.excursion(np.arange(5.0), np.array(value), 0.0, 4.0)


def test_excursion_window_outside_fails():
    with pytest.raises(measure.MeasureError):
        measure.excursion(np.arange(5.0), np.array([0.6, 1.0, 0.5, 0.6, 0.7]), 0.0, 9.0)


# ---------------------------------------------------------------- slew

def slewing_edge(slope, start=0.05, stop=1.1, t0=10e-6):
    time = np.linspace(0, 30e-6, 3001)
    value = np.clip(start + slope * (time - t0) * (1 if stop > start else -1),
                    min(start, stop), max(start, stop))
    return time, value


def test_rising_slew():
    time, value = slewing_edge(0.5e6)
    assert measure.slew_rate(time, value, 5e-6, 28e-6, "rise") == pytest.approx(0.5e6, rel=1e-6)


def test_falling_slew():
    time, value = slewing_edge(0.3e6, start=1.1, stop=0.05)
    assert measure.slew_rate(time, value, 5e-6, 28e-6, "fall") == pytest.approx(0.3e6, rel=1e-6)


def test_slew_on_the_wrong_edge_fails():
    time, value = slewing_edge(0.5e6)
    with pytest.raises(measure.MeasureError):
        measure.slew_rate(time, value, 5e-6, 28e-6, "fall")


def test_flat_waveform_has_no_slew():
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        measure.slew_rate(time, np.ones_like(time), 0.1, 0.9, "rise")


# ---------------------------------------------------------------- loop gain

def loop_gain(dc, poles, frequency):
    value = np.full(len(frequency), dc, dtype=complex)
    for pole in poles:
        value /= 1 + 1j * frequency / pole
    return value


def exact_crossover(dc, poles):
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop_gain(dc, poles, np.array([middle]))[0]) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def test_single_pole_crossover():
    # A0 1000 with a 30 Hz pole crosses at 30 kHz and keeps 90 degrees
    frequency = np.logspace(1, 8, 281)
    loop = loop_gain(1000.0, [30.0], frequency)
    assert measure.crossover(frequency, loop) == pytest.approx(30.0 * math.sqrt(1000.0 ** 2 - 1),
                                                              rel=1e-4)
    assert measure.phase_margin(frequency, loop) == pytest.approx(90.0, abs=0.1)


def test_two_pole_phase_margin():
    # a second pole at the single-pole crossover gives about 52 degrees
    frequency = np.logspace(1, 8, 281)
    poles = [30.0, 30e3]
    loop = loop_gain(1000.0, poles, frequency)
    at = exact_crossover(1000.0, poles)
    expected = 180 - sum(math.degrees(math.atan(at / pole)) for pole in poles)
    assert measure.crossover(frequency, loop) == pytest.approx(at, rel=2e-3)
    assert measure.phase_margin(frequency, loop) == pytest.approx(expected, abs=0.3)


def test_inverted_loop_sign_fails():
    frequency = np.logspace(1, 8, 281)
    loop = -loop_gain(1000.0, [30.0], frequency)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, loop)


def test_loop_that_never_crosses_fails():
    frequency = np.logspace(1, 3, 41)
    with pytest.raises(measure.MeasureError):
        measure.crossover(frequency, loop_gain(1e6, [1.0], frequency))


# ---------------------------------------------------------------- noise fit

def test_fit_recovers_white_and_corner():
    frequency = np.logspace(0, 3, 61)
    white, corner = 98e-9, 2700.0
    density = white * np.sqrt(1 + corner / frequency)
    fitted = measure.fit_noise(frequency, density)
    assert fitted[0] == pytest.approx(white, rel=1e-6)
    assert fitted[1] == pytest.approx(corner, rel=1e-6)


def test_fit_of_white_noise_has_no_corner():
    frequency = np.logspace(0, 3, 61)
    white, corner = measure.fit_noise(frequency, np.full(61, 50e-9))
    assert white == pytest.approx(50e-9)
    assert corner == pytest.approx(0.0, abs=1e-6)


def test_fit_of_negative_density_fails():
    frequency = np.logspace(0, 3, 5)
    with pytest.raises(measure.MeasureError):
        measure.fit_noise(frequency, np.array([1e-7, -1e-7, 1e-7, 1e-7, 1e-7]))


# ---------------------------------------------------------------- ngspice files

def test_read_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(vout) \n 0.0 0.6 \n 1e-6 0.7 \n")
    columns = measure.read_columns(path, ("time", "v(vout)"))
    assert list(columns["v(vout)"]) == [0.6, 0.7]


def test_missing_column_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(vout) \n 0.0 0.6 \n 1e-6 0.7 \n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, ("time", "v(vref)"))


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(vout) \n 0.0 0.6 \n 1e-6 0.7x \n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, ("time", "v(vout)"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "absent.txt", ("time",))


def write_raw(path, names, table, points=None):
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or len(table)}",
              "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + np.asarray(table, "<f8").tobytes())


def test_raw_state(tmp_path):
    path = tmp_path / "block.raw"
    names = ["time", "v(vout)", "v(n.xamp.x1.nsg13_lv_pmos#gp)", "i(vdd)", "v(xamp.out1)"]
    table = [[0.0, 0.6, 0.1, -1e-6, 0.5], [1e-6, 0.9, 0.2, -2e-6, 0.7]]
    write_raw(path, names, table)
    read_names, read_table = measure.read_raw(path)
    assert read_names == names
    state = measure.state_at(read_names, read_table, 0.5e-6)
    assert state == pytest.approx({"vout": 0.75, "xamp.out1": 0.6})


def test_short_raw_fails(tmp_path):
    path = tmp_path / "block.raw"
    write_raw(path, ["time", "v(vout)"], [[0.0, 0.6]], points=3)
    with pytest.raises(measure.MeasureError):
        measure.read_raw(path)


def test_operating_point_raw_must_be_one_point(tmp_path):
    header = "Title: t\nPlotname: Transient\nFlags: real\nNo. Variables: 2\nNo. Points: 2\n" \
             "Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n"
    path = tmp_path / "two.raw"
    path.write_bytes(header.encode() + np.array([0, 1, 1e-6, 1], "<f8").tobytes())
    with pytest.raises(measure.MeasureError):
        measure.operating_point(path)
    path.write_bytes(header.replace("No. Points: 2", "No. Points: 1").encode()
                     + np.array([0, 0.6], "<f8").tobytes())
    assert measure.operating_point(path) == {"time": 0.0, "v(a)": 0.6}
