# ---------------------------------------------------------------------------
# test_trim_figure.py  trim law and mismatch spread read for the plot
# ---------------------------------------------------------------------------
import subprocess

import pytest

from milbridge import trim, trim_figure
from milbridge.results import ResultError

STEP_MV = 0.65


def law(code):
    return 10.4 - STEP_MV * code


def sweep_text(offsets):
    return "".join(f"{trim_figure.offset_name(code)} = {value:.6g}\n"
                   for code, value in enumerate(offsets))


def sample_values(number):
    """Code, untrimmed and trimmed offset of a sample, unequal throughout."""
    return 10 + number % 9, 0.1 * number - 0.55, 0.01 * number - 0.055


def mismatch_run(root, count=11, table=None):
    """A mismatch run's trim folder in the layout that signoff leaves."""
    folder = root / "spec" / "trim"
    (folder / "tt").mkdir(parents=True)
    rows = ["row,where,value,unit,netlist"]
    for number in range(1, count + 1):
        code, untrimmed, trimmed = sample_values(number)
        sample = folder / f"tt_sample_{number}"
        sample.mkdir()
        (sample / "command.log").write_text(
            f"trim_code = {code}\noffset_untrimmed_mv = {untrimmed:.6g}\n"
            f"offset_trimmed_mv = {trimmed:.6g}\nspan_mv = 20.5\n")
        rows.append(f"offset_trimmed,tt sample {number},{trimmed:.6g},mV,schematic")
        rows.append(f"offset_drift,tt sample {number},1.5,uV/C,schematic")
    rows.append("trim_span,tt,20.36,mV,schematic")
    (root / "spec" / "values.csv").write_text("\n".join(table or rows) + "\n")
    return folder


# ---------------------------------------------------------------- nominal law

def test_law_figures_known_answer():
    offsets = [law(code) for code in range(trim.CODES)]
    figures = trim_figure.law_figures(offsets)
    assert figures["offset_code_00_mv"] == pytest.approx(10.4)
    assert figures["offset_code_16_mv"] == pytest.approx(10.4 - 16 * STEP_MV)
    assert figures["offset_code_31_mv"] == pytest.approx(10.4 - 31 * STEP_MV)
    assert figures["span_mv"] == pytest.approx(31 * STEP_MV)
    assert figures["step_mv"] == pytest.approx(STEP_MV)


def test_rising_law_has_negative_span():
    offsets = [-law(code) for code in range(trim.CODES)]
    figures = trim_figure.law_figures(offsets)
    assert figures["span_mv"] == pytest.approx(-31 * STEP_MV)
    assert figures["step_mv"] == pytest.approx(-STEP_MV)


def test_law_with_missing_codes_fails():
    with pytest.raises(ResultError):
        trim_figure.law_figures([law(code) for code in range(trim.CODES - 1)])


def test_sweep_read_back(tmp_path):
    offsets = [law(code) for code in range(trim.CODES)]
    (tmp_path / "command.log").write_text(sweep_text(offsets))
    assert trim_figure.read_sweep(tmp_path) == pytest.approx(offsets)


def test_sweep_with_a_code_missing_fails(tmp_path):
    offsets = [law(code) for code in range(trim.CODES)]
    text = sweep_text(offsets).replace("offset_code_23_mv", "offset_code_2_mv")
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(ResultError, match="offset_code_23_mv"):
        trim_figure.read_sweep(tmp_path)


def test_sweep_without_printout_fails(tmp_path):
    with pytest.raises(ResultError, match="missing"):
        trim_figure.read_sweep(tmp_path)


class FakeBench:
    def offset(self, code):
        return law(code)


def test_sweep_bench_prints_every_code(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(trim, "Bench", FakeBench)
    assert trim_figure.sweep() == 0
    (tmp_path / "command.log").write_text(capsys.readouterr().out)
    assert trim_figure.read_sweep(tmp_path) == pytest.approx(
        [law(code) for code in range(trim.CODES)])


def test_sweep_bench_fails_on_a_failed_code(monkeypatch):
    class Failing(FakeBench):
        def offset(self, code):
            if code == 7:
                raise trim.TrimError("ngspice exited 1 on trim_07_7.sp")
            return law(code)
    monkeypatch.setattr(trim, "Bench", Failing)
    assert trim_figure.sweep() == 1


# ---------------------------------------------------------------- mismatch samples

def test_samples_known_answer(tmp_path):
    samples = trim_figure.read_samples(mismatch_run(tmp_path))
    assert len(samples) == 11
    assert samples[0] == pytest.approx(sample_values(1))
    # numeric order, not the folders' text order (1, 10, 11, 2)
    assert samples[9] == pytest.approx(sample_values(10))
    assert samples[10] == pytest.approx(sample_values(11))


def test_gap_in_samples_fails(tmp_path):
    folder = mismatch_run(tmp_path)
    (folder / "tt_sample_4" / "command.log").unlink()
    (folder / "tt_sample_4").rmdir()
    with pytest.raises(ResultError, match="numbered"):
        trim_figure.read_samples(folder)


def test_unfinished_run_fails(tmp_path):
    folder = mismatch_run(tmp_path)
    (tmp_path / "spec" / "values.csv").unlink()
    with pytest.raises(ResultError, match="did not finish"):
        trim_figure.read_samples(folder)


def test_table_of_another_run_fails(tmp_path):
    table = ["row,where,value,unit,netlist"] + [
        f"offset_trimmed,tt sample {number},{-sample_values(number)[2]:.6g},mV,schematic"
        for number in range(1, 12)]
    with pytest.raises(ResultError, match="differs"):
        trim_figure.read_samples(mismatch_run(tmp_path, table=table))


def test_table_with_more_samples_fails(tmp_path):
    table = ["row,where,value,unit,netlist"] + [
        f"offset_trimmed,tt sample {number},0.1,mV,schematic" for number in range(1, 13)]
    with pytest.raises(ResultError, match="different samples"):
        trim_figure.read_samples(mismatch_run(tmp_path, table=table))


def test_garbled_sample_fails(tmp_path):
    folder = mismatch_run(tmp_path)
    log = folder / "tt_sample_3" / "command.log"
    log.write_text(log.read_text().replace("offset_trimmed_mv = ", "offset_trimmed_mv = x"))
    with pytest.raises(ResultError, match="offset_trimmed_mv"):
        trim_figure.read_samples(folder)


@pytest.mark.parametrize("code", ["32", "-1", "16.5"])
def test_code_outside_range_fails(tmp_path, code):
    folder = mismatch_run(tmp_path)
    log = folder / "tt_sample_2" / "command.log"
    text = log.read_text().replace(f"trim_code = {sample_values(2)[0]}", f"trim_code = {code}")
    log.write_text(text)
    with pytest.raises(ResultError, match="code"):
        trim_figure.read_samples(folder)


def test_no_samples_fails(tmp_path):
    (tmp_path / "trim" / "tt").mkdir(parents=True)
    with pytest.raises(ResultError, match="no mismatch sample"):
        trim_figure.read_samples(tmp_path / "trim")
    with pytest.raises(ResultError, match="missing"):
        trim_figure.read_samples(tmp_path / "absent")


# ---------------------------------------------------------------- script

def test_mismatch_run_that_fails_fails(tmp_path, monkeypatch):
    calls = []

    def run(command, **_):
        calls.append(command)
        return subprocess.CompletedProcess(command, 2)
    monkeypatch.setattr(trim_figure.subprocess, "run", run)
    absent = tmp_path / "mismatch"
    assert trim_figure.main(["--mismatch", str(absent), "--png", str(tmp_path / "t.png")]) == 1
    assert calls == [["make", "mismatch"]]


def test_unreadable_mismatch_run_is_not_made_again(tmp_path, monkeypatch):
    monkeypatch.setattr(trim_figure.subprocess, "run", None)
    (tmp_path / "mismatch").mkdir()
    assert trim_figure.main(["--mismatch", str(tmp_path / "mismatch"),
                             "--png", str(tmp_path / "t.png")]) == 1
    assert not (tmp_path / "t.png").exists()


def test_plot_from_runs(tmp_path, monkeypatch):
    mismatch_run(tmp_path / "mismatch")
    sweep = tmp_path / "sweep"
    sweep.mkdir()
    (sweep / "command.log").write_text(sweep_text([law(code) for code in range(trim.CODES)]))
    monkeypatch.setattr(trim_figure, "run_bench", lambda *args: sweep)
    png = tmp_path / "trim.png"
    assert trim_figure.main(["--mismatch", str(tmp_path / "mismatch"), "--png", str(png)]) == 0
    assert png.stat().st_size > 0
