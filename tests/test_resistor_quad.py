# Resistor quad primitive and the filter's floor plan
import klayout.db as db
import pytest

from kinvec import Cell
from kinvec.devices import Size
from kinvec.primitives.resistor_quad import centroid_offset, resistor_quad
from kinvec.tech import LAYERS
from layout import ppf

LEG = Size("rppd", 1.0, 6.7, 1, 4)


@pytest.mark.parametrize("rows", [("AA", "AA"), ("AB", "BA"), ("BA", "AB")])
def test_symmetric_maps_have_no_offset(rows):
    assert centroid_offset(rows) == pytest.approx(0.0)


@pytest.mark.parametrize("rows", [("AB", "AB"), ("BA", "BA")])
def test_column_split_is_half_a_pitch_off(rows):
    # A sits in one column and B in the other, each half a pitch from the middle
    assert centroid_offset(rows) == pytest.approx(0.5)


@pytest.mark.parametrize("rows", [("AB", "A"), ()], ids=["ragged", "empty"])
def test_bad_map_fails(rows):
    with pytest.raises(ValueError):
        centroid_offset(rows)


@pytest.mark.parametrize("rows", [("AA", "BB"), ("AB", "AB"), ("AAB", "ABB")])
def test_quad_refuses_an_offset_map(rows):
    with pytest.raises(ValueError, match="not common-centroid"):
        resistor_quad(Cell("quad"), LEG, {"A": ("A", "X"), "B": ("B", "X")}, pattern=rows)


# A column that holds A below and B above would drop both legs' inner ends to the tracks between the
# rows at one x, and the two drops would short OUT_P to OUT_N
@pytest.mark.parametrize("rows", [("ABBA", "BAAB"), ("BAAB", "ABBA")])
def test_quad_refuses_two_roles_in_a_column(rows):
    with pytest.raises(ValueError, match="would join"):
        resistor_quad(Cell("quad"), LEG, {"A": ("VDD", "OUT_P"), "B": ("VDD", "OUT_N")}, pattern=rows)


def test_quad_refuses_three_rows():
    with pytest.raises(ValueError, match="two rows"):
        resistor_quad(Cell("quad"), LEG, {"A": ("A", "B")}, pattern=("AA", "AA", "AA"))


def test_capacitor_map_is_common_centroid_and_mirrored():
    rows = ppf.CAPACITORS
    assert centroid_offset(rows) == pytest.approx(0.0)
    for row in rows:
        assert sorted(row) == ["A", "B", "C", "D"]
    vertical = str.maketrans("ABCD", "BADC")
    horizontal = str.maketrans("ABCD", "CDAB")
    assert [row[::-1].translate(vertical) for row in rows] == rows
    assert [row.translate(horizontal) for row in rows[::-1]] == rows


def legs(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    index = layout.find_layer(*LAYERS["PolyRes"])
    return [polygon.bbox() for polygon in db.Region(top.begin_shapes_rec(index)).merged().each()], top.bbox()


def test_built_quad_is_symmetric_about_its_centre(clean_build):
    boxes, bbox = legs(clean_build / "resistor_quad.gds")
    centre = bbox.center()
    print(f"{len(boxes)} legs in a {bbox.width() / 1000:.2f} x {bbox.height() / 1000:.2f} um cell")
    assert len(boxes) == 8
    turned = {box.transformed(db.Trans(2, False, 2 * centre.x, 2 * centre.y)) for box in boxes}
    assert turned == set(boxes)


def test_built_filter_has_its_legs_in_four_mirrored_branches(clean_build):
    boxes, bbox = legs(clean_build / "ppf.gds")
    # per branch two rows of 4 + 2 R1 half legs, 7 + 2 tuning legs and 3 + 2 gate resistors; two bias
    # rows of 1 + 2 legs, left of the static columns
    print(f"{len(boxes)} resistor legs")
    assert len(boxes) == 4 * 26 + 6
    branch_legs = {box for box in boxes if box.center().x > -44000}
    assert len(branch_legs) == 4 * 26
    assert {box.transformed(db.Trans(2, True, 0, 0)) for box in branch_legs} == branch_legs
    assert {box.transformed(db.Trans(0, True, 0, 0)) for box in branch_legs} == branch_legs
