# Synthetic unit arrays for the structure check
import klayout.db as db

from tests.cases.structure_cases import TRACK_WIDTH, VIA, Row, Sketch, draw_ring, draw_row

GAP = 0.5


def draw_unit(sketch):
    """One NMOS finger with end dummies in a p-tap ring, drawn into a child cell; returns the cell, tracks and ring x."""
    parent = sketch.cell
    sketch.cell = sketch.layout.create_cell("unit")
    drawn = draw_row(sketch, Row("DAD"), 0.0, 0.0)
    ring_x = draw_ring(sketch, drawn.box, "p")
    track_y, start = drawn.tie
    sketch.rect("Metal2", ring_x - 0.15, track_y - TRACK_WIDTH / 2, start, track_y + TRACK_WIDTH / 2)
    sketch.square("Via1", ring_x, track_y, VIA)
    unit = sketch.cell
    sketch.cell = parent

    # the device's own tracks, as the row drew them
    metal2 = sketch.layout.layer(10, 0)
    tracks = sorted((shape.bbox().to_dtype(sketch.layout.dbu) for shape in unit.shapes(metal2).each()),
                    key=lambda box: box.bottom)
    tracks = [box for box in tracks if box.left > ring_x + 0.2 and abs(box.center().y - track_y) > 0.01]
    return unit, tracks, ring_x


def build(folder, name, places, loose=(), signal=(), shift=None):
    """Units on a grid: PLACES maps (column, row) to 'a' (active) or 'd' (dummy).

    Active units carry a label on their gate track. A dummy in LOOSE is left untied; a dummy in
    SIGNAL has its gate tied and its drain track labelled as a signal net. SHIFT moves one place
    by a distance in um, as (column, row, dx).
    """
    sketch = Sketch(name)
    unit, tracks, ring_x = draw_unit(sketch)
    box = unit.dbbox()
    pitch_x, pitch_y = box.width() + GAP, box.height() + GAP
    gate, drain = tracks[0], tracks[-1]

    for (column, row), kind in places.items():
        dx, dy = column * pitch_x, row * pitch_y
        if shift and shift[:2] == (column, row):
            dx += shift[2]
        sketch.cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(dx, dy)))
        if kind == "a":
            sketch.cell.shapes(sketch.layout.layer(10, 2)).insert(db.DText("G", db.DTrans(dx + gate.center().x, dy + gate.center().y)))
            continue
        if (column, row) in loose:
            continue
        tied = [gate] if (column, row) in signal else tracks
        for track in tied:
            y = dy + track.center().y
            sketch.rect("Metal2", dx + ring_x - 0.15, y - TRACK_WIDTH / 2, dx + track.left, y + TRACK_WIDTH / 2)
            sketch.square("Via1", dx + ring_x, y, VIA)
        if (column, row) in signal:
            sketch.cell.shapes(sketch.layout.layer(10, 2)).insert(db.DText("D", db.DTrans(dx + drain.center().x, dy + drain.center().y)))
    return sketch.write(folder, name)


def grid(columns, rows, active):
    return {(c, r): ("a" if (c, r) in active else "d") for c in range(columns) for r in range(rows)}


def good(folder):
    return build(folder, "array_good", grid(3, 3, {(1, 1)}))


def corner_missing(folder):
    places = grid(3, 3, {(1, 1)})
    del places[2, 2]
    return build(folder, "array_corner_missing", places)


def edge_missing(folder):
    places = grid(3, 3, {(1, 1)})
    del places[0, 1]
    return build(folder, "array_edge_missing", places)


def loose_dummy(folder):
    return build(folder, "array_loose_dummy", grid(3, 3, {(1, 1)}), loose={(2, 0)})


def signal_dummy(folder):
    return build(folder, "array_signal_dummy", grid(3, 3, {(1, 1)}), signal={(0, 2)})


def two_rows(folder):
    # Two rows of places is short of a 3 x 3 grid, so no array is read and no neighbour is asked for
    return build(folder, "array_two_rows", grid(3, 2, {(1, 0), (1, 1)}))


def wide(folder):
    return build(folder, "array_wide", grid(5, 3, {(1, 1), (2, 1), (3, 1)}))


def shifted_unit(folder):
    return build(folder, "array_shifted_unit", grid(3, 3, {(1, 1)}), shift=(2, 1, 0.01))
