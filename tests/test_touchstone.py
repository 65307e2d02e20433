# ------------------------------------------------------------------------------
# test_touchstone.py    Touchstone writer, reader and the committed tt pair
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from lna import rf, touchstone
from lna.touchstone import TouchstoneError, read, write

ROOT      = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "doc" / "touchstone"

# dec 40 from 0.1 to 10 GHz, then the 2 MHz band sweep from 2.402 to 2.480 GHz
WIDE_POINTS = 81
BAND_POINTS = 40
BAND_HZ     = (2.402e9, 2.44e9, 2.48e9)


def synthetic(points=25, seed=3):
    generator = np.random.default_rng(seed)
    frequency = np.geomspace(0.1e9, 10e9, points)
    s = generator.uniform(0.01, 3.0, (points, 2, 2)) * np.exp(
        1j * generator.uniform(-np.pi, np.pi, (points, 2, 2)))
    return frequency, s


def data_lines(path):
    return [line for line in path.read_text().splitlines()
            if line.strip() and not line.lstrip().startswith(("!", "#"))]


# ------------------------------------------------------------------------------
# Round trip
# ------------------------------------------------------------------------------

def test_round_trip(tmp_path):
    frequency, s = synthetic()
    header = ["abb_linear_lna test network", "reference: 50 ohm"]
    write(tmp_path / "net.s2p", frequency, s, header)

    network = read(tmp_path / "net.s2p")
    assert network.header == header
    assert network.reference == 50.0
    np.testing.assert_allclose(network.frequency, frequency, rtol=1e-11)
    np.testing.assert_allclose(network.s, s, rtol=1e-6, atol=1e-9)


def test_round_trip_keeps_db_within_a_millidecibel(tmp_path):
    frequency, s = synthetic(points=200, seed=7)
    write(tmp_path / "net.s2p", frequency, s)
    network = read(tmp_path / "net.s2p")
    assert np.max(np.abs(rf.db(network.s) - rf.db(s))) < 1e-3


def test_option_line(tmp_path):
    frequency, s = synthetic(points=3)
    write(tmp_path / "net.s2p", frequency, s, ["one comment"])
    lines = (tmp_path / "net.s2p").read_text().splitlines()
    assert lines[0] == "! one comment"
    assert lines[1] == "# GHZ S MA R 50"


# ------------------------------------------------------------------------------
# Two-port order of Touchstone 1.x
# ------------------------------------------------------------------------------

def test_written_order_is_s11_s21_s12_s22(tmp_path):
    s = np.array([[[0.1, 0.3j], [-0.2, 0.4]]])
    write(tmp_path / "order.s2p", [2.44e9], s)
    [line] = data_lines(tmp_path / "order.s2p")
    words = [float(word) for word in line.split()]
    assert len(words) == 9
    assert words[0] == pytest.approx(2.44)
    assert words[1::2] == pytest.approx([0.1, 0.2, 0.3, 0.4])
    assert words[2::2] == pytest.approx([0.0, 180.0, 90.0, 0.0])


def test_read_order_of_a_hand_written_file(tmp_path):
    # S11 = 0.1, S21 = 2j, S12 = -0.01, S22 = 0.5 - 0.5j at 1 and 2 GHz
    (tmp_path / "hand.s2p").write_text(
        "! hand-written\n"
        "# HZ S RI R 50\n"
        "1e9  0.1 0  0 2  -0.01 0  0.5 -0.5\n"
        "2e9  0.1 0  0 2  -0.01 0  0.5 -0.5  ! trailing comment\n")
    network = read(tmp_path / "hand.s2p")
    np.testing.assert_allclose(network.frequency, [1e9, 2e9])
    for point in network.s:
        assert point[0, 0] == pytest.approx(0.1)
        assert point[1, 0] == pytest.approx(2j)
        assert point[0, 1] == pytest.approx(-0.01)
        assert point[1, 1] == pytest.approx(0.5 - 0.5j)


def test_read_db_angle_in_megahertz(tmp_path):
    (tmp_path / "db.s2p").write_text(
        "# MHZ S DB R 50\n"
        "2440  -20 90  20 0  -40 0  -6.0206 180\n")
    network = read(tmp_path / "db.s2p")
    assert network.frequency[0] == pytest.approx(2.44e9)
    assert network.s[0, 0, 0] == pytest.approx(0.1j, abs=1e-12)
    assert network.s[0, 1, 0] == pytest.approx(10.0)
    assert network.s[0, 1, 1] == pytest.approx(-0.5, rel=1e-5)


# ------------------------------------------------------------------------------
# Garbled and truncated files
# ------------------------------------------------------------------------------

def written_text(tmp_path):
    frequency, s = synthetic(points=5)
    write(tmp_path / "good.s2p", frequency, s, ["good"])
    return (tmp_path / "good.s2p").read_text()


def test_truncated_mid_line_fails(tmp_path):
    text = written_text(tmp_path)
    (tmp_path / "cut.s2p").write_text(text[:-30])
    with pytest.raises(TouchstoneError, match="not complete"):
        read(tmp_path / "cut.s2p")


def test_truncated_to_a_short_line_fails(tmp_path):
    text = written_text(tmp_path)
    lines = text.splitlines()
    lines[-1] = " ".join(lines[-1].split()[:6])
    (tmp_path / "short.s2p").write_text("\n".join(lines) + "\n")
    with pytest.raises(TouchstoneError, match="6 numbers"):
        read(tmp_path / "short.s2p")


def test_truncated_after_the_header_fails(tmp_path):
    text = written_text(tmp_path)
    header = "".join(line + "\n" for line in text.splitlines() if line.startswith(("!", "#")))
    (tmp_path / "empty.s2p").write_text(header)
    with pytest.raises(TouchstoneError, match="no data"):
        read(tmp_path / "empty.s2p")


@pytest.mark.parametrize("garble, match", [
    (lambda text: text.replace("e-0", "x-0", 1), "not all numbers"),
    (lambda text: text.replace("# GHZ S MA R 50", "# GHZ S MA R fifty"), "no number"),
    (lambda text: text.replace("# GHZ S MA R 50", "# GHZ Q MA R 50"), "unknown option"),
    (lambda text: text.replace("# GHZ S MA R 50\n", ""), "ahead of the option line"),
    (lambda text: "\n".join(reversed(text.splitlines())) + "\n", "ahead of the option line"),
])
def test_garbled_file_fails(tmp_path, garble, match):
    (tmp_path / "garbled.s2p").write_text(garble(written_text(tmp_path)))
    with pytest.raises(TouchstoneError, match=match):
        read(tmp_path / "garbled.s2p")


def test_frequencies_out_of_order_fail(tmp_path):
    text = written_text(tmp_path)
    lines = text.splitlines()
    lines[-1], lines[-2] = lines[-2], lines[-1]
    (tmp_path / "order.s2p").write_text("\n".join(lines) + "\n")
    with pytest.raises(TouchstoneError, match="do not rise"):
        read(tmp_path / "order.s2p")


def test_missing_file_fails(tmp_path):
    with pytest.raises(TouchstoneError):
        read(tmp_path / "none.s2p")


@pytest.mark.parametrize("frequency, s", [
    ([1e9, 2e9], np.zeros((2, 2))),
    ([2e9, 1e9], np.zeros((2, 2, 2))),
    ([1e9, np.nan], np.zeros((2, 2, 2))),
    ([1e9], np.full((1, 2, 2), np.inf)),
])
def test_writer_refuses_bad_data(tmp_path, frequency, s):
    with pytest.raises(TouchstoneError):
        write(tmp_path / "bad.s2p", frequency, s)
    assert not (tmp_path / "bad.s2p").exists()


# ------------------------------------------------------------------------------
# Committed tt pair
# ------------------------------------------------------------------------------

def header_fields(network):
    fields = {}
    for line in network.header:
        name, colon, value = line.partition(":")
        if colon:
            fields[name.strip()] = value.strip()
    return fields


@pytest.mark.parametrize("copy", ["ideal", "package"])
def test_committed_tt_pair(copy):
    network = read(COMMITTED / f"lna_tt_{copy}.s2p")
    fields = header_fields(network)

    assert network.header[0].startswith("abb_linear_lna")
    assert "benches/touchstone_export.py" in fields["generator"]
    assert re.search(r"\bsignoff sim signoff/lna\.toml touchstone\b.*--corner tt\b",
                     fields["command"])
    assert fields["bench"].startswith("touchstone")
    assert fields["corner"].startswith("tt (tt, 1.2 V, 27 C")
    assert fields["view"] in ("extracted core", "schematic core")
    assert 0 <= int(fields["code"]) <= 31
    assert fields["reference"] == "50 ohm"
    assert network.reference == 50.0

    assert network.frequency.size == WIDE_POINTS + BAND_POINTS
    assert network.frequency[0] == pytest.approx(0.1e9)
    assert network.frequency[-1] == pytest.approx(10e9)
    for at in BAND_HZ:
        assert np.any(np.abs(network.frequency - at) < 1.0), f"no point at {at / 1e9} GHz"

    centre = int(np.argmin(np.abs(network.frequency - 2.44e9)))
    assert 10.0 < rf.db(network.s[centre, 1, 0]) < 25.0
