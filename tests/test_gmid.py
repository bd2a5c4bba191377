# ---------------------------------------------------------------------------
# test_gmid.py  gm/ID look-up against a synthetic EKV table
# ---------------------------------------------------------------------------
import math

import numpy as np
import pytest

from milbridge import gmid

# ---------------------------------------------------------------- synthetic device

SLOPE = 1.25
THERMAL = gmid.BOLTZMANN_Q * 300.15
BODY = 0.2
THRESHOLD = 0.35
LAMBDA_PER_UM = 0.05
CGG_PER_UM2 = 5e-15


def ekv_current(l_um, vsb, vds, vgs):
    """Per-um current of a long-channel EKV device with body effect and CLM."""
    drive = (vgs - THRESHOLD - BODY * vsb) / (2 * SLOPE * THERMAL)
    beta = 1e-6 / l_um
    lam = LAMBDA_PER_UM / l_um
    return 2 * SLOPE * beta * THERMAL ** 2 * np.log1p(np.exp(drive)) ** 2 * (1 + lam * vds)


def ekv_gm_id(vgs, vsb=0.0):
    drive = (vgs - THRESHOLD - BODY * vsb) / (2 * SLOPE * THERMAL)
    soft = np.log1p(np.exp(drive))
    return (1 / (SLOPE * THERMAL)) * (1 / (1 + np.exp(-drive))) / soft


def synthetic_arrays():
    l_um = np.array([0.5, 1.0, 2.0, 4.0])
    vsb = np.array([0.0, 0.2, 0.4])
    vds = np.linspace(0.05, 1.2, 24)
    vgs = np.linspace(0.0, 1.2, 241)
    grid = np.meshgrid(l_um, vsb, vds, vgs, indexing="ij")
    id_w = ekv_current(*grid)
    vgs_c = np.linspace(0.0, 1.2, 25)
    cgg_w = np.repeat((CGG_PER_UM2 * l_um)[:, None], len(vgs_c), axis=1)
    return {"l_um": l_um, "vsb": vsb, "vds": vds, "vgs": vgs, "id_w": id_w,
            "vgs_c": vgs_c, "cgg_w": cgg_w}


@pytest.fixture()
def table():
    return gmid.Table(synthetic_arrays(), "pmos", "tt", 27.0)


def inverse_vgs(gm_id, vsb=0.0):
    grid = np.linspace(THRESHOLD - 0.3, 1.2, 200001)
    ratio = ekv_gm_id(grid, vsb)
    return float(np.interp(gm_id, ratio[::-1], grid[::-1]))


# ---------------------------------------------------------------- known answers

def test_vgs_and_current_match_ekv(table):
    point = table.lookup(2.0, 15.0, 0.5)
    vgs = inverse_vgs(15.0)
    assert point["vgs"] == pytest.approx(vgs, abs=1e-3)
    assert point["id_w"] == pytest.approx(float(ekv_current(2.0, 0.0, 0.5, vgs)), rel=0.02)


def test_gain_uses_vds_axis(table):
    # gm/gds = gm/ID (1 + lambda VDS) / lambda; a swapped VDS/VSB axis would miss this
    point = table.lookup(2.0, 15.0, 1.0)
    lam = LAMBDA_PER_UM / 2.0
    assert point["gm_gds"] == pytest.approx(15.0 * (1 + lam * 1.0) / lam, rel=0.03)


def test_slope_factor_from_body_axis(table):
    point = table.lookup(1.0, 20.0, 0.6, vsb=0.2)
    assert point["n"] == pytest.approx(1 + BODY, rel=0.02)
    assert table.slope_factor(1.0) == pytest.approx(SLOPE, rel=0.02)


def test_body_bias_moves_vgs(table):
    low = table.lookup(1.0, 15.0, 0.6, vsb=0.0)
    high = table.lookup(1.0, 15.0, 0.6, vsb=0.4)
    assert high["vgs"] - low["vgs"] == pytest.approx(BODY * 0.4, abs=2e-3)


def test_length_interpolation(table):
    # current scales as 1/L; halfway between 1 and 2 um lies between the two
    short = table.lookup(1.0, 15.0, 0.6)["id_w"]
    long = table.lookup(2.0, 15.0, 0.6)["id_w"]
    middle = table.lookup(1.5, 15.0, 0.6)["id_w"]
    assert long == pytest.approx(short / 2, rel=0.02)
    assert long < middle < short


def test_transit_frequency(table):
    point = table.lookup(1.0, 10.0, 0.6)
    expected = 10.0 * point["id_w"] / (2 * math.pi * CGG_PER_UM2 * 1.0)
    assert point["ft"] == pytest.approx(expected, rel=0.01)


# ---------------------------------------------------------------- refusals

@pytest.mark.parametrize("request_args", [
    (0.2, 15.0, 0.6, 0.0),    # L below the table
    (8.0, 15.0, 0.6, 0.0),    # L above
    (1.0, 15.0, 1.5, 0.0),    # VDS above
    (1.0, 15.0, 0.6, 0.5),    # VSB above
    (1.0, 40.0, 0.6, 0.0),    # gm/ID above weak inversion
    (1.0, 0.5, 0.6, 0.0),     # gm/ID below the strongest inversion
])
def test_outside_point_refused(table, request_args):
    with pytest.raises(gmid.TableError):
        table.lookup(*request_args)


def test_missing_table(tmp_path):
    with pytest.raises(gmid.TableError, match="no table"):
        gmid.load("pmos", "tt", 27, tmp_path)


def test_unknown_device(tmp_path):
    with pytest.raises(gmid.TableError, match="unknown device"):
        gmid.load("nokit_nmos", "tt", 27, tmp_path)


def test_garbled_file(tmp_path):
    (tmp_path / gmid.table_name("nmos", "tt", 27)).write_bytes(b"not a table at all")
    with pytest.raises(gmid.TableError):
        gmid.load("nmos", "tt", 27, tmp_path)


def test_missing_key(tmp_path):
    arrays = synthetic_arrays()
    del arrays["cgg_w"]
    np.savez(tmp_path / gmid.table_name("nmos", "tt", 27), **arrays)
    with pytest.raises(gmid.TableError, match="lacks cgg_w"):
        gmid.load("nmos", "tt", 27, tmp_path)


def test_wrong_shape(tmp_path):
    arrays = synthetic_arrays()
    arrays["id_w"] = arrays["id_w"][:, :, :, :-1]
    with pytest.raises(gmid.TableError, match="does not match"):
        gmid.Table(arrays)


def test_negative_current():
    arrays = synthetic_arrays()
    arrays["id_w"][1, 1, 1, 1] = -1.0
    with pytest.raises(gmid.TableError, match="non-positive"):
        gmid.Table(arrays)


def test_truncated_sweep_output(tmp_path):
    path = tmp_path / "id_0_0.txt"
    path.write_text(" v-sweep i(vd)\n 0.0 1e-9\n 0.01 2e-9\n")
    with pytest.raises(gmid.TableError, match="rows"):
        gmid._read_column(path, 5)
