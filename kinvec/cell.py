# Cell under construction
import os

import klayout.db as db

from kinvec import route, tech


class Group:
    """Placed shapes with named pins and a bounding box, in the coordinates of its cell."""

    def __init__(self, bbox=None, pins=None):
        self.bbox = bbox if bbox is not None else db.Box()
        self.pins = dict(pins or {})

    def pin(self, name):
        if name not in self.pins:
            raise KeyError(f"no pin '{name}'; pins are {sorted(self.pins)}")
        return self.pins[name]

    def moved(self, dx, dy):
        shift = db.Trans(dx, dy)
        pins = {name: (layer, box.transformed(shift)) for name, (layer, box) in self.pins.items()}
        return Group(self.bbox.transformed(shift), pins)


class Cell:
    """A layout cell: kit PCell instances, drawn shapes, ports, and GDS output."""

    def __init__(self, name, layout=None, kit=None):
        tech.check_kit(kit)
        self.layout = layout if layout is not None else db.Layout()
        if layout is None:
            self.layout.dbu = tech.DBU
            self.layout.technology_name = tech.TECHNOLOGY
        self.name = name
        self.cell = self.layout.create_cell(name)
        self.ports = {}
        self._layers = {}

    # Layers
    def layer(self, name):
        if name not in self._layers:
            number, datatype = tech.LAYERS[name]
            self._layers[name] = self.layout.layer(number, datatype)
        return self._layers[name]

    def box(self, layer, box):
        if box.empty() or box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"empty {layer} box {box} in {self.name}")
        self.cell.shapes(self.layer(layer)).insert(box)
        return box

    def shapes(self, layer):
        return self.cell.shapes(self.layer(layer))

    # Hierarchy
    def subcell(self, name):
        return Cell(name, layout=self.layout)

    def place(self, child, dx=0, dy=0, trans=None):
        """Place CHILD shifted by (DX, DY), or by TRANS, which may also mirror or rotate it."""
        trans = trans if trans is not None else db.Trans(dx, dy)
        self.cell.insert(db.CellInstArray(child.cell.cell_index(), trans))

    # Ports
    def port(self, name, pin):
        """Label a port on metal in this cell."""
        if name in self.ports:
            raise ValueError(f"port {name} is given twice in {self.name}")
        route.label(self, name, pin)
        self.ports[name] = pin

    def write(self, path):
        folder = os.path.dirname(path)
        if folder:
            os.makedirs(folder, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        options.select_cell(self.cell.cell_index())
        self.layout.write(path, options)
