# The MIM tests' shared reading of a drawn cell: its metal stack connected, nets named by the port labels
import klayout.db as db

from kinvec import tech

STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1",
         "TopVia2", "TopMetal2"]


class Plates:
    """The GDS at PATH with its metal stack extracted, and each net that a label on one of LABELS names."""

    def __init__(self, path, labels):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.top = self.layout.top_cells()[0]
        self.netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.layers = {name: self.netlist.make_layer(self.layout.layer(*tech.LAYERS[name]), name) for name in STACK}
        for lower, upper in zip(STACK, STACK[1:]):
            self.netlist.connect(self.layers[lower])
            self.netlist.connect(self.layers[lower], self.layers[upper])
        self.netlist.connect(self.layers[STACK[-1]])
        self.netlist.extract_netlist()

        self.names = {}
        for metal in labels:
            for shape in self.top.shapes(self.layout.layer(*tech.LAYERS[metal + ".pin"])).each(db.Shapes.STexts):
                net = self.netlist.probe_net(self.layers[metal], shape.text.trans.disp.to_p())
                self.names[net.cluster_id] = shape.text.string

    def at(self, point):
        """The (top plate, bottom plate) nets at POINT: a label's name, 'unnamed', or 'open' where no metal is."""
        plates = []
        for layer in ("TopMetal1", "Metal5"):
            net = self.netlist.probe_net(self.layers[layer], point)
            plates.append(self.names.get(net.cluster_id, "unnamed") if net is not None else "open")
        return tuple(plates)
