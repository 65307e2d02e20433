# ------------------------------------------------------------------------------
# test_devices.py    MOS look-up by terminal nets
# ------------------------------------------------------------------------------

import pytest

from lna.devices import NetlistError, find, find_in_file

SCHEMATIC = """* core
.subckt other a b
XM1 a b vss vss sg13_lv_nmos w=1u l=1u ng=1
.ends other
.subckt lna_core d g1 g3 s vdd vss
XM1 x g1 s vss sg13_lv_nmos w=48u l=0.15u ng=24
XM2 d vcas x vss sg13_lv_nmos w=1536u l=0.13u ng=192
XM3 x g3 s vss sg13_lv_nmos w=96u l=0.13u ng=24
XMP vcas pc vdd vdd sg13_lv_pmos w=24u l=0.5u ng=6
.ends lna_core
"""

# extracted form: renamed, continuation lines, parallel pieces, swapped ends
EXTRACTED = """* extracted
.subckt lna_core d g1 g3 s vdd vss
X0 s g1 x vss sg13_lv_nmos
+ w=24u l=0.15u ng=12
X1 x g1 s vss sg13_lv_nmos w=24u l=0.15u ng=12
X2 d vcas x vss sg13_lv_nmos w=1536u l=0.13u ng=192
C0 x vss 10f
.ends
"""


def test_schematic_names():
    assert find(SCHEMATIC, "lna_core", "sg13_lv_nmos", "x", "g1", "s") == ["XM1"]
    assert find(SCHEMATIC, "lna_core", "sg13_lv_nmos", "d", "vcas", "x") == ["XM2"]


def test_extracted_pieces_and_continuations():
    assert find(EXTRACTED, "lna_core", "sg13_lv_nmos", "x", "g1", "s") == ["X0", "X1"]


def test_gate_and_model_must_match():
    with pytest.raises(NetlistError):
        find(SCHEMATIC, "lna_core", "sg13_lv_nmos", "x", "g3", "d")
    with pytest.raises(NetlistError):
        find(SCHEMATIC, "lna_core", "sg13_lv_pmos", "x", "g1", "s")


def test_other_subckt_not_searched():
    assert find(SCHEMATIC, "other", "sg13_lv_nmos", "a", "b", "vss") == ["XM1"]
    with pytest.raises(NetlistError):
        find(SCHEMATIC, "other", "sg13_lv_nmos", "x", "g1", "s")


def test_missing_or_truncated_netlist(tmp_path):
    with pytest.raises(NetlistError):
        find_in_file(tmp_path / "none.spice", "lna_core", "sg13_lv_nmos", "x", "g1", "s")
    cut = tmp_path / "cut.spice"
    cut.write_text(SCHEMATIC.split(".ends lna_core")[0])
    with pytest.raises(NetlistError):
        find_in_file(cut, "lna_core", "sg13_lv_nmos", "x", "g1", "s")
