# Guard ring primitive: the tap bar across a ring
import klayout.db as db
import pytest

from kinvec import Cell
from kinvec.checks import latchup
from kinvec.primitives.guard_ring import BAR, OPEN_END, guard_ring, tap_bar
from kinvec.tech import um


def region(cell, layer):
    return db.Region(cell.shapes(layer)).merged()


def ring_with_bar(tap="p", y=25.0, sides=("left", "right")):
    top = Cell("top")
    ring = guard_ring(top, db.Box(0, 0, um(50.0), um(50.0)), tap)
    pin = tap_bar(top, ring, um(y), tap, sides=sides)
    return top, ring, pin


def test_bar_joins_both_sides():
    top, ring, (layer, bar) = ring_with_bar()
    assert layer == "Metal1"
    assert bar.height() == BAR == um(0.30)
    assert (bar.left, bar.right) == (ring.pin("tap_left")[1].right, ring.pin("tap_right")[1].left)
    # the ring and the bar are one piece of diffusion, of Metal1 and of implant
    for layer in ("Activ", "Metal1", "pSD"):
        assert region(top, layer).count() == 1
    # contacts at 0.5 um along the 50 um hole less 0.3 um at each end: (49.4 - 2 * 0.12 - 0.16) / 0.5 + 1
    contacts = [box for box in region(top, "Cont").each() if bar.contains(box.bbox().center())]
    assert len(contacts) == 99


# A bar joined to one side stops 1 um short of the other, in both orders
@pytest.mark.parametrize("side, other", [("left", "right"), ("right", "left")])
def test_bar_joined_to_one_side(side, other):
    top, ring, (_, bar) = ring_with_bar(sides=(side,))
    joined, open_side = ring.pin(f"tap_{side}")[1], ring.pin(f"tap_{other}")[1]
    assert OPEN_END == um(1.0)
    if side == "left":
        assert (bar.left, bar.right) == (joined.right, open_side.left - OPEN_END)
    else:
        assert (bar.left, bar.right) == (open_side.right + OPEN_END, joined.left)
    # the ring and the bar are still one piece of diffusion and of Metal1
    for layer in ("Activ", "Metal1"):
        assert region(top, layer).count() == 1


def test_n_bar_takes_no_implant():
    top, _, _ = ring_with_bar("n")
    assert region(top, "pSD").is_empty()


def test_bar_refuses_another_tap_and_a_place_outside_the_ring():
    top = Cell("top")
    ring = guard_ring(top, db.Box(0, 0, um(50.0), um(50.0)), "p")
    with pytest.raises(ValueError, match="tap must be"):
        tap_bar(top, ring, um(25.0), "x")
    with pytest.raises(ValueError, match="between the ring's bottom and top"):
        tap_bar(top, ring, um(49.9), "p")
    for sides in ((), ("top",), "left"):
        with pytest.raises(ValueError, match="sides must name"):
            tap_bar(top, ring, um(25.0), "p", sides=sides)


# A 50 um ring leaves its middle 25 um from every side; the bar across it brings a 1 um strip there
# within 1.35 um of a tie, and without it the strip is beyond the kit's 20 um
@pytest.mark.parametrize("bar, count", [(True, 0), (False, 1)])
def test_bar_reaches_the_middle(tmp_path, bar, count):
    top = Cell("top")
    ring = guard_ring(top, db.Box(0, 0, um(50.0), um(50.0)), "p")
    if bar:
        tap_bar(top, ring, um(25.0))
    top.box("Activ", db.Box(um(20.0), um(23.5), um(30.0), um(24.5)))
    path = tmp_path / "ring.gds"
    top.write(str(path))
    assert len(latchup.check(path)) == count
