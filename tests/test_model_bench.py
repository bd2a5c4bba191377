# ---------------------------------------------------------------------------
# test_model_bench.py  model bench decks, print-outs and macro figures
# ---------------------------------------------------------------------------
import math
import re
import pathlib

import numpy as np
import pytest

from milbridge import measure, model_bench

ROOT = pathlib.Path(__file__).resolve().parent.parent


# ---------------------------------------------------------------- decks

def test_pwl_steps_with_short_edges():
    text = model_bench.pwl([(0, "0"), (40.0, "{vdd}")])
    assert text == "pwl(0 0 40u 0 40.01u {vdd})"


def test_code_sources_follow_the_schedule():
    text = model_bench.code_sources([(0.0, 8), (110.0, 24), (170.0, 16)], 16)
    lines = dict(line.split(None, 1) for line in text.splitlines())
    assert lines["vt4s"] == "t4s 0 dc {vdd} pwl(0 0 110u 0 110.01u {vdd} 170u {vdd} 170.01u {vdd})"
    assert lines["vt3s"] == "t3s 0 dc 0 pwl(0 {vdd} 110u {vdd} 110.01u {vdd} 170u {vdd} 170.01u 0)"
    assert lines["vt0s"] == "t0s 0 dc 0"
    assert lines["rt2"] == "t2s t2 1k"


def test_code_outside_range_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.code_sources([(0.0, 32)], 32)


def test_system_deck_takes_cells_from_signoff():
    source = (ROOT / "bench" / "system.sp").read_text()
    deck = model_bench.system_deck(source, "/run/header.spice", "/run/cells.spice", ROOT)
    lines = deck.splitlines()
    assert lines[0] == source.splitlines()[0]
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert "$ROOT" not in deck
    assert f".include {ROOT}/spice/inamp.spice" in lines
    assert ".include sequencer_cosim.spice" in lines
    assert not any(line.endswith(("/bias.spice", "/opamp.spice", "/exc_switch.spice"))
                   for line in lines)
    assert deck.count(".control") == 1


def test_system_deck_without_control_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.system_deck("title\n.end\n", "h", "n", ROOT)


def test_system_timing_as_the_deck_drives_it():
    clock, phase = model_bench.system_timing((ROOT / "bench" / "system.sp").read_text())
    assert clock == 32768.0
    assert phase == pytest.approx(100e-9)


def test_system_timing_missing_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.system_timing(".param tclk = 30.5u\n")


@pytest.mark.parametrize("text, value", [("100n", 1e-7), ("1.5meg", 1.5e6), ("2", 2.0),
                                         ("-3.3e-2", -0.033), ("10U", 1e-5)])
def test_spice_numbers(text, value):
    assert model_bench.spice_number(text) == pytest.approx(value)


def test_garbled_spice_number_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.spice_number("1.2.3n")


# ---------------------------------------------------------------- print-outs

def test_printed_values():
    text = "Doing analysis\ndc_x = 3.195e-01\nac_a1 = 7.48e+02\n"
    assert model_bench.printed(text, ("dc_x", "ac_a1")) == {"dc_x": 0.3195, "ac_a1": 748.0}


def test_missing_print_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.printed("dc_x = 0.3\n", ("dc_x", "ac_a2"))


def test_garbled_print_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.printed("dc_x = 0.3v\n", ("dc_x",))


def test_bench_outside_signoff_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.Bench({})


# ---------------------------------------------------------------- devices

THERMAL = 0.025865


def test_gm_id_of_a_weak_inversion_sweep():
    # I = I0 exp(V / (n UT)) with n = 1.2: gm/ID = 32.2 S/A at every current
    voltage = -np.arange(0, 0.5, 0.002)
    current = 1e-12 * np.exp(np.abs(voltage) / (1.2 * THERMAL))
    gm_id, peak = model_bench.gm_id_at(voltage, current, 1e-7)
    assert gm_id == pytest.approx(1 / (1.2 * THERMAL), rel=1e-3)
    assert peak == pytest.approx(1 / (1.2 * THERMAL), rel=1e-3)


def test_gm_id_falls_into_strong_inversion():
    voltage = np.arange(0, 1.0, 0.002)
    drive = (voltage - 0.4) / (2 * 1.2 * THERMAL)
    current = 1e-6 * np.log1p(np.exp(drive)) ** 2
    weak, peak = model_bench.gm_id_at(voltage, current, float(current[50]))
    strong, _ = model_bench.gm_id_at(voltage, current, float(current[-10]))
    assert strong < weak <= peak * 1.0001


def test_gm_id_outside_the_sweep_fails():
    voltage = np.arange(0, 0.5, 0.01)
    current = 1e-12 * np.exp(voltage / (1.2 * THERMAL))
    with pytest.raises(model_bench.BenchError):
        model_bench.gm_id_at(voltage, current, 1.0)


def test_kit_mismatch_read(tmp_path):
    folder = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    folder.mkdir(parents=True)
    lines = [f".param {name}  = {value}" for name, value in
             (("sg13g2_lv_nmos_delvto_mm", 0.0039), ("sg13g2_lv_nmos_factuo_mm", 0.005),
              ("sg13g2_lv_pmos_delvto_mm", 0.0022), ("sg13g2_lv_pmos_factuo_mm", 0.0033))]
    (folder / "sg13g2_moslv_mismatch.lib").write_text("\n".join(lines) + "\n")
    values = model_bench.kit_mismatch(tmp_path)
    assert values == {"pmos_vt": 0.0022, "pmos_beta": 0.0033, "nmos_vt": 0.0039, "nmos_beta": 0.005}
    (folder / "sg13g2_moslv_mismatch.lib").write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.kit_mismatch(tmp_path)


# ---------------------------------------------------------------- whole macro

def macro(tau=5e-6, vout_final=0.92, d=0.01):
    time = np.linspace(0, 270e-6, 27001)
    pd = np.where(time < 32e-6, 1.2, 0.0)
    amp_en = np.where(time < 93e-6, 0.0, 1.2)
    start = 93e-6
    vout = np.where(time < start, 0.6, vout_final + (0.6 - vout_final) * np.exp(-(time - start) / tau))
    smp = np.where(time < 207e-6, 0.0, 1.2)
    return {"time": time, "vdd": np.full_like(time, 1.2), "pd": pd, "amp_en": amp_en, "vout": vout,
            "vref": np.full_like(time, 0.6), "inp": np.full_like(time, 0.59 + d / 2),
            "inn": np.full_like(time, 0.59 - d / 2), "smp": smp}


def test_macro_wake_and_error():
    # 61 us to AMP_EN, then ln(200) time constants to 0.5 % of the output step
    wake, amp_enable, error = model_bench.system_figures(macro())
    assert wake == pytest.approx(61e-6 + 5e-6 * math.log(200), rel=1e-3)
    assert amp_enable == pytest.approx(61e-6, abs=20e-9)
    assert error == pytest.approx(0.0, abs=1e-6)


def test_macro_error_sign():
    _, _, error = model_bench.system_figures(macro(vout_final=0.6 + 0.32 * 0.99))
    assert error == pytest.approx(-1.0, rel=1e-3)


def test_macro_amp_en_counts_from_pd():
    waves = macro()
    waves["pd"] = np.where(waves["time"] < 40e-6, 1.2, 0.0)
    _, amp_enable, _ = model_bench.system_figures(waves)
    assert amp_enable == pytest.approx(53e-6, abs=20e-9)


def test_macro_without_amp_en_edge_fails():
    waves = macro()
    waves["amp_en"] = np.zeros_like(waves["time"])
    with pytest.raises(measure.MeasureError):
        model_bench.system_figures(waves)
    del waves["amp_en"]
    with pytest.raises(KeyError):
        model_bench.system_figures(waves)


def test_system_deck_saves_amp_en():
    source = (ROOT / "bench" / "system.sp").read_text()
    deck = model_bench.system_deck(source, "/run/header.spice", "/run/cells.spice", ROOT)
    assert "v(xdut.xcore.amp_en)" in deck.split("\n.control", 1)[1]


# ---------------------------------------------------------------- settling after AMP_EN

def test_settle_error_against_the_transistors():
    # model 90 - 61 = 29 us against 92 - 62 = 30 us: -3.33 %
    assert model_bench.settle_error_pct(90.0, 61.0, 92.0, 62.0) == pytest.approx(-100 / 30)
    assert model_bench.settle_error_pct(92.0, 62.0, 90.0, 61.0) == pytest.approx(100 / 29)


def test_settle_error_takes_each_amp_en():
    # the same wake-up with AMP_EN 1 us later on transistors gives +3.45 %, not 0
    assert model_bench.settle_error_pct(90.0, 61.0, 90.0, 62.0) == pytest.approx(100 / 28)
    assert model_bench.settle_error_pct(90.0, 61.0, 90.0, 61.0) == 0.0


@pytest.mark.parametrize("values", [(90.0, 61.0, 60.0, 61.0), (90.0, 61.0, float("nan"), 62.0),
                                    (90.0, None, 92.0, 62.0)])
def test_settle_error_with_bad_input_fails(values):
    with pytest.raises(model_bench.BenchError):
        model_bench.settle_error_pct(*values)


# ---------------------------------------------------------------- op-amps' enable

def enable_edge(peak_at=42.3e-6, low_at=43.9e-6, low=0.55, final=0.78, vref=0.6):
    """The AMP_ON edge in the block transient: up to 1.0 V, down to low, then the loop."""
    time = np.linspace(0, 120e-6, 120001)
    edge = 40e-6
    amp_en = np.clip((time - edge) / 10e-9, 0.0, 1.0) * 1.2
    rise = vref + (1.0 - vref) * (time - edge) / (peak_at - edge)
    fall = 1.0 + (low - 1.0) * (time - peak_at) / (low_at - peak_at)
    settle = final + (low - final) * np.exp(-(time - low_at) / 5e-6)
    vout = np.where(time < edge, vref, np.where(time < peak_at, rise,
                                                np.where(time < low_at, fall, settle)))
    names = ["time", "v(amp_en)", "v(vdd)", "v(vout)", "v(vref)"]
    table = np.column_stack([time, amp_en, np.full_like(time, 1.2), vout, np.full_like(time, vref)])
    return model_bench.Transient(names, table)


def test_enable_ends_where_the_output_turns():
    # AMP_EN crosses 0.6 V 5 ns into its edge; the output turns at 43.9 us, 50 mV under VREF
    figures = model_bench.enable_figures(enable_edge())
    assert figures["t_enable_us"] == pytest.approx(43.9 - 40.005, abs=2e-3)
    assert figures["enable_level_mv"] == pytest.approx(-50.0, abs=0.1)


def test_enable_follows_the_turn_and_its_level():
    figures = model_bench.enable_figures(enable_edge(peak_at=44.0e-6, low_at=47.8e-6, low=0.65))
    assert figures["t_enable_us"] == pytest.approx(47.8 - 40.005, abs=2e-3)
    assert figures["enable_level_mv"] == pytest.approx(50.0, abs=0.1)


def test_enable_without_an_excursion_fails():
    transient = enable_edge()
    transient.table[:, 3] = np.where(transient.time < 40e-6, 0.6,
                                     0.78 - 0.18 * np.exp(-(transient.time - 40e-6) / 5e-6))
    with pytest.raises(measure.MeasureError):
        model_bench.enable_figures(transient)


def test_enable_without_amp_en_fails():
    transient = enable_edge()
    transient.table[:, 1] = 0.0
    with pytest.raises(measure.MeasureError):
        model_bench.enable_figures(transient)
    transient.names[1] = "v(amp_enb)"
    with pytest.raises(model_bench.BenchError):
        model_bench.enable_figures(transient)


def test_enable_with_garbled_output_fails():
    transient = enable_edge()
    transient.table[45000, 3] = np.nan
    with pytest.raises(measure.MeasureError):
        model_bench.enable_figures(transient)


# ---------------------------------------------------------------- model's wake-up

def wake_inputs(level_mv):
    result = {"t_start_us": 0.6, "t_enable_us": 3.9, "enable_level_mv": level_mv,
              "slew_v_per_us": 0.4, "crossover_khz": 1e-3 / (2 * math.pi * 5e-6),
              "phase_margin_deg": 90.0}
    gains = {"a1": 1e12, "a2": 1e12, "ratio_a": 31.0, "ratio_c": 31.0, "vcm": 0.58, "vref": 0.6}
    return result, gains


def test_model_wake_from_the_enable_level():
    # step 0.32 V from -48 mV: 0.368 V to close to 1.6 mV, tau ln(230), no slewing (2 V linear)
    result, gains = wake_inputs(-48.0)
    figures = model_bench.wake_figures(result, gains, (32768.0, 100e-9))
    settle = 5.0 * math.log(0.368 / 0.0016)
    assert figures["t_slew_us"] == 0.0
    assert figures["t_settle_us"] == pytest.approx(settle, rel=1e-6)
    assert figures["wake_model_us"] == pytest.approx(1e6 * (2 / 32768 - 100e-9) + 3.9 + settle,
                                                     rel=1e-9)


def test_model_wake_level_sign():
    # +48 mV leaves 0.272 V to close: tau ln(170)
    result, gains = wake_inputs(48.0)
    figures = model_bench.wake_figures(result, gains, (32768.0, 100e-9))
    assert figures["t_settle_us"] == pytest.approx(5.0 * math.log(0.272 / 0.0016), rel=1e-6)


def test_model_wake_without_the_enable_fails():
    result, gains = wake_inputs(-48.0)
    del result["t_enable_us"]
    with pytest.raises(KeyError):
        model_bench.wake_figures(result, gains, (32768.0, 100e-9))


def test_macro_without_pd_edge_fails():
    waves = macro()
    waves["pd"] = np.zeros_like(waves["time"])
    with pytest.raises(measure.MeasureError):
        model_bench.system_figures(waves)


# ---------------------------------------------------------------- co-simulation view

def cosim_root(tmp_path):
    root = tmp_path / "Clone With Capitals" / "MilBridge"
    (root / "build").mkdir(parents=True)
    (root / "build" / "sequencer.vvp").write_text("#! vvp\n")
    folder = root / "Build" / "Run"
    folder.mkdir(parents=True)
    return root, folder


def test_cosim_view_names_a_file_that_survives_lowercasing(tmp_path):
    root, folder = cosim_root(tmp_path)
    text = (ROOT / "spice" / "sequencer_cosim.spice").read_text()
    view = model_bench.cosim_view(text, root, folder, "/pdk")
    arguments = re.search(r'sim_args=\["([^"]+)"\]', view.lower())
    assert arguments
    assert (folder / arguments.group(1)).is_file()
    assert str(root).lower() not in view.lower()
    circuit = [line for line in view.splitlines() if not line.startswith("*")]
    assert not any("$ROOT" in line or "$PDK_ROOT" in line for line in circuit)


def test_cosim_view_without_the_vvp_fails(tmp_path):
    root, folder = cosim_root(tmp_path)
    (root / "build" / "sequencer.vvp").unlink()
    text = (ROOT / "spice" / "sequencer_cosim.spice").read_text()
    with pytest.raises(model_bench.BenchError):
        model_bench.cosim_view(text, root, folder, "/pdk")


def test_cosim_view_of_another_file_fails(tmp_path):
    root, folder = cosim_root(tmp_path)
    with pytest.raises(model_bench.BenchError):
        model_bench.cosim_view('sim_args=["/elsewhere/seq.vvp"]\n', root, folder, "/pdk")
