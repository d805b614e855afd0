# Resistor quad example cell
from kinvec import Cell
from kinvec.primitives.resistor_quad import resistor_quad
from kinvec.sizes import from_netlist

sizes = from_netlist(netlist)  # noqa: F821 (set by klayout -rd)
cell = Cell("resistor_quad")

# Draw R1's four legs, A on the outer tracks and B between the rows
quad = resistor_quad(cell, sizes["XR1"], {"A": ("A", "B")})

# Label the ports
cell.port("A", quad.pin("A"))
cell.port("B", quad.pin("B"))
cell.port("VSS", quad.pin("tap_left"))
cell.write(gds)  # noqa: F821
