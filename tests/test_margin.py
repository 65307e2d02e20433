# ------------------------------------------------------------------------------
# test_margin.py    VDS over VDSAT figures of the margin bench
# ------------------------------------------------------------------------------

import pytest

from conftest import load_bench

margin = load_bench("margin")

NAMES = {"m1": ["XM1A", "XM1B"], "m2": ["XM2"]}

# The least of each role falls at another code and piece, with larger values
# on either side of it.
MARGINS = {
    ("m1", 0, 0): 0.30, ("m1", 0, 16): 0.25, ("m1", 0, 31): 0.28,
    ("m1", 1, 0): 0.27, ("m1", 1, 16): 0.29, ("m1", 1, 31): 0.26,
    ("m2", 0, 0): 0.40, ("m2", 0, 16): 0.38, ("m2", 0, 31): 0.41,
}


def log_text(values):
    return "".join(f"{role}_{index}_c{code} = {value:.6e}\n"
                   for (role, index, code), value in values.items())


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_of_each_code_role_and_both(order):
    values = dict(list(MARGINS.items())[::order])
    by_code, figures = margin.margin_figures(values)
    assert by_code == {("m1", 0): 0.27, ("m1", 16): 0.25, ("m1", 31): 0.26,
                       ("m2", 0): 0.40, ("m2", 16): 0.38, ("m2", 31): 0.41}
    assert figures == {"margin_m1_v": 0.25, "margin_m2_v": 0.38, "margin_min_v": 0.25}


def test_margins_read_from_the_log():
    text = "Doing analysis at TEMP = 27.000000\n" + log_text(MARGINS)
    assert margin.read_margins(text, NAMES) == pytest.approx(MARGINS)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("m1_1_c16 = 2.900000e-01\n", ""), "m1 piece 1, code 16"),
    (lambda text: text.replace("m2_0_c31 = 4.100000e-01", "m2_0_c31 = nan"), "not a number"),
    (lambda text: text.replace("m2_0_c0 = 4.000000e-01", "m2_0_c0 = garbled"), "not a number"),
    (lambda text: text + "m1_0_c0 = 1.000000e-01\n", "m1 piece 0, code 0"),
])
def test_missing_or_garbled_margin_fails(change, message):
    with pytest.raises(RuntimeError, match=message):
        margin.read_margins(change(log_text(MARGINS)), NAMES)


def test_printed_names(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    roles = {("x", "g1", "s"): NAMES["m1"], ("d", "vcas", "x"): NAMES["m2"]}
    monkeypatch.setattr(margin.devices, "find_in_file",
                        lambda netlist, cell, model, *nets: roles[nets])
    monkeypatch.setattr(margin.benchlog, "run", lambda folder, deck: log_text(MARGINS))
    margin.main()
    assert capsys.readouterr().out == (
        "  m1 code  0: 0.2700 V\n  m1 code 16: 0.2500 V\n  m1 code 31: 0.2600 V\n"
        "margin_m1_v = 0.2500\n"
        "  m2 code  0: 0.4000 V\n  m2 code 16: 0.3800 V\n  m2 code 31: 0.4100 V\n"
        "margin_m2_v = 0.3800\n"
        "margin_min_v = 0.2500\n")
