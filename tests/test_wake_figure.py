# ---------------------------------------------------------------------------
# test_wake_figure.py  wake-up events read from the system bench
# ---------------------------------------------------------------------------
import numpy
import pytest

from milbridge import wake_figure
from milbridge.results import ResultError
from test_results import wrdata_text

VDD = 1.2
PD_FALLS = 32.6e-6


def step(time, at, rising):
    high = numpy.clip((time - at) / 10e-9, 0, 1) * VDD
    return high if rising else VDD - high


def waves(amp_en_us=60.9, ready_us=152.5):
    time = numpy.linspace(0, 270e-6, 27001)
    pd = step(time, PD_FALLS, rising=False)
    amp_en = step(time, PD_FALLS + amp_en_us * 1e-6, rising=True)
    vout = 0.6 + 0.32 * (time > PD_FALLS + amp_en_us * 1e-6)
    ready = step(time, PD_FALLS + ready_us * 1e-6, rising=True)
    return time, [pd, amp_en, vout, ready]


FIGURES = {"t_wake_us": 90.0, "t_ready_us": 152.5}


# ---------------------------------------------------------------- known answers

def test_events_from_pd_falling():
    time, signals = waves()
    events = wake_figure.wake_events(time, signals, FIGURES)
    assert events["t_pd"] == pytest.approx(PD_FALLS + 5e-9, abs=1e-9)
    assert events["amp_en_us"] == pytest.approx(60.9, abs=0.02)
    assert events["ready_us"] == pytest.approx(152.5, abs=0.02)
    assert events["t_wake_us"] == 90.0
    assert events["t_ready_us"] == 152.5


# ---------------------------------------------------------------- disagreement

@pytest.mark.parametrize("printed", [150.0, 152.6, 305.0])
def test_waveform_of_another_run_fails(printed):
    time, signals = waves()
    with pytest.raises(ResultError, match="READY"):
        wake_figure.wake_events(time, signals, {"t_wake_us": 90.0, "t_ready_us": printed})


@pytest.mark.parametrize("t_wake", [-1.0, 160.0])
def test_wake_outside_pd_to_ready_fails(t_wake):
    time, signals = waves()
    with pytest.raises(ResultError, match="t_wake_us"):
        wake_figure.wake_events(time, signals, {"t_wake_us": t_wake, "t_ready_us": 152.5})


def test_ready_that_never_rises_fails():
    time, signals = waves()
    signals[3] = numpy.zeros_like(time)
    with pytest.raises(ResultError, match="no rise"):
        wake_figure.wake_events(time, signals, FIGURES)


def test_swapped_columns_fail():
    # AMP_EN and READY swapped, so READY seems to rise at 60.9 us
    time, signals = waves()
    swapped = [signals[0], signals[3], signals[2], signals[1]]
    with pytest.raises(ResultError):
        wake_figure.wake_events(time, swapped, FIGURES)


# ---------------------------------------------------------------- script

def test_missing_waveform_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("t_wake_us = 90.0\nt_ready_us = 152.5\n")
    monkeypatch.setattr(wake_figure, "run_bench", lambda *args: tmp_path)
    assert wake_figure.main(["--png", str(tmp_path / "wake.png")]) == 1
    assert "wake.txt" in capsys.readouterr().err
    assert not (tmp_path / "wake.png").exists()


def test_failed_wake_printout_fails(tmp_path, monkeypatch):
    time, signals = waves()
    (tmp_path / "wake.txt").write_text(wrdata_text(time[::100], *[s[::100] for s in signals]))
    (tmp_path / "run.log").write_text("error: an event of the wake-up was not found\n")
    monkeypatch.setattr(wake_figure, "run_bench", lambda *args: tmp_path)
    assert wake_figure.main(["--png", str(tmp_path / "wake.png")]) == 1


def test_plot_from_a_run(tmp_path, monkeypatch):
    time, signals = waves()
    (tmp_path / "wake.txt").write_text(wrdata_text(time, *signals))
    (tmp_path / "run.log").write_text("t_wake_us = 90.0\nt_ready_us = 152.5\n")
    monkeypatch.setattr(wake_figure, "run_bench", lambda *args: tmp_path)
    assert wake_figure.main(["--png", str(tmp_path / "wake.png")]) == 0
    assert (tmp_path / "wake.png").stat().st_size > 0
