# ------------------------------------------------------------------------------
# test_model.py    Netlist and log handling of the model bench
# ------------------------------------------------------------------------------
import pytest

from lna import devices, model

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.option seed=1
.temp 85
.param vdd=1.08
"""

CORE = """.subckt lna_core d g1 g3 s iref vb1 vb3 vcas en lp code4 code3 code2 code1 code0 vdd vss
X1 d vcas x vss sg13_lv_nmos w=8u l=0.13u m=190
X2 x g1 s vss sg13_lv_nmos w=2u l=0.15u m=24
X3 x g3 s vss sg13_lv_nmos w=4u l=0.13u m=24
Cw1 g1 s 1.5f
Cw2 x g1 2e-15
Cw3 g1 vb1 0.5f
Cw4 g1 xdac_n0 4f
Cw5 d x 180f
.ends
"""


def test_point_header_moves_temperature_and_supply():
    text = model.point_header(HEADER, 27, 1.2)
    assert ".temp 27\n" in text and ".param vdd=1.2\n" in text
    assert ".temp 85" not in text and "vdd=1.08" not in text
    assert model.header_supply(text) == pytest.approx(1.2)


@pytest.mark.parametrize("broken", [HEADER.replace(".temp 85\n", ""),
                                    HEADER + ".param vdd=1.32\n", ""])
def test_point_header_needs_one_temperature_and_supply(broken):
    with pytest.raises(model.ModelError):
        model.point_header(broken, 27, 1.2)


def test_wiring_of_a_gate_leaves_out_other_nets():
    wiring = model.wiring_capacitance(CORE, "g1")
    assert wiring["s"] == pytest.approx(1.5e-15)
    assert wiring["x"] == pytest.approx(2e-15)
    # DAC nets are not kept in the model deck, so their wiring stays in the gate's own
    assert wiring["rest"] == pytest.approx(0.5e-15)


def test_kept_lines_hold_m2_and_wiring_only():
    kept = model.kept_lines(CORE)
    assert "X1 d vcas x" in kept
    assert "X2" not in kept and "X3" not in kept
    assert "Cw5 d x 180f" in kept and "xdac_n0" not in kept


def test_bias_lines_are_read_per_code():
    text = "noise\nbias  0 0.86 2.5e-06 1.14 0.40 0.633\nbias 16 0.86 0.395 1.14 0.40 0.632\n"
    bias = model.read_bias(text, [0, 16])
    assert bias[16]["vb3"] == pytest.approx(0.395)
    assert bias[0]["x"] == pytest.approx(0.633)


@pytest.mark.parametrize("text", ["bias  0 0.86 2.5e-06 1.14 0.40 0.633\n",
                                  "bias  0 0.86 2.5e-06 1.14 0.40 0.633\nbias 16 0.86 nan? 1.14 0.4 0.6\n",
                                  "bias  0 0.86 2.5e-06 1.14 0.40 0.633\nbias 16 0.86 0.395\n"])
def test_missing_or_garbled_bias_fails(text):
    with pytest.raises(model.ModelError):
        model.read_bias(text, [0, 16])


@pytest.mark.parametrize("text, message", [
    ("bias  0 0.86 2.5e-06 1.14 0.40 0.633\nbias 16 0.86 nan 1.14 0.40 0.632\n",
     "not finite"),
    ("bias  0 0.86 2.5e-06 1.14 0.40 0.633\nbias 16 0.86 0.395 1.14 inf 0.632\n",
     "not finite"),
    ("bias  0 0.86 2.5e-06 1.14 0.40 0.633\nbias 16 0.86 0.395 1.14 0.40 0.632\n"
     "bias 16 0.86 0.410 1.14 0.40 0.631\n", "code 16 twice"),
])
def test_non_answer_in_bias_fails(text, message):
    with pytest.raises(model.ModelError, match=message):
        model.read_bias(text, [0, 16])


def test_spice_numbers():
    assert devices.spice_number("1.5p") == pytest.approx(1.5e-12)
    assert devices.spice_number("2meg") == pytest.approx(2e6)
    assert devices.spice_number("180f") == pytest.approx(1.8e-13)
    assert devices.spice_number("3e-15") == pytest.approx(3e-15)
    with pytest.raises(devices.NetlistError):
        devices.spice_number("p15")


# receive mode of the decks
@pytest.mark.parametrize("text, mode", [(None, 0), ("0", 0), ("1", 1), ("1.0", 1), ("0.0", 0)])
def test_receive_mode(monkeypatch, text, mode):
    if text is None:
        monkeypatch.delenv("SIGNOFF_LP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_LP", text)
    assert model.receive_mode() == mode


@pytest.mark.parametrize("text", ["2", "0.5", "on", ""])
def test_receive_mode_refuses_other_values(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_LP", text)
    with pytest.raises(model.ModelError, match="0 or 1"):
        model.receive_mode()
