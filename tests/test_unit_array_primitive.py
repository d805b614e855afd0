# Unit array primitive: map, placement, centroids and buses
import math

import klayout.db as db
import pytest

from kinvec import Cell
from kinvec.primitives.unit_array import BUS_SPACE, Unit, parse_map, route_buses, unit_array
from kinvec.tech import um

VGA_MAP = ["2332", "3103", "3X13", "2332"]
# The map of the VGA as now drawn, two rows of eight
VGA_ROWS = ["33201233", "3321X233"]


def fake_unit(width=16.0, height=20.0, band=0.6):
    """A unit with one Metal3 track per port over a Metal1 band on its left side."""
    top = Cell("top")
    part = top.subcell("unit")
    ports, ties = {}, {}
    left = part.box("Metal1", db.Box(0, 0, um(band), um(height)))
    for k, port in enumerate(("IN", "OUT")):
        y = um(4.0 + 8.0 * k)
        ports[port] = ("Metal3", part.box("Metal3", db.Box(um(1.5), y - um(0.15), um(width - 1.5), y + um(0.15))))
        ties[port] = ("Metal1", left)
    part.box("Metal1", db.Box(um(width - band), 0, um(width), um(height)))
    unit = Unit(part, db.Box(0, 0, um(width), um(height)), ports, ties, overlap=um(band),
                stubs={"IN": um(6.0), "OUT": um(10.0)})
    return top, unit


def test_map_rows_count_from_the_bottom():
    roles = parse_map(["AB", "CD"])
    assert roles == {(1, 0): "A", (1, 1): "B", (0, 0): "C", (0, 1): "D"}


@pytest.mark.parametrize("pattern", [["AB", "C"], [], ["A.", "BA"]], ids=["ragged", "empty", "dummy mark"])
def test_bad_map_fails(pattern):
    with pytest.raises(ValueError):
        parse_map(pattern)


def test_dummy_ring_around_the_map():
    top, unit = fake_unit()
    array = unit_array(top, unit, VGA_MAP)
    dummies = [each for each in array.units if each.dummy]
    print(f"{len(array.units)} places, {len(dummies)} dummies")
    assert len(array.units) == 36 and len(dummies) == 20
    assert {(each.row, each.column) for each in dummies} == {
        (row, column) for row in range(6) for column in range(6) if row in (0, 5) or column in (0, 5)}
    assert array.pitch == (um(15.4), um(19.4))


# The 4 x 4 map of the first VGA layout, and the two rows of eight, mirrored, of the present one
@pytest.mark.parametrize("pattern, size, overlaps, flips, pitch", [
    (VGA_MAP, (16.52, 33.82), (0.6, None), (), (15.92, 33.22)),
    (VGA_ROWS, (5.46, 20.0), (0.38, -8.0), (1, 3), (5.08, 28.0)),
], ids=["4 x 4", "2 x 8"])
def test_centroid_errors_against_the_closed_form(pattern, size, overlaps, flips, pitch):
    top, unit = fake_unit(width=size[0], height=size[1])
    unit.overlap = um(overlaps[0])
    unit.overlap_y = None if overlaps[1] is None else um(overlaps[1])
    array = unit_array(top, unit, pattern, flips=flips)
    errors = array.centroid_errors()
    # bit 0 and X sit half a pitch off the middle each way
    expected = math.hypot(pitch[0] / 2, pitch[1] / 2)
    print(f"pitch {array.pitch}, bit 0 {errors['0']:.4f} um, closed form {expected:.4f} um")
    assert array.pitch == (um(pitch[0]), um(pitch[1]))
    assert errors["0"] == pytest.approx(expected, abs=1e-3)
    assert errors["X"] == pytest.approx(expected, abs=1e-3)
    for bit in "123":
        assert errors[bit] == pytest.approx(0, abs=1e-9)


def test_flipped_rows_keep_their_places_and_mirror():
    top, unit = fake_unit(width=16.0, height=20.0)
    plain = unit_array(top, unit, ["AB", "BA"])
    top2, unit2 = fake_unit(width=16.0, height=20.0)
    flipped = unit_array(top2, unit2, ["AB", "BA"], flips=(1, 3))
    for one, other in zip(plain.units, flipped.units):
        assert one.bbox == other.bbox
        assert other.shift.is_mirror() == (other.row in (1, 3))
    # the IN track, 4 um above the bottom of the unit, lies 4 um below the top in a flipped row
    track = unit2.ports["IN"][1]
    row_one = next(each for each in flipped.units if each.row == 1)
    moved = track.transformed(row_one.shift)
    print(f"row 1 spans {row_one.bbox.bottom}..{row_one.bbox.top}, its IN track {moved.bottom}..{moved.top}")
    assert row_one.bbox.top - moved.center().y == um(4.0)


def test_flip_of_a_row_outside_the_array_fails():
    top, unit = fake_unit()
    with pytest.raises(ValueError, match="to flip"):
        unit_array(top, unit, ["AB", "BA"], flips=(4,))


def test_overlap_that_leaves_no_pitch_fails():
    top, unit = fake_unit(width=16.0, height=20.0)
    unit.overlap_y = um(20.0)
    with pytest.raises(ValueError, match="pitch"):
        unit_array(top, unit, ["AB", "BA"])


def test_own_tie_draws_every_dummy_and_no_active_unit():
    top, unit = fake_unit()
    tied = []
    unit.tie = lambda cell, shift, ports: tied.append((shift.disp.x, shift.disp.y, ports))
    array = unit_array(top, unit, ["AB", "BA"])
    dummies = [(each.shift.disp.x, each.shift.disp.y, None) for each in array.units if each.dummy]
    assert len(dummies) == 12 and sorted(tied) == sorted(dummies)


def test_diagonal_map_is_centred():
    top, unit = fake_unit()
    errors = unit_array(top, unit, ["AB", "BA"]).centroid_errors()
    assert errors == {"A": pytest.approx(0, abs=1e-9), "B": pytest.approx(0, abs=1e-9)}


def routed(buses, widths=None):
    top, unit = fake_unit()
    array = unit_array(top, unit, ["AB", "BA"])
    nets = {"A": {"IN": "IN_A", "OUT": "OUT"}, "B": {"IN": "IN_B", "OUT": "OUT"}}
    sides = {"IN_A": "left", "IN_B": "left", "OUT": "right"}
    return route_buses(top, array, unit, nets, sides, buses, widths)


def test_buses_at_given_heights():
    spines = routed({"IN_A": um(3.0), "IN_B": um(6.0), "OUT": um(12.0)})
    assert sorted(spines) == ["IN_A", "IN_B", "OUT"]
    assert spines["IN_A"][1].right < spines["OUT"][1].left


@pytest.mark.parametrize("first, second", [(3.0, 3.0 + 0.3 + BUS_SPACE / 1000 - 0.005), (3.0 + 0.3 + BUS_SPACE / 1000 - 0.005, 3.0)],
                         ids=["rising", "falling"])
def test_buses_just_too_close_fail(first, second):
    with pytest.raises(ValueError, match="closer"):
        routed({"IN_A": um(first), "IN_B": um(second), "OUT": um(12.0)})


def test_buses_just_apart_pass():
    routed({"IN_A": um(3.0), "IN_B": um(3.0 + 0.3 + BUS_SPACE / 1000), "OUT": um(12.0)})


def test_bus_outside_the_unit_fails():
    with pytest.raises(ValueError, match="does not fit"):
        routed({"IN_A": um(3.0), "IN_B": um(6.0), "OUT": um(19.9)})


def test_bus_for_an_unknown_net_fails():
    with pytest.raises(ValueError, match="different nets"):
        routed({"IN_A": um(3.0), "IN_B": um(6.0), "OUTX": um(12.0)})
