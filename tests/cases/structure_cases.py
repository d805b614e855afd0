# Synthetic layouts for the structure check
import random
from dataclasses import dataclass

import klayout.db as db

from kinvec import tech

PITCH = 1.5
ISLAND = 1.0
LENGTH = 0.2
CONTACT = 0.16
VIA = 0.19
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
RING_MARGIN = 1.0
RING_WIDTH = 0.5


@dataclass
class Row:
    pattern: str
    width: float = 1.0
    polarity: str = "nmos"
    shift: dict = None


@dataclass
class Drawn:
    box: db.DBox
    tie: tuple = None
    centres: list = None


class Sketch:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU
        self.cell = self.layout.create_cell(name)

    def rect(self, layer, left, bottom, right, top):
        index = self.layout.layer(*tech.LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def square(self, layer, x, y, size):
        half = size / 2
        self.rect(layer, x - half, y - half, x + half, y + half)

    def frame(self, layer, outer, inner):
        self.rect(layer, outer.left, outer.bottom, outer.right, inner.bottom)
        self.rect(layer, outer.left, inner.top, outer.right, outer.top)
        self.rect(layer, outer.left, inner.bottom, inner.left, inner.top)
        self.rect(layer, inner.right, inner.bottom, outer.right, inner.top)

    def label(self, layer, x, y, text):
        index = self.layout.layer(*tech.LAYERS[layer + ".pin"])
        self.cell.shapes(index).insert(db.DText(text, x, y))

    def write(self, folder, name):
        path = folder / f"{name}.gds"
        self.layout.write(str(path))
        return path


def draw_row(sketch, row, x, y):
    """Draw one row of fingers from a pattern such as "DABBAD".

    D is a dummy tied to the ring, U a dummy whose gate is left open, "." an empty
    slot, and any other letter a device finger on its own gate, source and drain nets.
    Every net is carried on a Metal2 track above the row.
    """
    width = row.width
    terminals = {}
    centres = []

    # draw fingers
    for slot, letter in enumerate(row.pattern):
        if letter == ".":
            continue
        left = x + slot * PITCH
        base = y + (row.shift or {}).get(slot, 0.0)
        middle = base + width / 2
        gate_x = left + ISLAND / 2
        sketch.rect("Activ", left, base, left + ISLAND, base + width)
        sketch.rect("GatPoly", gate_x - LENGTH / 2, base - 0.2, gate_x + LENGTH / 2, base + width + 0.6)
        sketch.rect("GatPoly", gate_x - 0.17, base + width + 0.28, gate_x + 0.17, base + width + 0.62)
        centres.append((gate_x, middle))

        source_x = left + 0.2
        drain_x = left + ISLAND - 0.2
        sketch.square("Cont", source_x, middle, CONTACT)
        sketch.square("Cont", drain_x, middle, CONTACT)
        if letter in "DU":
            nets = {"tie": [source_x, drain_x]}
            if letter == "D":
                nets["tie"].append(gate_x)
        else:
            nets = {f"{letter}.gate": [gate_x], f"{letter}.source": [source_x], f"{letter}.drain": [drain_x]}
        if letter != "U":
            sketch.square("Cont", gate_x, base + width + 0.45, CONTACT)

        for net, xs in nets.items():
            for terminal_x in xs:
                start = middle if terminal_x != gate_x else base + width + 0.45
                terminals.setdefault(net, []).append((terminal_x, start))

    # route each net on a separate Metal2 track
    tie = None
    top = y + width + 0.62
    for track, (net, points) in enumerate(terminals.items()):
        track_y = y + width + 1.0 + track * TRACK_PITCH
        xs = [point[0] for point in points]
        sketch.rect("Metal2", min(xs) - 0.15, track_y - TRACK_WIDTH / 2, max(xs) + 0.15, track_y + TRACK_WIDTH / 2)
        for terminal_x, start in points:
            sketch.rect("Metal1", terminal_x - 0.09, start - 0.1, terminal_x + 0.09, track_y + TRACK_WIDTH / 2)
            sketch.square("Via1", terminal_x, track_y, VIA)
        if net == "tie":
            tie = (track_y, min(xs))
        top = track_y + TRACK_WIDTH / 2

    # cover the devices of a PMOS row with pSD
    right = x + (len(row.pattern) - 1) * PITCH + ISLAND
    if row.polarity == "pmos":
        sketch.rect("pSD", x - 0.2, y - 0.3, right + 0.2, y + width + 0.3)

    return Drawn(db.DBox(x, y - 0.2, right, top), tie, centres)


def draw_ring(sketch, content, tap, gap=False, contacts=True):
    """Draw a tap ring around content, returning the x of the middle of its left side.

    A p-tap ring is Activ under a pSD frame. An n-tap ring is Activ in NWell, where the
    NWell covers the whole ring when the content is PMOS and only the frame otherwise.
    """
    inner = content.enlarged(db.DVector(RING_MARGIN, RING_MARGIN))
    outer = inner.enlarged(db.DVector(RING_WIDTH, RING_WIDTH))

    # draw the diffusion, with an optional one-grid cut in the bottom side
    if gap:
        cut = inner.center().x + 0.3
        sketch.rect("Activ", outer.left, outer.bottom, cut, inner.bottom)
        sketch.rect("Activ", cut + tech.GRID, outer.bottom, outer.right, inner.bottom)
        sketch.rect("Activ", outer.left, inner.top, outer.right, outer.top)
        sketch.rect("Activ", outer.left, inner.bottom, inner.left, inner.top)
        sketch.rect("Activ", inner.right, inner.bottom, outer.right, inner.top)
    else:
        sketch.frame("Activ", outer, inner)

    # add implant or well
    widened = outer.enlarged(db.DVector(0.1, 0.1))
    narrowed = inner.enlarged(db.DVector(-0.1, -0.1))
    if tap == "p":
        sketch.frame("pSD", widened, narrowed)
    elif tap == "n-full":
        sketch.rect("NWell", outer.left - 0.5, outer.bottom - 0.5, outer.right + 0.5, outer.top + 0.5)
    else:
        sketch.frame("NWell", outer.enlarged(db.DVector(0.3, 0.3)), narrowed)

    # contact the ring to a Metal1 frame
    sketch.frame("Metal1", outer, inner)
    side = RING_WIDTH / 2
    centre = inner.center()
    places = [] if not contacts else [
        (centre.x, inner.bottom - side),
        (centre.x, inner.top + side),
        (inner.left - side, centre.y),
        (inner.right + side, centre.y),
    ]
    for x, y in places:
        sketch.square("Cont", x, y, CONTACT)

    return inner.left - side


def build(folder, name, rows, ring="p", gap=False, well=None, rotate=False, tie="ring", contacts=True):
    """Draw rows stacked upwards, each starting at x 0, and an optional ring around them.

    ring is "p", "n" or None. well adds an NWell over the rows alone, for PMOS rows
    placed in a p-tap ring. rotate turns the whole cell by 90 degrees, so the gates run
    horizontally. Returns the GDS path and the drawn rows, unrotated.
    """
    sketch = Sketch(name)
    drawn = []
    y = 0.0
    for row in rows:
        part = draw_row(sketch, row, 0.0, y)
        drawn.append(part)
        y = part.box.top + 1.0

    content = db.DBox()
    for part in drawn:
        content += part.box

    if well:
        sketch.rect("NWell", content.left - 0.4, content.bottom - 0.4, content.right + 0.4, content.top + 0.4)

    # tie the dummy tracks to the left side of the ring
    if ring:
        pmos = any(row.polarity == "pmos" for row in rows)
        tap = "p" if ring == "p" else ("n-full" if pmos else "n")
        ring_x = draw_ring(sketch, content, tap, gap, contacts)
        if tie == "ntap":
            ring_x = draw_ntap_island(sketch, content)
        for part in drawn:
            if part.tie:
                track_y, start = part.tie
                sketch.rect("Metal2", ring_x - 0.15, track_y - TRACK_WIDTH / 2, start, track_y + TRACK_WIDTH / 2)
                sketch.square("Via1", ring_x, track_y, VIA)

    if rotate:
        sketch.cell.transform(db.Trans(db.Trans.R90))
    return sketch.write(folder, name), drawn


def draw_ntap_island(sketch, content):
    """An n-tap square in its own NWell left of the ring, with a Metal1 strip as tall as the content."""
    x = content.left - RING_MARGIN - RING_WIDTH - 3.0
    y = content.center().y
    sketch.rect("NWell", x - 1.0, y - 1.0, x + 1.0, y + 1.0)
    sketch.rect("Activ", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    sketch.square("Cont", x, y, CONTACT)
    sketch.rect("Metal1", x - 0.4, content.bottom, x + 0.4, content.top)
    return x


def good_nmos(folder):
    return build(folder, "good_nmos", [Row("DABBAD")])


def good_pmos(folder):
    return build(folder, "good_pmos", [Row("DABBAD", polarity="pmos")], ring="n")


def no_ring(folder):
    return build(folder, "no_ring", [Row("DABBAD")], ring=None)


def gap_ring(folder):
    return build(folder, "gap_ring", [Row("DABBAD")], gap=True)


def no_left_dummy(folder):
    return build(folder, "no_left_dummy", [Row("ABBAD")])


def no_right_dummy(folder):
    return build(folder, "no_right_dummy", [Row("DABBA")])


def open_gate_dummy(folder):
    return build(folder, "open_gate_dummy", [Row("UABBAD")])


def pmos_in_ptap(folder):
    return build(folder, "pmos_in_ptap", [Row("DABBAD", polarity="pmos")], ring="p", well=True)


def nmos_in_ntap(folder):
    return build(folder, "nmos_in_ntap", [Row("DABBAD")], ring="n")


def half_implant(folder):
    path, drawn = build(folder, "half_implant", [Row("DABBAD")])
    layout = db.Layout()
    layout.read(str(path))
    x, y = drawn[0].centres[2]
    index = layout.layer(*tech.LAYERS["pSD"])
    layout.top_cell().shapes(index).insert(db.DBox(x - 0.5, y, x + 0.5, y + 2.0))
    layout.write(str(path))
    return path, drawn


def rotated_bare(folder):
    return build(folder, "rotated_bare", [Row("DABBA")], rotate=True)


def lone(folder):
    return build(folder, "lone", [Row("A")])


def one_device(folder):
    return build(folder, "one_device", [Row("AAAA")])


def far_apart(folder):
    return build(folder, "far_apart", [Row("A....B")])


def near_apart(folder):
    return build(folder, "near_apart", [Row("A.B")])


def two_rows_upper_bare(folder):
    return build(folder, "two_rows_upper_bare", [Row("DABBAD", width=2.0), Row("DABBA", width=1.0)])


def two_rows_lower_bare(folder):
    return build(folder, "two_rows_lower_bare", [Row("ABBAD", width=2.0), Row("DABBAD", width=1.0)])


def no_top(folder):
    path = folder / "no_top.gds"
    layout = db.Layout()
    layout.dbu = tech.DBU
    layout.write(str(path))
    return path


def two_tops(folder):
    sketch = Sketch("first")
    sketch.layout.create_cell("second").shapes(sketch.layout.layer(*tech.LAYERS["Metal1"])).insert(
        db.DBox(0, 0, 1, 1)
    )
    sketch.rect("Metal1", 0, 0, 1, 1)
    return sketch.write(folder, "two_tops")


def no_finger(folder):
    sketch = Sketch("no_finger")
    sketch.rect("Activ", 0, 0, 2, 1)
    sketch.rect("Metal1", 0, 0, 2, 1)
    return sketch.write(folder, "no_finger")


def garbled(folder):
    path = folder / "garbled.gds"
    noise = random.Random(13)
    path.write_bytes(bytes(noise.randrange(256) for _ in range(4096)))
    return path


def shifted_pair(folder):
    return build(folder, "shifted_pair", [Row("AB", shift={1: tech.GRID})])


def dummy_on_ntap(folder):
    return build(folder, "dummy_on_ntap", [Row("DABBAD")], tie="ntap")


def bare_ring(folder):
    return build(folder, "bare_ring", [Row("DABBAD")], contacts=False)
