# Differential pair example cell
from kinvec import Cell
from kinvec.primitives import diffpair
from kinvec.sizes import from_netlist

sizes = from_netlist(netlist)
cell = Cell("diffpair")
nets = {
    "a": {"gate": "IN_P", "drain": "OUT_N", "source": "TAIL"},
    "b": {"gate": "IN_N", "drain": "OUT_P", "source": "TAIL"},
}
pair = diffpair(cell, sizes["XM1"], sizes["XM2"], pattern="ABBA", dummies=1, nets=nets)

# Label the ports
for net in ("IN_P", "IN_N", "OUT_P", "OUT_N", "TAIL"):
    cell.port(net, pair.pin(net))
cell.port("VSS", pair.pin("tap_left"))
cell.write(gds)
