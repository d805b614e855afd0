# Resistor rows and MIM arrays for the structure check
from pathlib import Path

import klayout.db as db

from kinvec import Cell, route
from kinvec.devices import Size, mim, resistor
from kinvec.primitives import guard_ring
from kinvec.tech import rule, um

LEG_PITCH = um(2.0)
TRACK_PITCH = um(0.8)
TRACK_CLEAR = um(1.0)
RING_MARGIN = um(1.5)
UNIT = Size("cap_cmim", 4.0, 4.0)
UNIT_GAP = um(1.0)


def resistor_row(name, pattern, model="rppd", loose=(), rotate=False, pitch=LEG_PITCH):
    """Upright legs left to right from a pattern such as "DABBAD", in a p-tap ring.

    D is a dummy leg with both ends tied to the ring, "." an empty place, and any other letter a
    leg whose ends go to the labelled nets LETTER.bottom and LETTER.top. An end in LOOSE, given as
    (place, "bottom" or "top"), is left unconnected. ROTATE turns the whole cell by 90 degrees.
    PITCH spaces the legs, whose bodies are 0.5 um wide.
    """
    cell = Cell(name)
    size = Size(model, 0.5, 2.0)

    # place the legs and name the net of each end
    ends = {}
    for place, letter in enumerate(pattern):
        if letter == ".":
            continue
        leg = resistor(cell, size, place * pitch, 0)
        for end, (_, pad) in zip(("bottom", "top"), leg.terminals):
            if (place, end) not in loose:
                net = "tie" if letter == "D" else f"{letter}.{end}"
                ends.setdefault((end, net), []).append(pad)

    # run each net on its own Metal3 track, below the row for lower ends and above it for upper ends
    body = cell.cell.bbox()
    tracks = {}
    count = {"bottom": 0, "top": 0}
    for (end, net), pads in ends.items():
        if end == "bottom":
            y = body.bottom - TRACK_CLEAR - count[end] * TRACK_PITCH
        else:
            y = body.top + TRACK_CLEAR + count[end] * TRACK_PITCH
        count[end] += 1
        for pad in pads:
            x = pad.center().x
            route.via(cell, x, pad.center().y, "Metal1", "Metal2")
            route.vwire(cell, "Metal2", x, pad.center().y, y)
            route.via(cell, x, y, "Metal2", "Metal3")
        left = min(pad.center().x for pad in pads) - um(0.3)
        right = max(pad.center().x for pad in pads) + um(0.3)
        tracks[(end, net)] = route.hwire(cell, "Metal3", left, right, y)

    # ring the row and tie the dummy tracks to its left side
    ring = guard_ring(cell, cell.cell.bbox().enlarged(RING_MARGIN, RING_MARGIN), "p")
    ring_x = ring.pin("tap_left")[1].center().x
    for (end, net), (layer, track) in tracks.items():
        if net == "tie":
            y = track.center().y
            route.hwire(cell, "Metal3", ring_x, track.right, y)
            route.via(cell, ring_x, y, "Metal1", "Metal3")
        else:
            cell.port(net, (layer, track))

    if rotate:
        cell.cell.transform(db.Trans(db.Trans.R90))
    return cell


def mim_array(name, missing=(), loose=(), centre="apart", over_plate=False):
    """A 3 x 3 grid of cmim units in a p-tap ring, the centre one active and the ring of eight dummies tied.

    A place in MISSING is left empty, and the top plate of a dummy in LOOSE is left unconnected.
    CENTRE "apart" labels the centre's top plate TOP and its bottom plate BOT; "shorted" joins its
    top plate to its Metal5 plate through a TopVia1 beside the MIM and labels the one net SIG.
    OVER_PLATE adds TopVia1 cuts over the centre's MIM, where they join TopMetal1 to the top plate only.
    """
    cell = Cell(name)
    units = {}
    pitch = um(UNIT.w) + 2 * rule("MIM.c") + UNIT_GAP
    for column in range(3):
        for row in range(3):
            if (column, row) not in missing:
                units[column, row] = mim(cell, UNIT, column * pitch, row * pitch)

    # ring the grid
    grid = db.Box()
    for unit in units.values():
        grid += unit.bbox
    ring = guard_ring(cell, grid.enlarged(RING_MARGIN, RING_MARGIN), "p")
    bands = {side: ring.pin(f"tap_{side}")[1] for side in ("left", "right", "bottom", "top")}

    # tie both plates of every dummy outwards to the nearest side of the ring
    for (column, row), unit in units.items():
        if (column, row) == (1, 1):
            continue
        (_, top_plate), (_, bottom_plate) = unit.terminals
        centre_point = unit.body.center()
        if column != 1:
            side = "left" if column == 0 else "right"
            end = db.Point(bands[side].center().x, centre_point.y)
        else:
            side = "bottom" if row == 0 else "top"
            end = db.Point(centre_point.x, bands[side].center().y)
        route.top_via(cell, end.x, end.y, bottom="Metal1")
        for layer in ("Metal5", "TopMetal1"):
            if layer == "TopMetal1" and (column, row) in loose:
                continue
            if end.y == centre_point.y:
                route.hwire(cell, layer, centre_point.x, end.x, end.y)
            else:
                route.vwire(cell, layer, end.x, centre_point.y, end.y)

    # label or short the centre unit
    active = units.get((1, 1))
    if active is not None:
        (_, top_plate), (_, bottom_plate) = active.terminals
        body = active.body
        if centre == "shorted":
            cut = db.Box(body.left - um(0.51), body.center().y - um(0.21), body.left - um(0.09), body.center().y + um(0.21))
            cell.box("TopVia1", cut)
            cell.box("TopMetal1", db.Box(cut.left - um(0.05), cut.bottom - um(0.3), body.left + um(1.0), cut.top + um(0.3)))
            cell.port("SIG", ("TopMetal1", top_plate))
        else:
            cell.port("TOP", ("TopMetal1", top_plate))
            cell.port("BOT", ("Metal5", bottom_plate))
        if over_plate:
            middle = body.center()
            for dx in (-um(1.0), um(1.0)):
                cell.box("TopVia1", db.Box(middle.x + dx - um(0.21), middle.y - um(0.21), middle.x + dx + um(0.21), middle.y + um(0.21)))
    return cell


CASES = {
    "res_good": lambda: resistor_row("res_good", "DABBAD"),
    "res_good_rhigh": lambda: resistor_row("res_good_rhigh", "DABBAD", model="rhigh"),
    "res_no_left_dummy": lambda: resistor_row("res_no_left_dummy", "ABBAD"),
    "res_no_right_dummy": lambda: resistor_row("res_no_right_dummy", "DABBA"),
    "res_left_dummy_floating": lambda: resistor_row("res_left_dummy_floating", "DABBAD", loose={(0, "top")}),
    "res_right_dummy_floating": lambda: resistor_row("res_right_dummy_floating", "DABBAD", loose={(5, "bottom")}),
    "res_rotated_bare": lambda: resistor_row("res_rotated_bare", "DABBA", rotate=True),
    "res_gap_at_limit": lambda: resistor_row("res_gap_at_limit", "AB", pitch=um(0.5 + 3.0)),
    "res_gap_past_limit": lambda: resistor_row("res_gap_past_limit", "AB", pitch=um(0.5 + 3.005)),
    "mim_good": lambda: mim_array("mim_good"),
    "mim_edge_missing": lambda: mim_array("mim_edge_missing", missing={(0, 1)}),
    "mim_dummy_floating": lambda: mim_array("mim_dummy_floating", loose={(2, 0)}),
    "mim_shorted_centre": lambda: mim_array("mim_shorted_centre", centre="shorted"),
    "mim_over_plate": lambda: mim_array("mim_over_plate", over_plate=True),
}


# Run inside KLayout, which holds the kit's PCells, as klayout -zz -r THIS -rd folder=OUT
if __name__ == "__main__":
    for case, draw in CASES.items():
        path = Path(folder) / f"{case}.gds"  # noqa: F821 (set by klayout -rd)
        print(f"drawing {path}", flush=True)
        draw().write(str(path))
