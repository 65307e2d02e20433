# ------------------------------------------------------------------------------
# test_raw.py    raw file reader against a known RC
# ------------------------------------------------------------------------------


import numpy as np
import pytest

from lna.raw import RawError, find_plot, lookup, read_raw
from lna.spectrum import uniform_step, window

TAU_S = 1e-6      # 1 kohm and 1 nF

OUTPUTS = ("rc_tran.raw", "rc_tran_ascii.raw", "rc_ac.raw", "rc_ac_ascii.raw",
           "rc_both.raw", "rc_both_ascii.raw")


@pytest.fixture(scope="module")
def folder(run_case):
    return run_case("rc_lowpass.cir", OUTPUTS)


def low_pass(frequency):
    return 1.0 / (1.0 + 2j * np.pi * frequency * TAU_S)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["rc_tran.raw", "rc_tran_ascii.raw"])
def test_transient_discharge(folder, name):
    plots = read_raw(folder / name)
    assert len(plots) == 1
    plot = plots[0]
    assert plot.name.startswith("Transient Analysis")
    assert not plot.complex
    assert list(plot.vectors) == ["time", "v(out)"]

    time = plot.vector("time")
    assert len(time) == 501
    assert uniform_step(time) == pytest.approx(10e-9, rel=1e-9)
    np.testing.assert_allclose(plot.vector("v(out)"), np.exp(-time / TAU_S),
                               rtol=0, atol=1e-4)


@pytest.mark.parametrize("name", ["rc_ac.raw", "rc_ac_ascii.raw"])
def test_ac_low_pass(folder, name):
    plot = read_raw(folder / name)[0]
    assert plot.name == "AC Analysis"
    assert plot.complex
    frequency = plot.vector("frequency")
    assert len(frequency) == 51
    np.testing.assert_array_equal(frequency.imag, 0.0)
    np.testing.assert_allclose(plot.vector("v(out)"), low_pass(frequency.real),
                               rtol=1e-9)


def test_ascii_equals_binary(folder):
    for binary, ascii in (("rc_tran.raw", "rc_tran_ascii.raw"),
                          ("rc_ac.raw", "rc_ac_ascii.raw")):
        first, second = read_raw(folder / binary)[0], read_raw(folder / ascii)[0]
        assert first.vectors.keys() == second.vectors.keys()
        for name in first.vectors:
            np.testing.assert_allclose(first.vectors[name], second.vectors[name],
                                       rtol=1e-14, atol=1e-300)


@pytest.mark.parametrize("name", ["rc_both.raw", "rc_both_ascii.raw"])
def test_two_plots_in_one_file(folder, name):
    plots = read_raw(folder / name)
    assert [plot.name for plot in plots] == ["Transient Analysis (linearized)",
                                             "AC Analysis"]
    # ngspice lowercases the title line
    assert [plot.title for plot in plots] == [
        "rc low-pass, 1 kohm and 1 nf, raw file cases"] * 2

    alone = read_raw(folder / "rc_ac.raw")[0]
    ac = find_plot(plots, "ac analysis")
    np.testing.assert_allclose(ac.vector("v(out)"), alone.vector("v(out)"),
                               rtol=1e-14)
    with pytest.raises(RawError, match="expected one plot"):
        find_plot(plots, "Noise Spectral Density Curves")


def test_linearized_grid_windows(folder):
    plot = read_raw(folder / "rc_tran.raw")[0]
    time, values = window(plot.vector("time"), plot.vector("v(out)"), 1e-6, 2e-6)
    assert len(time) == 200
    assert time[0] == pytest.approx(1e-6, rel=1e-9)
    assert values[0] == pytest.approx(np.exp(-1.0), abs=1e-4)


# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------

def test_lookup_keeps_case_and_ignores_it(folder):
    plot = read_raw(folder / "rc_tran.raw")[0]
    assert "v(out)" in plot.vectors
    assert plot.vector("V(OUT)") is plot.vectors["v(out)"]
    with pytest.raises(RawError, match="no vector 'v\\(nothere\\)'"):
        plot.vector("v(nothere)")

    vectors = {"V(a)": np.zeros(1), "v(A)": np.ones(1)}
    assert lookup(vectors, "v(A)")[0] == 1.0
    with pytest.raises(RawError, match="ambiguous"):
        lookup(vectors, "v(a)")


def test_missing_file(tmp_path):
    with pytest.raises(RawError, match="nothere.raw"):
        read_raw(tmp_path / "nothere.raw")


# ------------------------------------------------------------------------------
# Truncated and garbled files
# ------------------------------------------------------------------------------

def cut(folder, tmp_path, name, keep):
    data = (folder / name).read_bytes()
    path = tmp_path / name
    path.write_bytes(data[:keep(data)])
    return path


RECORD = 16       # time and v(out), 8 bytes each

@pytest.mark.parametrize("name, keep, message", [
    ("rc_tran.raw", lambda data: len(data) - 5, "truncated"),
    ("rc_tran.raw", lambda data: len(data) - RECORD, "truncated"),
    ("rc_tran.raw", lambda data: data.index(b"Binary:") + 8, "truncated"),
    ("rc_tran.raw", lambda data: data.index(b"Variables:"), "inside a header"),
    ("rc_ac.raw", lambda data: len(data) - 3 * 16, "truncated"),
    ("rc_tran_ascii.raw", lambda data: len(data) - 10, "truncated"),
    ("rc_tran_ascii.raw", lambda data: data.rindex(b" 500\t"), "truncated"),
    ("rc_both.raw", lambda data: len(data) - 1, "truncated"),
    ("rc_both_ascii.raw", lambda data: data.rindex(b"\n 50\t") + 1, "truncated"),
])
def test_truncated_file_raises(folder, tmp_path, name, keep, message):
    path = cut(folder, tmp_path, name, keep)
    with pytest.raises(RawError, match=message):
        read_raw(path)


@pytest.mark.parametrize("name, old, new, message", [
    ("rc_tran.raw", b"No. Points: 501", b"No. Points: 5x1", "not an integer"),
    ("rc_tran.raw", b"No. Points: 501", b"No. Points: 502", "truncated"),
    ("rc_tran.raw", b"Flags: real", b"Flags: real log", "unknown flag 'log'"),
    ("rc_tran.raw", b"Flags: real", b"Flags: unpadded", "unknown flag"),
    ("rc_tran.raw", b"Flags: real", b"Flags: ", "one of real or complex"),
    ("rc_tran.raw", b"Variables:\n", b"", "unexpected header line"),
    ("rc_tran.raw", b"\t1\tv(out)", b"\t7\tv(out)", "variable 1: bad line"),
    ("rc_tran.raw", b"Plotname:", b"Plotnome:", "unexpected header line"),
    ("rc_tran.raw", b"No. Points: 501", b"No. Points: 500", "unexpected data"),
    ("rc_ac_ascii.raw", b"\n 7\t", b"\n 8\t", "point 7: index"),
    ("rc_ac_ascii.raw", b",0.000000000000000e+00", b";0.000000000000000e+00",
     "bad value"),
    ("rc_tran_ascii.raw", b"No. Points: 501", b"No. Points: 500",
     "more values"),
])
def test_garbled_file_raises(folder, tmp_path, name, old, new, message):
    data = (folder / name).read_bytes()
    assert old in data
    path = tmp_path / name
    path.write_bytes(data.replace(old, new, 1))
    with pytest.raises(RawError, match=message):
        read_raw(path)


def test_trailing_garbage_raises(folder, tmp_path):
    path = tmp_path / "rc_tran.raw"
    path.write_bytes((folder / "rc_tran.raw").read_bytes() + b"\x00" * 8)
    with pytest.raises(RawError, match="unexpected data"):
        read_raw(path)


def test_raw_error_is_value_error():
    assert issubclass(RawError, ValueError)
