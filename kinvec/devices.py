# Kit device placement
from dataclasses import dataclass, field

import klayout.db as db

from kinvec import tech

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos", "rppd": "rppd", "rhigh": "rhigh", "cmim": "cap_cmim"}
RESISTORS = ("rppd", "rhigh")


@dataclass
class Size:
    """One device's size as the schematic gives it (um, fingers, multiplier, resistor bends)."""

    model: str
    w: float
    l: float
    ng: int = 1
    m: int = 1
    b: int = 0

    @property
    def kind(self):
        for kind, model in MODELS.items():
            if self.model == model:
                return kind
        raise ValueError(f"no layout for model {self.model}")

    @property
    def fingers(self):
        return self.ng * self.m

    @property
    def finger_width(self):
        return self.w / self.ng

    def split(self, parts):
        """The size of one of PARTS equal parallel devices that together make this one."""
        if self.fingers % parts:
            raise ValueError(f"{self.fingers} fingers do not split into {parts} equal parts")
        ng = self.fingers // parts
        return Size(self.model, self.finger_width * ng, self.l, ng, 1)


@dataclass
class Mos:
    """A placed MOS device and its terminals, in the placing cell's coordinates."""

    kind: str
    size: Size
    active: db.Box
    stripes: list = field(default_factory=list)
    gates: list = field(default_factory=list)

    @property
    def sources(self):
        return self.stripes[0::2]

    @property
    def drains(self):
        return self.stripes[1::2]


@dataclass
class Passive:
    """A placed resistor leg or MIM and its two terminals as (layer, box), in the netlist's node order.

    A resistor's terminals are its lower and its upper end, a MIM's its top plate (TopMetal1) and
    its bottom plate (Metal5). BODY is the resistor poly or the MIM layer, BBOX the whole device.
    """

    kind: str
    size: Size
    body: db.Box
    bbox: db.Box
    terminals: tuple


def _text(value):
    return f"{value:.4g}u"


def _boxes(layout, variant, layer_name, datatype):
    number = tech.LAYERS[layer_name][0]
    index = layout.find_layer(number, datatype)
    if index is None:
        return []
    boxes = {shape.bbox() for shape in variant.shapes(index).each() if shape.is_box() or shape.is_polygon()}
    return sorted(boxes, key=lambda box: box.left)


def _terminals(layout, variant, layer_name):
    # The nmos PCell draws pin shapes; the pmos one in this kit release draws none, so its drawn shapes stand in
    pins = _boxes(layout, variant, layer_name, 2)
    return pins if pins else _boxes(layout, variant, layer_name, 0)


def mos(cell, size, x, y):
    """Place an SG13_dev nmos or pmos with its active area's lower left corner at (x, y)."""
    params = {"model": size.model, "w": _text(size.w), "l": _text(size.l), "ng": str(size.ng), "m": "1"}
    variant = _variant(cell, size.kind, params)

    # Find terminals from the PCell's pin shapes
    metal = _terminals(cell.layout, variant, "Metal1")
    poly = _terminals(cell.layout, variant, "GatPoly")
    if len(metal) < 2 or not poly:
        raise tech.KitError(f"PCell {size.kind} has no pin shapes to find its terminals from")
    pitch = metal[1].left - metal[0].left
    active_index = cell.layout.find_layer(*tech.LAYERS["Activ"])
    active = db.Region(variant.begin_shapes_rec(active_index)).merged().bbox()

    # Place it
    shift = db.Trans(x - active.left, y - active.bottom)
    cell.cell.insert(db.CellInstArray(variant.cell_index(), shift))
    stripes = [metal[0].moved(i * pitch, 0).transformed(shift) for i in range(size.ng + 1)]
    gates = [poly[0].moved(i * pitch, 0).transformed(shift) for i in range(size.ng)]
    return Mos(size.kind, size, active.transformed(shift), stripes, gates)


def _variant(cell, kind, params):
    variant = cell.layout.create_cell(kind, tech.PCELL_LIBRARY, params)
    if variant is None:
        raise tech.KitError(f"PCell {tech.PCELL_LIBRARY}.{kind} is not available; set KLAYOUT_PATH to the kit's klayout folder")
    return variant


def _place(cell, kind, size, variant, body_layer, terminals, x, y):
    """Insert VARIANT with its body's lower left corner at (x, y) and return it as a Passive."""
    index = cell.layout.find_layer(*tech.LAYERS[body_layer])
    body = db.Region(variant.begin_shapes_rec(index)).merged().bbox() if index is not None else db.Box()
    if body.empty():
        raise tech.KitError(f"PCell {kind} draws no {body_layer} body")
    shift = db.Trans(x - body.left, y - body.bottom)
    cell.cell.insert(db.CellInstArray(variant.cell_index(), shift))
    pins = tuple((layer, box.transformed(shift)) for layer, box in terminals)
    return Passive(kind, size, body.transformed(shift), variant.bbox().transformed(shift), pins)


def resistor(cell, size, x, y):
    """Place one leg (m=1) of an SG13_dev rppd or rhigh, upright, with its poly body's lower left corner at (x, y)."""
    kind = size.kind
    if kind not in RESISTORS:
        raise ValueError(f"{size.model} is not a resistor")
    params = {"w": _text(size.w), "l": _text(size.l), "b": str(size.b), "m": "1"}
    variant = _variant(cell, kind, params)

    # Find the two ends from the PCell's pin shapes, lower end first
    ends = sorted(_terminals(cell.layout, variant, "Metal1"), key=lambda box: box.bottom)
    if len(ends) != 2:
        raise tech.KitError(f"PCell {kind} shows {len(ends)} Metal1 terminals, not 2")
    return _place(cell, kind, size, variant, "PolyRes", [("Metal1", box) for box in ends], x, y)


def mim(cell, size, x, y):
    """Place an SG13_dev cmim with its MIM layer's lower left corner at (x, y)."""
    if size.kind != "cmim":
        raise ValueError(f"{size.model} is not a MIM capacitor")
    variant = _variant(cell, "cmim", {"w": _text(size.w), "l": _text(size.l), "m": "1"})

    # Find the plates; this kit release draws no pin shapes on cmim, so the drawn plates stand in
    plates = []
    for layer in ("TopMetal1", "Metal5"):
        boxes = _terminals(cell.layout, variant, layer)
        if len(boxes) != 1:
            raise tech.KitError(f"PCell cmim shows {len(boxes)} {layer} plates, not 1")
        plates.append((layer, boxes[0]))
    return _place(cell, "cmim", size, variant, "MIM", plates, x, y)
