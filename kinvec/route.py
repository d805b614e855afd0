# Wires, vias and straps
import klayout.db as db

from kinvec import tech

VIA = tech.um(0.19)
VIA_SPACE = tech.um(0.23)
# Metal pad around a via: covers the enclosure and end-of-line rules on every side
PAD = tech.um(0.05)
MIDDLE_PAD = tech.um(0.5)
WIRE = {"Metal1": tech.um(0.26), "Metal2": tech.um(0.26), "Metal3": tech.um(0.30), "Metal4": tech.um(0.30), "Metal5": tech.um(0.30),
        "TopMetal1": tech.rule("TM1.a")}
TOP_VIA = tech.rule("TV1.a")


def _span(bottom, top):
    order = tech.METALS
    low, high = order.index(bottom), order.index(top)
    if low > high:
        low, high = high, low
    return order[low:high + 1]


def via(cell, x, y, bottom, top, columns=1, rows=1, upright=False):
    """A via stack centred at (x, y) from metal BOTTOM to metal TOP; returns the top metal's pad.

    The pads of the metals between are stretched to the minimum area across, or with UPRIGHT
    along y, where neighbours stand close on either side.
    """
    metals = _span(bottom, top)
    pitch = VIA + VIA_SPACE
    width = columns * VIA + (columns - 1) * (pitch - VIA)
    height = rows * VIA + (rows - 1) * (pitch - VIA)
    left, low = x - width // 2, y - height // 2
    pad = db.Box(left - PAD, low - PAD, left + width + PAD, low + height + PAD)
    for metal in metals:
        cell.box(metal, pad)
    # Stretch pads that no wire joins to the minimum metal area (M2.d)
    for metal in metals[1:-1]:
        if upright:
            cell.box(metal, pad.enlarged(0, max(0, (MIDDLE_PAD - pad.height()) // 2)))
        else:
            cell.box(metal, pad.enlarged(max(0, (MIDDLE_PAD - pad.width()) // 2), 0))
    for lower, upper in zip(metals, metals[1:]):
        cut = tech.VIAS[(lower, upper)]
        for column in range(columns):
            for row in range(rows):
                x0, y0 = left + column * pitch, low + row * pitch
                cell.box(cut, db.Box(x0, y0, x0 + VIA, y0 + VIA))
    return (metals[-1], pad)


def top_via(cell, x, y, bottom="Metal5"):
    """A TopVia1 centred at (x, y) on a stack from metal BOTTOM; returns the TopMetal1 pad.

    The pad is TopMetal1's minimum width square, wider than its enclosure of the via needs.
    """
    if bottom != "Metal5":
        via(cell, x, y, bottom, "Metal5")
    cut = db.Box(x - TOP_VIA // 2, y - TOP_VIA // 2, x + TOP_VIA - TOP_VIA // 2, y + TOP_VIA - TOP_VIA // 2)
    cell.box("TopVia1", cut)
    cell.box("Metal5", cut.enlarged(tech.rule("TV1.c"), tech.rule("TV1.c")))
    reach = max(tech.rule("TV1.d"), (tech.rule("TM1.a") - TOP_VIA) // 2)
    pad = cut.enlarged(reach, reach)
    cell.box("TopMetal1", pad)
    return ("TopMetal1", pad)


def hwire(cell, layer, x1, x2, y, width=None):
    width = width or WIRE[layer]
    box = db.Box(min(x1, x2), y - width // 2, max(x1, x2), y + width - width // 2)
    cell.box(layer, box)
    return (layer, box)


def vwire(cell, layer, x, y1, y2, width=None):
    width = width or WIRE[layer]
    box = db.Box(x - width // 2, min(y1, y2), x + width - width // 2, max(y1, y2))
    cell.box(layer, box)
    return (layer, box)


def strap(cell, layer, boxes, reach=None, height=None):
    """A bar on LAYER along the top edges of BOXES, stretched to x=REACH if given."""
    height = height or WIRE[layer]
    xs = [box.left for box in boxes] + [box.right for box in boxes] + ([reach] if reach is not None else [])
    low = max(box.top for box in boxes)
    bar = db.Box(min(xs), low, max(xs), low + height)
    cell.box(layer, bar)
    return (layer, bar)


def label(cell, name, pin):
    """Mark a port: a pin shape over the metal and its name as a text on the same pin layer."""
    layer, box = pin
    cell.box(layer + ".pin", box)
    centre = box.center()
    cell.shapes(layer + ".pin").insert(db.Text(name, db.Trans(centre.x, centre.y)))
