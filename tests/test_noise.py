# ------------------------------------------------------------------------------
# test_noise.py    noise figure of a matched 6 dB pad
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
import pytest

from lna.noise import nf_from_raw, noise_figure_db
from lna.raw import RawError

CASES = Path(__file__).parent / "cases"

T0_C    = 16.85
LOSS    = 4.0          # 6.0206 dB
DENSITY = 1e-9         # source noise at the output, V/sqrt(Hz)


def pad_nf_db(temp_c):
    return 10 * math.log10(1 + (LOSS - 1) * (temp_c + 273.15) / 290.0)


# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

def test_added_noise_at_t0():
    total = math.sqrt(DENSITY ** 2 * (1 + 2 + 3))
    assert noise_figure_db(total, DENSITY, math.sqrt(2) * DENSITY,
                           T0_C) == pytest.approx(10 * math.log10(4), abs=1e-9)


def test_added_noise_scales_with_temperature():
    total = math.sqrt(DENSITY ** 2 * (1 + 2 + 3))
    expected = 10 * math.log10(1 + 3 * (85 + 273.15) / 290.0)
    assert noise_figure_db(total, DENSITY, math.sqrt(2) * DENSITY,
                           85.0) == pytest.approx(expected, abs=1e-9)


def test_noiseless_network_and_arrays():
    source = np.array([1e-9, 2e-9, 3e-9])
    load = np.array([4e-9, 1e-9, 0.0])
    total = np.sqrt(source ** 2 + load ** 2 + np.array([0.0, 4e-18, 27e-18]))
    np.testing.assert_allclose(noise_figure_db(total, source, load, T0_C),
                               10 * np.log10([1.0, 2.0, 4.0]), atol=1e-9)


def test_source_and_load_not_interchangeable():
    total = math.sqrt(DENSITY ** 2 * (1 + 2 + 3))
    swapped = noise_figure_db(total, math.sqrt(2) * DENSITY, DENSITY, T0_C)
    assert swapped == pytest.approx(10 * math.log10(2.5), abs=1e-9)


@pytest.mark.parametrize("total, source, load, message", [
    (1e-9, 0.0, 1e-9, "source"),
    (1e-9, 1e-9, 1e-9, "below source plus load"),
    (np.nan, 1e-9, 1e-9, "finite"),
])
def test_bad_densities_raise(total, source, load, message):
    with pytest.raises(ValueError, match=message):
        noise_figure_db(total, source, load, 27.0)


# ------------------------------------------------------------------------------
# ngspice .noise of the pad
# ------------------------------------------------------------------------------

def run_pad(ngspice, folder, temp_c):
    deck = (CASES / "attenuator_6db.cir").read_text()
    deck, count = re.subn(r"^\.temp\s+\S+$", f".temp {temp_c}", deck, flags=re.M)
    assert count == 1
    log = ngspice(deck, folder, "attenuator_6db.cir", ["attenuator_6db.raw"])
    assert "Using SPARSE" in log
    assert f"TEMP = {temp_c:.6f}" in log
    return folder / "attenuator_6db.raw"


@pytest.mark.parametrize("temp_c, expected_db", [(16.85, 6.02), (85.0, 6.73)])
def test_pad(tmp_path, ngspice, temp_c, expected_db):
    frequency, nf_db = nf_from_raw(run_pad(ngspice, tmp_path, temp_c), temp_c)
    np.testing.assert_allclose(frequency, [2.402e9, 2.441e9, 2.48e9], rtol=1e-12)
    np.testing.assert_allclose(nf_db, expected_db, atol=0.05)
    np.testing.assert_allclose(nf_db, pad_nf_db(temp_c), atol=1e-3)


def test_pad_missing_vectors_raise(tmp_path, ngspice):
    path = run_pad(ngspice, tmp_path, 27.0)
    with pytest.raises(RawError, match="onoise_rnothere"):
        nf_from_raw(path, 27.0, source="rnothere")
    with pytest.raises(RawError, match="onoise_rnothere"):
        nf_from_raw(path, 27.0, load="rnothere")

    # A file without the noise spectra
    data = path.read_bytes().replace(b"Noise Spectral Density Curves",
                                     b"Noise Spectral Density Other", 1)
    path.write_bytes(data)
    with pytest.raises(RawError, match="expected one plot"):
        nf_from_raw(path, 27.0)
