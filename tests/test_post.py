# ------------------------------------------------------------------------------
# test_post.py    figures of the ac, package, rx, wake and mode post scripts
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import load_bench
from lna.twotone import source_amplitude

ac_post = load_bench("ac_post")
package_post = load_bench("package_post")
package_stage_post = load_bench("package_stage_post")
rx_post = load_bench("rx_post")
wake_post = load_bench("wake_post")
mode_post = load_bench("mode_post")

BAND_HZ = (2.402e9, 2.44e9, 2.48e9)


def ordered(values, order):
    return dict(list(values.items())[::order])


class Plot:
    """Stand-in for a raw file plot, with its vectors in a dict."""

    def __init__(self, vectors):
        self.vectors = vectors

    def vector(self, name):
        return np.asarray(self.vectors[name])


# ------------------------------------------------------------------------------
# ac bench
# ------------------------------------------------------------------------------

def band_sweep(s11_db, s21_db, s12_db, s22_db, nf_db):
    def wave(values_db, phase):
        return 10 ** (np.asarray(values_db) / 20) * np.exp(1j * phase)
    return {"frequency": np.array(BAND_HZ), "s11": wave(s11_db, 0.3), "s21": wave(s21_db, -2.1),
            "s12": wave(s12_db, 1.1), "s22": wave(s22_db, -0.7), "nf_db": np.array(nf_db)}


# Each worst sits at another code and frequency, with a better value beside it
# at the other code, so the wrong sense or the wrong code picks another entry.
BAND = {
    0:  band_sweep(s11_db=(-15.0, -12.0, -18.0), s21_db=(13.0, 13.2, 12.9),
                   s12_db=(-37.0, -36.0, -38.0), s22_db=(-12.0, -11.0, -13.0),
                   nf_db=(2.5, 2.4, 2.6)),
    31: band_sweep(s11_db=(-20.0, -14.0, -16.0), s21_db=(12.8, 13.1, 13.3),
                   s12_db=(-35.0, -39.0, -36.0), s22_db=(-10.0, -14.0, -12.0),
                   nf_db=(2.3, 2.7, 2.5)),
}
BAND_WORST = {
    "s21_min_db":  ((31, 2.402e9), 12.8),
    "s11_max_db":  ((0, 2.44e9), -12.0),
    "nf_max_db":   ((31, 2.44e9), 2.7),
    "s21_2402_db": (31, 12.8),
    "s21_2480_db": (0, 12.9),
    "s22_max_db":  ((31, 2.402e9), -10.0),
    "s12_max_db":  ((31, 2.402e9), -35.0),
}


@pytest.mark.parametrize("order", [1, -1])
def test_band_worst_of_codes_and_frequencies(order):
    figures = ac_post.band_figures(ordered(BAND, order))
    assert list(figures) == list(BAND_WORST)
    for name, (key, value) in BAND_WORST.items():
        assert figures[name][0] == key, name
        assert figures[name][1] == pytest.approx(value, abs=1e-9), name


@pytest.mark.parametrize("order", [1, -1])
def test_mu_least_of_amplifier_stage_and_both(order):
    amplifier = {(0, 1e9): 1.20, (31, 10e9): 1.05, (16, 5e9): 1.30}
    stage = {(0, 1e9): 1.10, (31, 10e9): 1.40, (16, 5e9): 1.25}
    figures = ac_post.mu_figures(ordered(amplifier, order), ordered(stage, order))
    assert figures == {"mu_amplifier_min": ((31, 10e9), 1.05),
                       "mu_stage_min": ((0, 1e9), 1.10),
                       "mu_min": (("amplifier", 31, 10e9), 1.05)}


def test_report_lines(capsys):
    ac_post.report({"s11_max_db": ((0, 2.44e9), -12.0), "s21_2480_db": (31, 12.9),
                    "mu_min": (("stage", 16, 10e9), 1.0247)})
    assert capsys.readouterr().out == ("s11_max_db = -12.0000\n  at code 0, 2.440 GHz\n"
                                       "s21_2480_db = 12.9000\n  at code 31\n"
                                       "mu_min = 1.0247\n  at stage, code 16, 10.000 GHz\n")


# ------------------------------------------------------------------------------
# Packaged benches
# ------------------------------------------------------------------------------

SUPPLY_HZ = np.array([1e9, 2e9, 2.44e9, 3e9, 4e9])


def supply_sweep(zsupply, ztank):
    return {"frequency": SUPPLY_HZ, "zsupply": np.asarray(zsupply) * np.exp(0.4j),
            "tank_frequency": np.array(BAND_HZ), "ztank": np.asarray(ztank) * np.exp(-1.2j)}


@pytest.mark.parametrize("order", [1, -1])
def test_supply_worst_peak_centre_and_tank(order):
    sweeps = {0: supply_sweep((1.0, 3.0, 2.0, 1.5, 1.0), (10.0, 12.0, 11.0)),
              31: supply_sweep((4.0, 2.0, 1.0, 2.5, 2.0), (13.0, 9.0, 8.0))}
    figures = package_post.supply_figures(ordered(sweeps, order))
    assert figures["z_supply_peak_ohm"] == ((31, 1e9), pytest.approx(4.0))
    assert figures["z_supply_peak_ghz"] == (31, pytest.approx(1.0))
    assert figures["z_supply_2440_ohm"] == (0, pytest.approx(2.0))
    assert figures["z_tank_max_ohm"] == ((31, 2.402e9), pytest.approx(13.0))


@pytest.mark.parametrize("order", [1, -1])
def test_packaged_stage_least_mu(order):
    stage = {(0, 1e9): 1.02, (31, 2e9): 1.30}
    chip = {(0, 1e9): 1.50, (31, 2e9): 1.04}
    ideal = {(0, 1e9): 1.01, (31, 2e9): 1.10}
    figures = package_stage_post.stage_figures(*(ordered(values, order)
                                                 for values in (stage, chip, ideal)))
    assert figures == {"mu_stage_min": ((0, 1e9), 1.02),
                       "mu_stage_chip_min": ((31, 2e9), 1.04),
                       "mu_stage_ideal_min": ((0, 1e9), 1.01)}


# ------------------------------------------------------------------------------
# rx bench
# ------------------------------------------------------------------------------

RX_STEP_S = 25e-12
SUPPLY_V  = 1.2
IDD_A     = 7e-3


def rx_record(output_amplitude, ready=SUPPLY_V):
    """2.0 us to 2.1 us, so the window at 2.005 us holds 1000 samples and bin 61 is 2.44 GHz."""
    time = 2e-6 + np.arange(4000) * RX_STEP_S
    flat = np.ones_like(time)
    vectors = {name: SUPPLY_V * flat for name in rx_post.ENABLED}
    vectors["v(ready)"] = ready * flat
    vectors["v(vdd)"] = SUPPLY_V * flat
    vectors["i(vdd)"] = -IDD_A * flat
    vectors["v(rfout)"] = output_amplitude * np.cos(2 * np.pi * 2.44e9 * time + 0.7)
    return time, vectors


def test_rx_gain_of_known_tone():
    # an output amplitude of 2.5 times the open-circuit source is 5 times the
    # matched input, so the gain is 20 log10(5) = 13.9794 dB
    time, vectors = rx_record(2.5 * source_amplitude(-25.0))
    figures = rx_post.receive_figures(time, vectors)
    assert figures["gain_db"] == pytest.approx(13.9794, abs=1e-3)
    assert figures["power_mw"] == pytest.approx(8.4, rel=1e-9)


def test_rx_needs_the_controller_ready():
    time, vectors = rx_record(0.1, ready=0.2)
    with pytest.raises(SystemExit, match="v\\(ready\\) is not high"):
        rx_post.receive_figures(time, vectors)


def test_rx_printed_names(monkeypatch, tmp_path, capsys):
    time, vectors = rx_record(2.5 * source_amplitude(-25.0))
    plot = Plot({"time": time, **vectors})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(rx_post.benchlog, "check", lambda path: None)
    monkeypatch.setattr(rx_post.raw, "read_raw", lambda path: [plot])
    monkeypatch.setattr(rx_post.raw, "find_plot", lambda plots, name: plot)
    rx_post.main()
    assert capsys.readouterr().out == "gain_db = 13.9794\npower_mw = 8.4000\n"


# ------------------------------------------------------------------------------
# wake bench
# ------------------------------------------------------------------------------

# Request at 1.001 us, EN at 1.501 us, code bits 1, 2 and 4 (code 22) at 1.101,
# 1.201 and 1.401 us, and ready at 4.001 us. The supply current overshoots to
# 8.8 mA and falls back into 1 % of 8 mA at 2.45 us. G3 overshoots to 0.5 V and
# falls back into 1 mV of 0.45 V at 1.996 us. VB3 ramps to 0.4 V at 2.7 us and
# enters 1 mV of it 3 ns earlier, last of the three.
WAKE_CODE  = 22
IDD_FINAL  = 8e-3
G3_FINAL   = 0.45
VB3_FINAL  = 0.4
VB3_IN     = 2.7e-6 - 1e-3 / VB3_FINAL * (2.7e-6 - 1.501e-6)
WAKE_TIMES = {
    "wake_supply":  2.45e-6 - 1.501e-6,
    "wake_g3":      1.996e-6 - 1.501e-6,
    "wake_vb3":     VB3_IN - 1.501e-6,
    "wake":         VB3_IN - 1.501e-6,
    "en_delay":     1.501e-6 - 1.001e-6,
    "code_delay":   1.401e-6 - 1.001e-6,
    "ready":        4.001e-6 - 1.001e-6,
    "ready_margin": 4.001e-6 - 1.501e-6 - (VB3_IN - 1.501e-6),
}


def edge(time, at):
    return np.interp(time, [0.0, at, at + 2e-9, 1.0], [0.0, 0.0, SUPPLY_V, SUPPLY_V])


def wake_record():
    time = np.arange(5001) * 1e-9
    run = {"v(vdd)": np.full_like(time, SUPPLY_V), "v(rx_en)": edge(time, 1.0e-6),
           "v(en)": edge(time, 1.5e-6), "v(ready)": edge(time, 4.0e-6)}
    for bit in range(5):
        high = WAKE_CODE >> bit & 1
        run[f"v(code{bit})"] = edge(time, 1.0e-6 + bit * 0.1e-6) if high else 0 * time
    run["i(vdd)"] = -np.interp(time, [0, 1.501e-6, 2.0e-6, 2.5e-6, 1.0],
                               [0, 0, 8.8e-3, IDD_FINAL, IDD_FINAL])
    run[wake_post.GATE] = np.interp(time, [0, 1.501e-6, 1.8e-6, 2.0e-6, 1.0],
                                    [0, 0, 0.5, G3_FINAL, G3_FINAL])
    run[wake_post.BIAS] = np.interp(time, [0, 1.501e-6, 2.7e-6, 1.0], [0, 0, VB3_FINAL, VB3_FINAL])
    final = {"i(vdd)": -IDD_FINAL, wake_post.GATE: G3_FINAL, wake_post.BIAS: VB3_FINAL}
    final.update({f"v(code{bit})": SUPPLY_V * (WAKE_CODE >> bit & 1) for bit in range(5)})
    return time, run, final


def test_wake_times_from_enable_and_request():
    figures = wake_post.wake_figures(*wake_record())
    assert list(figures) == list(WAKE_TIMES)
    for name, value in WAKE_TIMES.items():
        assert figures[name] == pytest.approx(value, abs=1e-10), name


def test_wake_needs_a_code_edge():
    time, run, final = wake_record()
    final.update({f"v(code{bit})": 0.0 for bit in range(5)})
    with pytest.raises(SystemExit, match="no code edge"):
        wake_post.wake_figures(time, run, final)


def test_wake_printed_names(monkeypatch, tmp_path, capsys):
    time, run, final = wake_record()
    plots = {"Transient Analysis": Plot({"time": time, **run}),
             "Operating Point": Plot({name: [value] for name, value in final.items()})}
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(wake_post.benchlog, "check", lambda path: None)
    monkeypatch.setattr(wake_post.raw, "read_raw", lambda path: list(plots))
    monkeypatch.setattr(wake_post.raw, "find_plot", lambda found, name: plots[name])
    wake_post.main()
    assert capsys.readouterr().out == ("wake_supply_us = 0.9490\nwake_g3_us = 0.4950\n"
                                       "wake_vb3_us = 1.1960\n"
                                       "wake_us = 1.1960\nen_delay_ns = 500.0000\n"
                                       "code_delay_ns = 400.0000\nready_us = 3.0000\n"
                                       "ready_margin_us = 1.3040\n")


# ------------------------------------------------------------------------------
# mode bench
# ------------------------------------------------------------------------------

# The request changes at 3 us, LP rises at 3.05 us and ready falls at 3.06 us and
# returns at 4.05 us. The supply current falls from 7 mA into 1 % of 2.5 mA at
# 3.45 us, VB3 ramps down into 1 mV of 0.30 V at 3.25 us and G3 at 3.60 us.
MODE_STEP  = 3e-6
IDD_MODE   = 2.5e-3
VB3_MODE   = 0.30
G3_MODE    = 0.31
G3_IN      = 3.65e-6 - 1e-3 / 0.05 * (3.65e-6 - 3.05e-6)


def mode_record(rising=True):
    time = np.arange(6001) * 1e-9
    low, high = (0.0, SUPPLY_V) if rising else (SUPPLY_V, 0.0)
    run = {"v(vdd)": np.full_like(time, SUPPLY_V),
           "v(lp)": np.interp(time, [0, 3.05e-6, 3.052e-6, 1.0], [low, low, high, high]),
           "v(ready)": np.interp(time, [0, 3.06e-6, 3.062e-6, 4.05e-6, 4.052e-6, 1.0],
                                 [SUPPLY_V, SUPPLY_V, 0, 0, SUPPLY_V, SUPPLY_V])}
    run["i(vdd)"] = -np.interp(time, [0, 3.05e-6, 3.45e-6, 1.0],
                               [7e-3, 7e-3, IDD_MODE * 1.01, IDD_MODE])
    run[mode_post.BIAS] = np.interp(time, [0, 3.05e-6, 3.25e-6, 1.0],
                                    [0.33, 0.33, VB3_MODE + 1e-3, VB3_MODE])
    run[mode_post.GATE] = np.interp(time, [0, 3.05e-6, 3.65e-6, 1.0],
                                    [0.36, 0.36, G3_MODE, G3_MODE])
    final = {"i(vdd)": -IDD_MODE, mode_post.BIAS: VB3_MODE, mode_post.GATE: G3_MODE}
    return time, run, final


@pytest.mark.parametrize("rising", [True, False])
def test_mode_times_from_the_lp_edge(rising):
    time, run, final = mode_record(rising)
    figures = mode_post.mode_figures(time, run, final, MODE_STEP)
    change = 3.051e-6
    assert figures["mode_supply"] == pytest.approx(3.45e-6 - change, abs=2e-9)
    assert figures["mode_vb3"] == pytest.approx(3.25e-6 - change, abs=2e-9)
    assert figures["mode_g3"] == pytest.approx(G3_IN - change, abs=2e-9)
    assert figures["mode"] == pytest.approx(G3_IN - change, abs=2e-9)
    assert figures["ready"] == pytest.approx(4.051e-6 - change, abs=2e-9)
    assert figures["ready_margin"] == pytest.approx(4.051e-6 - G3_IN, abs=2e-9)


def test_mode_needs_ready_to_fall_after_the_change():
    time, run, final = mode_record()
    run["v(ready)"] = np.full_like(time, SUPPLY_V)
    with pytest.raises(ValueError, match="no fall"):
        mode_post.mode_figures(time, run, final, MODE_STEP)
