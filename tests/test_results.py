# ---------------------------------------------------------------------------
# test_results.py  figures and waveforms read back from simulations
# ---------------------------------------------------------------------------
import subprocess

import numpy
import pytest

from milbridge import results
from milbridge.results import ResultError


def wrdata_text(time, *vectors):
    """Text in wrdata's layout: a time and a value column for each vector."""
    lines = []
    for index, moment in enumerate(time):
        fields = []
        for vector in vectors:
            fields += [moment, vector[index]]
        lines.append(" " + "  ".join(f"{field:.10e}" for field in fields) + " ")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- figures

PRINTOUT = """\
Circuit: milbridge whole macro
t_wake_us = 90.0325
t_ready_us = 152.491
t_wake_us_stretch = 1
ready_margin_us = -62.4588
"""


def test_figures_known_answer():
    values = results.parse_figures(PRINTOUT, ["t_ready_us", "t_wake_us", "ready_margin_us"])
    assert values == {"t_ready_us": 152.491, "t_wake_us": 90.0325, "ready_margin_us": -62.4588}


def test_missing_figure_fails():
    with pytest.raises(ResultError, match="t_settle_us"):
        results.parse_figures(PRINTOUT, ["t_wake_us", "t_settle_us"])


def test_garbled_figure_fails():
    with pytest.raises(ResultError, match="not a number"):
        results.parse_figures(PRINTOUT.replace("90.0325", "90.03.25"), ["t_wake_us"])


@pytest.mark.parametrize("value", ["nan", "inf", ""])
def test_figure_without_finite_value_fails(value):
    with pytest.raises(ResultError):
        results.parse_figures(PRINTOUT.replace("90.0325", value), ["t_wake_us"])


def test_figure_printed_twice_fails():
    with pytest.raises(ResultError, match="2 times"):
        results.parse_figures(PRINTOUT + "t_wake_us = 91\n", ["t_wake_us"])


def test_missing_printout_fails(tmp_path):
    with pytest.raises(ResultError, match="missing"):
        results.read_figures(tmp_path / "run.log", ["t_wake_us"])


# ---------------------------------------------------------------- waveforms

def test_wrdata_known_answer():
    time = [0.0, 1e-6, 2e-6]
    text = wrdata_text(time, [1.2, 0.6, 0.0], [0.0, 0.5, 1.0])
    read_time, (first, second) = results.parse_wrdata(text, 2)
    assert read_time == pytest.approx(time)
    assert first == pytest.approx([1.2, 0.6, 0.0])
    assert second == pytest.approx([0.0, 0.5, 1.0])


def test_wrdata_wrong_vector_count_fails():
    text = wrdata_text([0.0, 1.0], [1.0, 2.0], [3.0, 4.0])
    with pytest.raises(ResultError, match="columns"):
        results.parse_wrdata(text, 3)


def test_wrdata_garbled_line_fails():
    text = wrdata_text([0.0, 1.0, 2.0], [1.0, 2.0, 3.0]).replace("2.0000000000e+00", "2.0e+0x", 1)
    with pytest.raises(ResultError, match="numbers"):
        results.parse_wrdata(text, 1)


def test_wrdata_separate_time_columns_fail():
    text = wrdata_text([0.0, 1.0, 2.0], [5.0, 6.0, 7.0], [8.0, 9.0, 10.0])
    lines = text.splitlines()
    fields = lines[1].split()
    fields[2] = "1.5"
    lines[1] = " ".join(fields)
    with pytest.raises(ResultError, match="time column"):
        results.parse_wrdata("\n".join(lines), 2)


def test_wrdata_time_out_of_order_fails():
    text = wrdata_text([0.0, 2.0, 1.0], [1.0, 2.0, 3.0])
    with pytest.raises(ResultError, match="rise"):
        results.parse_wrdata(text, 1)


def test_wrdata_empty_or_missing_fails(tmp_path):
    with pytest.raises(ResultError):
        results.parse_wrdata("", 1)
    with pytest.raises(ResultError, match="missing"):
        results.read_wrdata(tmp_path / "wake.txt", 4)


# ---------------------------------------------------------------- crossings

def test_crossing_interpolates():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    ramp = numpy.array([0.0, 0.0, 1.2, 1.2])
    assert results.crossing(time, ramp, 0.3, "rise") == pytest.approx(1.25)
    assert results.crossing(time, ramp, 0.9, "rise") == pytest.approx(1.75)


def test_crossing_tells_edges_apart():
    time = numpy.arange(6.0)
    pulse = numpy.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.0])
    assert results.crossing(time, pulse, 0.5, "rise") == pytest.approx(1.5)
    assert results.crossing(time, pulse, 0.5, "fall") == pytest.approx(3.5)
    assert results.crossing(time, 1 - pulse, 0.5, "fall") == pytest.approx(1.5)


def test_crossing_takes_the_first():
    time = numpy.arange(6.0)
    wave = numpy.array([0.0, 1.0, 0.0, 0.0, 1.0, 1.0])
    assert results.crossing(time, wave, 0.5, "rise") == pytest.approx(0.5)


def test_no_crossing_fails():
    time = numpy.arange(4.0)
    with pytest.raises(ResultError, match="no rise"):
        results.crossing(time, numpy.array([1.0, 0.8, 0.2, 0.0]), 0.5, "rise")
    with pytest.raises(ResultError):
        results.crossing(time, numpy.zeros(4), 0.5, "either")


# ---------------------------------------------------------------- runs

def fake_run(returncode, calls):
    def run(command, **_):
        calls.append(command)
        return subprocess.CompletedProcess(command, returncode)
    return run


def test_run_bench_gives_run_folder(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(results.subprocess, "run", fake_run(0, calls))
    (tmp_path / "spec" / "system" / "tt").mkdir(parents=True)
    folder = results.run_bench("signoff/milbridge.toml", "system", tmp_path)
    assert folder == tmp_path / "spec" / "system" / "tt"
    assert calls[0][:6] == ["signoff", "sim", "signoff/milbridge.toml", "system",
                            "--corner", "tt"]
    assert calls[0][-2:] == ["-j", "1"]


def test_run_bench_failure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(results.subprocess, "run", fake_run(1, []))
    (tmp_path / "spec" / "system" / "tt").mkdir(parents=True)
    with pytest.raises(ResultError, match="exited 1"):
        results.run_bench("signoff/milbridge.toml", "system", tmp_path)


def test_run_bench_without_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(results.subprocess, "run", fake_run(0, []))
    with pytest.raises(ResultError, match="no run folder"):
        results.run_bench("signoff/milbridge.toml", "system", tmp_path)
