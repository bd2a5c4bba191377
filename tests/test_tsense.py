# ---------------------------------------------------------------------------
# test_tsense.py  sensor transfer, supply, settling and power-down states
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from milbridge import nodes, tsense
from milbridge.tsense import SensorError

TEMPS = np.arange(-20.0, 86.0, 5.0)
SLOPE = 120e-6


def sweep(vin, vref=0.6, inn=0.45):
    vin = np.asarray(vin, float)
    return {"temp": TEMPS.copy(), "inp": inn + vin, "inn": np.full_like(vin, inn),
            "vref": np.full_like(vin, vref), "i_vdd": np.full_like(vin, 1e-6),
            "i_vref": np.full_like(vin, 0.5e-6)}


# ---------------------------------------------------------------- transfer

def test_slope_of_a_line():
    vin = SLOPE * (TEMPS - 32.5)
    assert tsense.slope(TEMPS, vin) == pytest.approx(SLOPE)
    assert tsense.slope(TEMPS, -vin) == pytest.approx(-SLOPE)


def test_slope_reads_unsorted_sweeps():
    vin = SLOPE * (TEMPS - 32.5)
    assert tsense.slope(TEMPS[::-1], vin[::-1]) == pytest.approx(SLOPE)


@pytest.mark.parametrize("bow", [2e-7, -2e-7])
def test_nonlinearity_of_a_parabola(bow):
    # the parabola is zero at both ends, and its largest sample is at 30 C
    vin = SLOPE * (TEMPS - 32.5) + bow * (TEMPS + 20) * (TEMPS - 85)
    expected = abs(bow) * 50 * 55 / SLOPE
    assert tsense.nonlinearity_k(TEMPS, vin) == pytest.approx(expected)


def test_nonlinearity_of_a_line_is_zero():
    assert tsense.nonlinearity_k(TEMPS, SLOPE * TEMPS + 0.01) == pytest.approx(0, abs=1e-9)


def test_centre_of_a_line():
    assert tsense.centre_c(TEMPS, SLOPE * (TEMPS - 40)) == pytest.approx(40)


@pytest.mark.parametrize("end", [0, -1])
def test_supply_takes_the_largest_change(end):
    low = SLOPE * TEMPS
    high = low.copy()
    high[end] += 30e-6
    high[len(TEMPS) // 2] += 12e-6
    assert tsense.supply_k(TEMPS, low, high, SLOPE) == pytest.approx(0.25)


def test_supply_of_a_falling_reading_is_positive():
    low = -SLOPE * TEMPS
    assert tsense.supply_k(TEMPS, low, low - 60e-6, -SLOPE) == pytest.approx(0.5)


@pytest.mark.parametrize("temps", [TEMPS[:7], TEMPS[1:], TEMPS[:-1]])
def test_short_sweeps_fail(temps):
    with pytest.raises(SensorError):
        tsense.slope(temps, SLOPE * temps)


def test_values_that_are_not_finite_fail():
    vin = SLOPE * TEMPS
    vin[3] = math.nan
    with pytest.raises(SensorError):
        tsense.nonlinearity_k(TEMPS, vin)


def test_flat_reading_fails():
    with pytest.raises(SensorError):
        tsense.nonlinearity_k(TEMPS, np.zeros_like(TEMPS))


# ---------------------------------------------------------------- three supplies

def test_figures_at_the_corner_supply():
    sweeps = {1.14: sweep(SLOPE * (TEMPS - 32.5)),
              1.20: sweep(SLOPE * (TEMPS - 32.5) + 1e-4),
              1.26: sweep(2 * SLOPE * (TEMPS - 32.5), inn=0.5)}
    values = tsense.transfer_figures(sweeps, 1.26)
    assert values["slope_uv_per_k"] == pytest.approx(240)
    assert values["vout_cold_v"] == pytest.approx(0.6 - 32 * 2 * SLOPE * 52.5)
    assert values["vout_hot_v"] == pytest.approx(0.6 + 32 * 2 * SLOPE * 52.5)
    assert values["centre_mv"] == pytest.approx(0, abs=1e-9)
    # the high supply less the low, over the corner's own slope
    assert values["supply_k"] == pytest.approx(SLOPE * 52.5 / (2 * SLOPE))
    assert values["cm_min_v"] == pytest.approx(0.45 - SLOPE * 52.5)
    assert values["cm_max_v"] == pytest.approx(0.5 + 2 * SLOPE * 52.5)


def test_figures_at_the_middle_supply():
    sweeps = {supply: sweep(SLOPE * (TEMPS - 30)) for supply in tsense.SUPPLIES}
    values = tsense.transfer_figures(sweeps, 1.2)
    assert values["slope_uv_per_k"] == pytest.approx(120)
    assert values["centre_c"] == pytest.approx(30)
    assert values["centre_mv"] == pytest.approx(1e3 * SLOPE * 2.5)
    assert values["supply_k"] == pytest.approx(0, abs=1e-9)


def test_a_missing_supply_fails():
    sweeps = {supply: sweep(SLOPE * TEMPS) for supply in tsense.SUPPLIES[:2]}
    with pytest.raises(SensorError):
        tsense.transfer_figures(sweeps, 1.2)


def test_a_corner_supply_off_the_sweeps_fails():
    sweeps = {supply: sweep(SLOPE * TEMPS) for supply in tsense.SUPPLIES}
    with pytest.raises(SensorError):
        tsense.transfer_figures(sweeps, 1.23)


def test_sweep_runs_from_the_corner_temperature():
    assert tsense.sweep_legs(85) == [(85.0, -20.0, -5.0)]
    assert tsense.sweep_legs(-20) == [(-20.0, 85.0, 5.0)]
    assert tsense.sweep_legs(27) == [(25.0, 85.0, 5.0), (25.0, -20.0, -5.0)]
    control = tsense.sweep_control(1.2, 27)
    assert control.count("wrdata") == 6 and control.count("reset") == 6
    assert "dc temp 25 -20 -5" in control and "alter vdd dc = 1.26" in control


def test_sweep_legs_join_in_order(tmp_path):
    header = "temp-sweep v(inp_t) v(inn_t) v(vref) i(vmeter) i(vrs)\n"
    up = tmp_path / "up.txt"
    down = tmp_path / "down.txt"
    up.write_text(header + "".join(f"{temp} 0.5 0.4 0.6 1e-6 -2e-8\n" for temp in (25, 30, 35)))
    down.write_text(header + "".join(f"{temp} 0.5 0.4 0.6 1e-6 -2e-8\n" for temp in (25, 20)))
    columns = tsense.read_sweep([up, down])
    assert list(columns["temp"]) == [20, 25, 30, 35]
    assert columns["i_vref"][0] == pytest.approx(2e-8)


def test_garbled_sweep_file_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("temp-sweep v(inp_t)\n1 2\n")
    with pytest.raises(tsense.measure.MeasureError):
        tsense.read_sweep([path])
    with pytest.raises(tsense.measure.MeasureError):
        tsense.read_sweep([tmp_path / "missing.txt"])


# ---------------------------------------------------------------- settling

def test_settling_of_an_exponential():
    tau = 2e-6
    time = np.linspace(0, 200e-6, 40001)
    final = 5e-3
    vin = np.where(time < tsense.WAKE, 0.0,
                   final * (1 - np.exp(-(time - tsense.WAKE) / tau)))
    rewake = time >= tsense.REWAKE
    vin = np.where(rewake, final * (1 - 0.5 * np.exp(-(time - tsense.REWAKE) / tau)), vin)
    table = np.column_stack([time, vin, np.zeros_like(time)])
    values = tsense.settle_figures(["time", "v(inp_t)", "v(inn_t)"], table, SLOPE)
    band = tsense.SETTLE_BAND_K * SLOPE
    assert values["settle_us"] == pytest.approx(1e6 * tau * math.log(final / band), rel=1e-3)
    assert values["rewake_us"] == pytest.approx(1e6 * tau * math.log(0.5 * final / band),
                                                rel=1e-3)


def test_settling_without_its_vectors_fails():
    table = np.zeros((3, 2))
    with pytest.raises(SensorError):
        tsense.settle_figures(["time", "v(inp_t)"], table, SLOPE)


# ---------------------------------------------------------------- power-down states

SENSOR = """\
.subckt pair a b vss
xfirst a mid vss rhigh w=1u l=10u b=0
xsecond mid b vss rhigh w=1u l=10u b=0
.ends pair
.subckt tsense vdd vss ts_en vref ibn3 inp_t inn_t
xtop vref tap vss pair
xbottom tap vss vss rppd w=1u l=10u b=0
xout tap inp_t vss rppd w=1u l=10u b=0
xcut inn_t ts_en mid vss sg13_lv_nmos w=1u l=0.13u
xpull mid ts_en vss vss sg13_lv_nmos w=1u l=0.13u
.ends tsense
"""
NETS = ["vdd", "0", "ts_en", "vref", "ibn3", "inp_t", "inn_t"]


def voltages(**nodes_at):
    values = {"v(vdd)": 1.2, "v(vref)": 0.6, "v(xts.tap)": 0.3, "v(xts.mid)": 0.0,
              "v(xts.xtop.mid)": 0.45,
              "v(inp_t)": 0.3, "v(inn_t)": 0.0, "v(ibn3)": 0.0}
    values.update({f"v({name.replace('__', '.')})": value for name, value in nodes_at.items()})
    return values


def test_resistor_net_of_a_divider():
    found = nodes.subcircuits(SENSOR)
    assert nodes.resistor_net(found, "tsense", "vref") == {"vref", "xtop.mid", "tap", "vss",
                                                            "inp_t"}
    assert nodes.resistor_net(found, "tsense", "mid") == {"mid"}


def test_quiet_sensor_has_no_floating_node():
    found = nodes.subcircuits(SENSOR)
    away, checked = tsense.floating(found, NETS, voltages())
    assert away == [] and checked == 6


def test_node_at_mid_supply_off_the_vref_net_fails():
    found = nodes.subcircuits(SENSOR)
    away, _ = tsense.floating(found, NETS, voltages(xts__mid=0.6))
    assert away == [("xts.mid", 0.6)]
    away, _ = tsense.floating(found, NETS, voltages(inn_t=0.6))
    assert away == [("inn_t", 0.6)]


def test_divider_node_above_vref_fails():
    found = nodes.subcircuits(SENSOR)
    away, _ = tsense.floating(found, NETS, voltages(xts__tap=0.7))
    assert away == [("xts.tap", 0.7)]


def test_node_without_a_voltage_fails():
    found = nodes.subcircuits(SENSOR)
    states = voltages()
    del states["v(xts.mid)"]
    with pytest.raises(nodes.NetlistError):
        tsense.floating(found, NETS, states)
    states = voltages()
    del states["v(xts.tap)"]
    with pytest.raises(SensorError):
        tsense.floating(found, NETS, states)


def test_instance_with_too_few_nets_fails():
    found = nodes.subcircuits(SENSOR)
    with pytest.raises(SensorError):
        tsense.floating(found, NETS[:-1], voltages())


# ---------------------------------------------------------------- area

def test_area_of_a_known_sensor():
    found = nodes.subcircuits(SENSOR)
    # 2 x 10 (pair) + 10 + 10 rppd, two 1 x 0.13 NMOS
    assert tsense.drawn_area_um2(found, "tsense") == pytest.approx(40 + 2 * 0.13)


def test_area_reads_suffixes_and_emitters():
    found = nodes.subcircuits(".subckt tsense a vss\nxq vss vss a pnpMPA\n"
                              "xc a vss cap_cmim w=14.1u l=1000n\ncw a vss 2f\n.ends\n")
    assert tsense.drawn_area_um2(found, "tsense") == pytest.approx(2 + 14.1)


@pytest.mark.parametrize("line", ["xm a b vss vss sg13_lv_nmos w=1u", "xd a vss mystery w=1u l=1u",
                                  "xr a vss vss rppd w=1q l=2u"])
def test_area_of_an_unread_device_fails(line):
    found = nodes.subcircuits(f".subckt tsense a b vss\n{line}\n.ends\n")
    with pytest.raises(SensorError):
        tsense.drawn_area_um2(found, "tsense")


# ---------------------------------------------------------------- start-up injector

PROBES = ["time"] + [f"i({tsense.device_current(name)})" for name in ("xinject", "xm1a", "xm1b")]


def injector_table(leak_wake, leak_rewake):
    time = np.linspace(0, 200e-6, 2001)
    injector = np.where(time < 100e-6, leak_wake, leak_rewake)
    # a start-up kick before the window opens is not counted
    injector = np.where(time < 5e-6, 1e-6, injector)
    core = np.full_like(time, 0.12e-6)
    return np.column_stack([time, -injector, core, core])


@pytest.mark.parametrize("wake, rewake", [(2.4e-9, 0.24e-9), (0.24e-9, 2.4e-9)])
def test_injector_share_takes_the_larger_window(wake, rewake):
    share = tsense.injector_share_pct(PROBES, injector_table(wake, rewake))
    assert share == pytest.approx(1.0)


def test_injector_share_without_its_probe_fails():
    with pytest.raises(SensorError):
        tsense.injector_share_pct(PROBES[:-1], injector_table(1e-9, 1e-9)[:, :-1])


def test_injector_probes_follow_the_netlist():
    found = nodes.subcircuits(SENSOR)
    assert tsense.injector_probes(found) == []
    found = nodes.subcircuits(SENSOR.replace(".ends tsense", "xinject a b vss vss sg13_lv_nmos w=1u l=1u\n"
                                            "xm1a a b vss vss sg13_lv_nmos w=1u l=1u\n"
                                            "xm1b a b vss vss sg13_lv_nmos w=1u l=1u\n.ends tsense"))
    assert tsense.injector_probes(found) == [probe[2:-1] for probe in PROBES[1:]]
    found = nodes.subcircuits(SENSOR.replace(".ends tsense", "xinject a b vss vss sg13_lv_nmos w=1u l=1u\n"
                                            ".ends tsense"))
    with pytest.raises(SensorError):
        tsense.injector_probes(found)
