# ---------------------------------------------------------------------------
# test_noise.py  noise-power shares from a .noise listing
# ---------------------------------------------------------------------------
import pathlib

import pytest

from milbridge import noise

CASE = pathlib.Path(__file__).parent / "cases" / "noise_devices.txt"


# ---------------------------------------------------------------- known answers

def test_known_shares():
    # pair 3e-4 and 2e-4 of 5e-4 rms: 52 % of the power; mirror 1e-4: 4 %
    result, counted = noise.shares(CASE.read_text())
    assert result["pair"] == pytest.approx(52.0)
    assert result["mirror"] == pytest.approx(4.0)
    assert result["other"] == pytest.approx(44.0)
    assert counted == {"pair": 2, "mirror": 1}


def test_device_total_not_its_sources():
    total, devices = noise.device_totals(CASE.read_text())
    assert total == pytest.approx(5e-4)
    assert devices["n.xamp.xa1.xinn0"] == pytest.approx(3e-4)
    assert devices["n.xamp.xrc"] == pytest.approx(2e-4)


def test_cascode_is_not_mirror():
    text = CASE.read_text().replace("xa1.xm3.", "xa1.xm5.")
    result, counted = noise.shares(text)
    assert result["mirror"] == pytest.approx(0.0)
    assert counted["mirror"] == 0


def test_order_of_lines_does_not_matter():
    lines = CASE.read_text().splitlines()
    forward, _ = noise.shares("\n".join(lines))
    backward, _ = noise.shares("\n".join(reversed(lines)))
    assert forward == pytest.approx(backward)


# ---------------------------------------------------------------- bad input

def test_missing_total_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines()
                     if not line.startswith("onoise_total ="))
    with pytest.raises(noise.NoiseError):
        noise.shares(text)


def test_garbled_value_fails():
    text = CASE.read_text().replace("= 3.000000e-04", "= 3.0e-04x")
    with pytest.raises(noise.NoiseError):
        noise.shares(text)


def test_missing_file_fails(tmp_path):
    assert noise.main({"SIGNOFF_DIR": str(tmp_path)}) == 1


def test_bench_entry_prints_shares(tmp_path, capsys):
    (tmp_path / noise.DEVICES_FILE).write_text(CASE.read_text())
    assert noise.main({"SIGNOFF_DIR": str(tmp_path)}) == 0
    printed = capsys.readouterr().out
    assert "pair_share_pct = 52.00" in printed
    assert "mirror_share_pct = 4.00" in printed
