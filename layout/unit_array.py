# Unit array example cell
from kinvec import Cell
from kinvec.primitives import diffpair
from kinvec.primitives.unit_array import Unit, route_buses, unit_array
from kinvec.sizes import from_netlist
from kinvec.tech import um

sizes = from_netlist(netlist)  # noqa: F821 (set by klayout -rd)
cell = Cell("unit_array")

# Draw one diffpair as the unit
part = cell.subcell("diffpair")
nets = {
    "a": {"gate": "IN_P", "drain": "OUT_N", "source": "TAIL"},
    "b": {"gate": "IN_N", "drain": "OUT_P", "source": "TAIL"},
}
pair = diffpair(part, sizes["XM1"], sizes["XM2"], pattern="ABBA", dummies=1, nets=nets)
ports = {port: pair.pin(port) for port in ("IN_P", "IN_N", "OUT_P", "OUT_N", "TAIL")}
middle = pair.bbox.center().x
offsets = {"TAIL": 0.0, "OUT_N": -1.0, "OUT_P": 1.0, "IN_P": -2.0, "IN_N": 2.0}
unit = Unit(part, pair.bbox, ports, {port: pair.pin("tap_left") for port in ports},
            overlap=pair.pin("tap_left")[1].width(),
            stubs={port: middle + um(offset) for port, offset in offsets.items()})

# Place A and B on the diagonals of a 2 x 2 map, in a ring of dummies
array = unit_array(cell, unit, ["AB", "BA"])
common = {"IN_P": "IN_P", "IN_N": "IN_N", "OUT_P": "OUT_P", "OUT_N": "OUT_N"}
roles = {"A": dict(common, TAIL="TAIL_A"), "B": dict(common, TAIL="TAIL_B")}
sides = {"IN_P": "left", "IN_N": "left", "TAIL_A": "left", "TAIL_B": "left", "OUT_P": "right", "OUT_N": "right"}
spines = route_buses(cell, array, unit, roles, sides)

# Label the ports
for net, pin in spines.items():
    cell.port(net, pin)
corner = array.units[0]
cell.port("VSS", ("Metal1", unit.ties["IN_P"][1].transformed(corner.shift)))
cell.write(gds)  # noqa: F821
