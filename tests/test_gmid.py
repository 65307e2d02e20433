# ------------------------------------------------------------------------------
# test_gmid.py    gm/ID tables and their derivatives
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from lna import gmid

STEP = 0.005
NUT  = 0.036


# ------------------------------------------------------------------------------
# Derivatives with known answers
# ------------------------------------------------------------------------------

def test_exponential():
    v = np.arange(0, 0.3 + STEP / 2, STEP)
    current = 1e-9 * np.exp(v / NUT)
    expected = (current / NUT, current / (2 * NUT ** 2), current / (6 * NUT ** 3))
    for value, answer in zip(gmid.taylor_coefficients(v, current), expected):
        np.testing.assert_allclose(value[4:-4], answer[4:-4], rtol=1e-3)

        # the four points at each end are fitted off centre
        np.testing.assert_allclose(value, answer, rtol=5e-2)


def test_cubic():
    v = np.arange(0, 1.2 + STEP / 2, STEP)
    a0, a1, a2, a3 = 1e-6, 2e-4, -3e-4, 5e-4
    current = a0 + a1 * v + a2 * v ** 2 + a3 * v ** 3
    g1, g2, g3 = gmid.taylor_coefficients(v, current)
    np.testing.assert_allclose(g1, a1 + 2 * a2 * v + 3 * a3 * v ** 2, rtol=1e-6, atol=1e-12)
    np.testing.assert_allclose(g2, a2 + 3 * a3 * v, rtol=1e-6, atol=1e-12)
    np.testing.assert_allclose(g3, a3, rtol=1e-6)


def test_uneven_step_raises():
    v = np.arange(0, 0.1, STEP)
    v[5] += 1e-4
    with pytest.raises(gmid.GmidError):
        gmid.taylor_coefficients(v, np.exp(v / NUT))


# ------------------------------------------------------------------------------
# Inversion coefficient and lookups
# ------------------------------------------------------------------------------

def test_inversion_coefficient():
    ic = np.logspace(-4, 2, 200)
    table = {"id_per_um": 3e-7 * ic,
             "gm_id": 2 / (NUT * (1 + np.sqrt(1 + 4 * ic)))}
    np.testing.assert_allclose(gmid.inversion_coefficient(table), ic, rtol=1e-3)


def test_g3_zero_and_lookup():
    vgs = np.arange(0, 1.2 + STEP / 2, STEP)
    table = {"vgs": vgs, "gm_id": 30 - 20 * vgs, "g3_per_um": 0.7 - vgs,
             "id_per_um": 1e-6 * (1 + vgs)}
    assert gmid.g3_zero_vgs(table) == pytest.approx(0.7, abs=1e-9)
    assert gmid.vgs_for_gm_id(table, 20) == pytest.approx(0.5, abs=1e-9)
    assert gmid.id_per_um_for_gm_id(table, 10) == pytest.approx(2e-6, rel=1e-9)
    with pytest.raises(gmid.GmidError):
        gmid.vgs_for_gm_id(table, 40)


def test_lookup_keeps_to_the_side_above_the_peak():
    # gm/ID peaks at 0.3 V and reaches 25 on both sides of it, at 0.125 V and 0.65 V,
    # and g3 turns negative at 0.15 V below the peak and at 0.7 V above it
    vgs = np.arange(0, 1.2 + STEP / 2, STEP)
    table = {"vgs": vgs, "gm_id": np.minimum(20 + 40 * vgs, 32 - 20 * (vgs - 0.3)),
             "g3_per_um": -(vgs - 0.15) * (vgs - 0.25) * (vgs - 0.7),
             "id_per_um": 1e-6 * np.exp(vgs)}
    assert int(np.argmax(table["gm_id"])) == 60

    assert gmid.vgs_for_gm_id(table, 25) == pytest.approx(0.65, abs=1e-9)
    assert gmid.id_per_um_for_gm_id(table, 25) == pytest.approx(1e-6 * np.exp(0.65), rel=1e-5)
    assert gmid.g3_zero_vgs(table) == pytest.approx(0.7, abs=1e-4)
    with pytest.raises(gmid.GmidError, match="outside"):
        gmid.vgs_for_gm_id(table, 33)


# ------------------------------------------------------------------------------
# Broken ngspice output
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text", [
    "",
    "0.0 1e-9\n0.005\n",
    "0.0 1e-9\n0.005 abc\n",
    "0.0 1e-9\n0.005 nan\n",
    "0.0 1e-9 2e-9\n",
])
def test_garbled_output_raises(tmp_path, text):
    path = tmp_path / "dc.txt"
    path.write_text(text)
    with pytest.raises(gmid.GmidError):
        gmid.read_table(path, 2)


def test_missing_output_raises(tmp_path):
    with pytest.raises(gmid.GmidError, match="missing"):
        gmid.read_table(tmp_path / "dc.txt", 2)


def test_ngspice_error_raises(tmp_path):
    models = gmid.pdk_root() / "models" / "cornerMOSlv.lib"
    deck = f"* wrong section\n.lib {models} mos_nokit\n.end\n"
    with pytest.raises(gmid.GmidError, match="ngspice failed"):
        gmid.run_ngspice(deck, tmp_path)


def test_no_ngspice_raises(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(gmid.GmidError, match="not on PATH"):
        gmid.sweep("sg13_lv_nmos", 0.13, vgs=np.arange(0.1, 0.2, STEP))


# ------------------------------------------------------------------------------
# Short real sweep
# ------------------------------------------------------------------------------

def test_nmos_weak_inversion(tmp_path):
    vgs = np.arange(0.1, 0.6 + STEP / 2, STEP)
    table = gmid.sweep("sg13_lv_nmos", 0.13, vgs=vgs)
    assert np.all(np.diff(table["id_per_um"]) > 0)
    assert 0.030 < gmid.slope_nut(table) < 0.045
    np.testing.assert_allclose(table["gm_per_um"], table["gm_ac"], rtol=1e-3)
    assert np.all(table["cgg_per_um"] > 0)

    path = tmp_path / "table.csv"
    gmid.write_csv(table, path)
    loaded = gmid.read_csv(path)
    np.testing.assert_allclose(loaded["g3_per_um"], table["g3_per_um"], rtol=1e-5)
