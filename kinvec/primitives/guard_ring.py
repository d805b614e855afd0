# Closed tap ring
import klayout.db as db

from kinvec import route, tech
from kinvec.cell import Group

BAND = tech.um(0.6)
# A bar is as wide as one contact and the diffusion's enclosure of it on both sides
BAR = tech.rule("Cnt.a") + 2 * tech.rule("Cnt.c")
# The gap a bar leaves at a side of the ring that it does not join
OPEN_END = tech.um(1.0)
CONTACT = tech.rule("Cnt.a")
CONTACT_PITCH = tech.um(0.5)
IMPLANT = tech.um(0.1)
WELL = tech.um(0.4)


def _contacts(cell, band):
    """A row of contacts along a band, centred across it, spread evenly along it."""
    horizontal = band.width() >= band.height()
    length = band.width() if horizontal else band.height()
    count = max(1, (length - 2 * tech.um(0.12) - CONTACT) // CONTACT_PITCH + 1)
    used = (count - 1) * CONTACT_PITCH + CONTACT
    grid = tech.um(tech.GRID)
    start = (length - used) // 2 // grid * grid
    centre = band.center()
    for i in range(count):
        offset = start + i * CONTACT_PITCH
        if horizontal:
            x0, y0 = band.left + offset, centre.y - CONTACT // 2
        else:
            x0, y0 = centre.x - CONTACT // 2, band.bottom + offset
        cell.box("Cont", db.Box(x0, y0, x0 + CONTACT, y0 + CONTACT))


def guard_ring(cell, around, tap="p", band=BAND):
    """A closed ptap (tap='p') or ntap (tap='n') ring whose hole is the box AROUND."""
    if tap not in ("p", "n"):
        raise ValueError(f"tap must be 'p' or 'n', not '{tap}'")

    outer = around.enlarged(band, band)
    bands = {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, around.bottom),
        "top": db.Box(outer.left, around.top, outer.right, outer.top),
        "left": db.Box(outer.left, around.bottom, around.left, around.top),
        "right": db.Box(around.right, around.bottom, outer.right, around.top),
    }

    # Draw the diffusion and metal rings
    ring = db.Region(outer) - db.Region(around)
    cell.shapes("Activ").insert(ring)
    cell.shapes("Metal1").insert(ring)
    # Leave the corners bare, so that rings which share a side or a corner never bring two contact grids together
    for side in ("bottom", "top"):
        inner = db.Box(around.left, bands[side].bottom, around.right, bands[side].top)
        _contacts(cell, inner.enlarged(-tech.um(0.3), 0))
    for side in ("left", "right"):
        _contacts(cell, bands[side].enlarged(0, -tech.um(0.3)))

    # Add the implant or the well
    if tap == "p":
        implant = db.Region(outer.enlarged(IMPLANT, IMPLANT)) - db.Region(around.enlarged(-IMPLANT, -IMPLANT))
        cell.shapes("pSD").insert(implant)
    else:
        cell.box("NWell", outer.enlarged(WELL, WELL))

    pins = {f"tap_{side}": ("Metal1", box) for side, box in bands.items()}
    pins["tap"] = pins["tap_left"]
    return Group(outer, pins)


def tap_bar(cell, ring, y, tap="p", width=BAR, sides=("left", "right")):
    """A tap bar across the hole of RING at height Y, joined in diffusion and Metal1 to the ring's
    SIDES ("left", "right" or both) and stopping OPEN_END short of a side it does not join, with
    contacts along it; TAP must be the ring's. It brings a tie to devices in the middle of a ring too
    wide for its sides to reach. Returns the bar's Metal1 pin."""
    if tap not in ("p", "n"):
        raise ValueError(f"tap must be 'p' or 'n', not '{tap}'")
    if not sides or set(sides) - {"left", "right"}:
        raise ValueError(f"sides must name 'left', 'right' or both, not {sides!r}")
    left, right = ring.pin("tap_left")[1], ring.pin("tap_right")[1]
    start = left.right if "left" in sides else left.right + OPEN_END
    end = right.left if "right" in sides else right.left - OPEN_END
    bar = db.Box(start, y - width // 2, end, y + width - width // 2)
    if bar.bottom < left.bottom or bar.top > left.top:
        raise ValueError("the tap bar must lie between the ring's bottom and top sides")
    cell.box("Activ", bar)
    cell.box("Metal1", bar)
    _contacts(cell, bar.enlarged(-tech.um(0.3), 0))
    # The ring's well already covers an n-tap bar; a p-tap bar takes the implant, which meets the ring's
    if tap == "p":
        cell.box("pSD", bar.enlarged(IMPLANT, IMPLANT))
    return ("Metal1", bar)


def tie(cell, ring, track):
    """Join a Metal3 track to the ring's left side with a via stack."""
    layer, box = track
    x = ring.pin("tap_left")[1].center().x
    route.hwire(cell, layer, x, box.left, box.center().y)
    route.via(cell, x, box.center().y, "Metal1", layer)
