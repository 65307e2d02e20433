# ------------------------------------------------------------------------------
# test_rules.py    LU.b and wide-metal spacing on drawn layouts
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout.rules import WIDE_RULES, RulesError, layer_table, measure

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"
CLEAN  = dict.fromkeys(["lu_b_uncovered"] + [rule[0] for rule in WIDE_RULES], 0)

TIMEOUT_S = 60


def expect(**counts):
    return dict(CLEAN, **counts)


@pytest.fixture(scope="session")
def table():
    return layer_table()


@pytest.fixture
def draw(tmp_path, table):
    """Write boxes in um, by kit layer name, into one top cell of a fresh GDS."""
    def write(shapes, name="case.gds"):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("TOP")
        for layer, boxes in shapes.items():
            index = layout.layer(*table[layer])
            for box in boxes:
                top.shapes(index).insert(db.DBox(*box))
        path = tmp_path / name
        layout.write(str(path))
        return path
    return write


@pytest.fixture
def count(draw):
    def run(shapes):
        return {name: len(items) for name, items in measure(draw(shapes)).items()}
    return run


def lines(width, space, length=5.0, other_width=0.2, other_length=None):
    """A line of width along x and a second one above it at space."""
    other_length = length if other_length is None else other_length
    return [(0, 0, length, width),
            (0, width + space, other_length, width + space + other_width)]


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

TIE = (0, 0, 1, 4)


def tie_and_nplus(far_edge, **extra):
    shapes = {"Activ.drawing": [TIE, (3, 1, 1 + far_edge, 3)],
              "pSD.drawing":   [(-0.2, -0.2, 1.2, 4.2)]}
    shapes.update(extra)
    return shapes


@pytest.mark.parametrize("far_edge, untied", [(19.995, 0), (20.005, 1)])
def test_nplus_reach(count, far_edge, untied):
    assert count(tie_and_nplus(far_edge)) == expect(lu_b_uncovered=untied)


@pytest.mark.parametrize("dx, dy, untied",
                         [(14.1, 14.1, 0), (14.2, 14.2, 1), (15.99, 11.99, 0), (16.01, 12.01, 1)])
def test_reach_is_round(count, dx, dy, untied):
    # far corner of the N+ at 19.94, 20.08, 19.99 and 20.02 um from the tie's corner
    corner = 1 + dx, 4 + dy
    shapes = {"Activ.drawing": [TIE, (corner[0] - 0.2, corner[1] - 0.2, *corner)],
              "pSD.drawing":   [TIE]}
    assert count(shapes) == expect(lu_b_uncovered=untied)


def test_no_tie(count):
    assert count({"Activ.drawing": [(0, 0, 2, 2)]}) == expect(lu_b_uncovered=1)


def test_pplus_in_nwell_is_no_tie(count):
    shapes = tie_and_nplus(10, **{"NWell.drawing": [(-0.5, -0.5, 1.5, 4.5)]})
    assert count(shapes) == expect(lu_b_uncovered=1)


@pytest.mark.parametrize("well", ["NWell.drawing", "PWell.block"])
def test_nplus_outside_pwell_is_skipped(count, well):
    shapes = {"Activ.drawing": [(0, 0, 2, 2)], well: [(-1, -1, 3, 3)]}
    assert count(shapes) == CLEAN


def test_pwell_drawing_inside_nwell(count):
    shapes = {"Activ.drawing": [(0, 0, 2, 2)],
              "NWell.drawing": [(-5, -5, 10, 10)],
              "PWell.drawing": [(-1, -1, 3, 3)]}
    assert count(shapes) == expect(lu_b_uncovered=1)


# ------------------------------------------------------------------------------
# Metal1, 0.22 um beside lines wider than 0.3 um
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("space, marks", [(0.225, 0), (0.22, 0), (0.215, 1)])
def test_metal1_wide_beside_narrow(count, space, marks):
    shapes = {"Metal1.drawing": lines(0.5, space)}
    assert count(shapes) == expect(metal1_wide_space=marks)


def test_metal1_two_wide_lines(count):
    shapes = {"Metal1.drawing": lines(0.5, 0.215, other_width=0.5)}
    assert count(shapes) == expect(metal1_wide_space=1)


@pytest.mark.parametrize("width, marks", [(0.295, 0), (0.30, 0), (0.305, 1)])
def test_metal1_width_threshold(count, width, marks):
    shapes = {"Metal1.drawing": lines(width, 0.2)}
    assert count(shapes) == expect(metal1_wide_space=marks)


@pytest.mark.parametrize("run, marks", [(0.5, 0), (1.0, 0), (1.05, 1)])
def test_metal1_run(count, run, marks):
    shapes = {"Metal1.drawing": lines(0.5, 0.2, other_length=run)}
    assert count(shapes) == expect(metal1_wide_space=marks)


def test_metal1_short_wide_part(count):
    # a 0.8 um long widening of a 0.25 um line beside a long neighbour
    shapes = {"Metal1.drawing": [(0, 0, 5, 0.25), (2, 0, 2.8, 0.5), (0, -0.45, 5, -0.2)]}
    assert count(shapes) == CLEAN


def test_metal1_notch_in_wide_shape(count):
    shapes = {"Metal1.drawing": [(0, 0, 0.5, 5), (0.7, 0, 1.2, 5), (0, 0, 1.2, 0.5)]}
    assert count(shapes) == expect(metal1_wide_space=1)


def test_metal1_notch_beside_narrow_finger(count):
    shapes = {"Metal1.drawing": [(0, 0, 5, 1), (2, 1, 2.2, 1.4), (2, 1.2, 4.5, 1.4)]}
    assert count(shapes) == expect(metal1_wide_space=1)


# ------------------------------------------------------------------------------
# Metal2 to Metal5, 0.24 um beside lines wider than 0.39 um
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("metal", [2, 3, 4, 5])
@pytest.mark.parametrize("width, space, marks",
                         [(0.4, 0.245, 0), (0.4, 0.235, 1), (0.39, 0.22, 0)])
def test_upper_metal_wide(count, metal, width, space, marks):
    shapes = {f"Metal{metal}.drawing": lines(width, space)}
    assert count(shapes) == expect(**{f"metal{metal}_wide_space": marks})


def test_metal2_short_run(count):
    shapes = {"Metal2.drawing": lines(0.4, 0.22, other_length=1.0)}
    assert count(shapes) == CLEAN


# ------------------------------------------------------------------------------
# Metal1 to Metal5, 0.6 um where width and run pass 10 um
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("metal", [1, 3, 5])
@pytest.mark.parametrize("width, run, space, marks",
                         [(12, 20, 0.605, 0), (12, 20, 0.595, 1),
                          (12, 10, 0.595, 0), (10, 20, 0.595, 0)])
def test_10um(count, metal, width, run, space, marks):
    shapes = {f"Metal{metal}.drawing": lines(width, space, length=20,
                                               other_width=width, other_length=run)}
    assert count(shapes) == expect(metal_10um_space=marks)


@pytest.mark.parametrize("run, length, marks", [(20, 10, 0), (20, 10.5, 2), (30, 2, 2)])
def test_10um_gap_blocked_by_narrow_line(count, run, length, marks):
    # a 0.16 um line at 0.18 um from both blocks the gap over its own length
    start = (run - length) / 2
    shapes = {"Metal1.drawing": [(0, 0, run, 12), (0, 12.52, run, 24.52),
                                 (start, 12.18, start + length, 12.34)]}
    assert count(shapes) == expect(metal1_wide_space=2, metal_10um_space=marks)


# ------------------------------------------------------------------------------
# TopMetal2, 5 um beside lines wider than 5 um
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("width, run, space, marks",
                         [(6, 60, 5.005, 0), (6, 60, 4.995, 1),
                          (6, 50, 4.995, 0), (5, 60, 4.995, 0)])
def test_topmetal2(count, width, run, space, marks):
    shapes = {"TopMetal2.drawing": lines(width, space, length=60,
                                         other_width=2, other_length=run)}
    assert count(shapes) == expect(topmetal2_wide_space=marks)


def test_topmetal2_inside_inductor(count):
    shapes = {"TopMetal2.drawing": lines(6, 4.0, length=60, other_width=6),
              "IND.drawing":       [(-5, -5, 65, 25)]}
    assert count(shapes) == CLEAN


# ------------------------------------------------------------------------------
# Inputs that cannot be measured
# ------------------------------------------------------------------------------

def test_missing_gds(tmp_path):
    with pytest.raises(RulesError, match="no such file"):
        measure(tmp_path / "absent.gds")


def test_gds_without_cells(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    with pytest.raises(RulesError, match="no top cell"):
        measure(path)


def test_unreadable_gds(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("not a layout\n")
    with pytest.raises(RulesError, match="cannot be read"):
        measure(path)


def test_several_top_cells(tmp_path):
    layout = db.Layout()
    for name in ("A", "B"):
        layout.create_cell(name)
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(RulesError, match="pick one with --top"):
        measure(path)
    assert set(measure(path, top="B")) == set(CLEAN)


def test_missing_layer_table(draw, tmp_path):
    with pytest.raises(RulesError, match="layer table .* is missing"):
        measure(draw({}), layers=tmp_path / "absent.lyp")


def test_no_kit(draw, monkeypatch):
    path = draw({})
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RulesError, match="PDK_ROOT"):
        measure(path)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def command(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=TIMEOUT_S)


def test_command_clean(draw):
    result = command(draw(tie_and_nplus(10)))
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[:-1] == [f"{name} = 0" for name in CLEAN]


def test_command_marks(draw):
    result = command(draw({"Metal2.drawing": lines(0.4, 0.2)}))
    assert result.returncode == 1, result.stderr
    assert "metal2_wide_space = 1\n" in result.stdout
    assert "metal1_wide_space = 0\n" in result.stdout


def test_command_error(tmp_path):
    result = command(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such file" in result.stderr and result.stdout == ""
