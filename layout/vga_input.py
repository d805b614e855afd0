# VGA input network
import klayout.db as db

from kinvec import devices, route, tech
from kinvec.cell import Group
from kinvec.primitives import guard_ring

RESISTOR_PITCH = tech.um(2.0)
MARGIN = tech.um(0.8)
# Bottom plate to the ring, and to the Metal5 pad of the top plate's via
CAP_GAP = tech.um(2.5)
VIA_GAP = tech.um(1.0)


def draw(cell, sizes):
    """Draw C1, R1, R2 and C2 of the VGA side by side, the C2/R2 side mirroring C1/R1, and join them.

    Returns a Group whose lower left corner is at the origin of CELL. IN_P and IN_N are the bottom
    plates on Metal5, VP and VN Metal4 stubs that end on the bottom edge, VBV a Metal4 stub that
    ends on the top edge, and VSS the bottom side of the resistors' ptap ring.
    """
    caps = (sizes["XC1"], sizes["XC2"])
    resistors = (sizes["XR1"], sizes["XR2"])
    if caps[0] != caps[1] or resistors[0] != resistors[1]:
        raise ValueError("C1 and C2, and R1 and R2, must each be of one size for the two sides to match")
    if caps[0].m != 1 or resistors[0].m != 1:
        raise ValueError("the input network places one capacitor and one resistor leg per side")
    part = cell.subcell(f"{cell.name}_input")

    # Place the resistors in a ptap ring, with a dummy leg at each end tied to the ring
    legs = [devices.resistor(part, size, k * RESISTOR_PITCH, 0) for k, size in enumerate(resistors)]
    dummies = [devices.resistor(part, resistors[0], k * RESISTOR_PITCH, 0) for k in (-1, 2)]
    inside = (dummies[0].bbox + dummies[1].bbox).enlarged(MARGIN, MARGIN)
    ring = guard_ring(part, inside, "p")
    middle = ring.bbox.center()
    for dummy, side in zip(dummies, ("tap_left", "tap_right")):
        band = ring.pin(side)[1]
        for _, end in dummy.terminals:
            route.hwire(part, "Metal1", end.center().x, band.center().x, end.center().y, end.height())

    # Place the capacitors on either side, centred on the ring
    width, length = tech.um(caps[0].w), tech.um(caps[0].l)
    reach = ring.bbox.width() // 2 + CAP_GAP + tech.rule("MIM.c")
    low = middle.y - length // 2
    plates = [devices.mim(part, caps[0], middle.x - reach - width, low), devices.mim(part, caps[1], middle.x + reach, low)]
    bbox = ring.bbox + plates[0].bbox + plates[1].bbox

    # Join each top plate to its resistor's lower end, through TopVia1 beside the plate and Metal5 over the ring
    pins = {}
    sides = ((plates[0], legs[0], "VP", "IN_P", 1), (plates[1], legs[1], "VN", "IN_N", -1))
    for cap, leg, net, input_net, sign in sides:
        top_plate, bottom_plate = (box for _, box in cap.terminals)
        end = leg.terminals[0][1].center()
        edge = bottom_plate.right if sign > 0 else bottom_plate.left
        x = edge + sign * (VIA_GAP + route.TOP_VIA // 2 + tech.rule("TV1.c"))
        plate_edge = top_plate.right - tech.um(1.0) if sign > 0 else top_plate.left + tech.um(1.0)
        route.hwire(part, "TopMetal1", plate_edge, x, end.y)
        route.top_via(part, x, end.y)
        route.hwire(part, "Metal5", x, end.x, end.y)
        route.via(part, end.x, end.y, "Metal1", "Metal5")

        # Bring the net down to the bottom edge on Metal4
        route.via(part, x, end.y, "Metal4", "Metal5")
        pins[net] = route.vwire(part, "Metal4", x, end.y, bbox.bottom)
        pins[input_net] = cap.terminals[1]

    # Join the upper ends to VBV and bring it up to the top edge
    uppers = [leg.terminals[1][1] for leg in legs]
    y = uppers[0].center().y
    route.hwire(part, "Metal1", uppers[0].left, uppers[1].right, y, uppers[0].height())
    route.via(part, middle.x, y, "Metal1", "Metal4")
    pins["VBV"] = route.vwire(part, "Metal4", middle.x, y, bbox.top)
    pins["VSS"] = ring.pin("tap_bottom")

    # Put the group's lower left corner at the origin
    cell.place(part, -bbox.left, -bbox.bottom)
    return Group(bbox, pins).moved(-bbox.left, -bbox.bottom)
