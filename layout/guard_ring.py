# Guard ring example cell
from kinvec import Cell, route
from kinvec.primitives import guard_ring, mos_row
from kinvec.primitives.guard_ring import tie
from kinvec.sizes import from_netlist
from kinvec.tech import um

sizes = from_netlist(netlist)
cell = Cell("guard_ring")

# Draw each device in its own ring
groups = {}
for name, device, supply, tap in (("n", "XM1", "VSS", "p"), ("p", "XM2", "VDD", "n")):
    part = cell.subcell(f"guard_ring_{name}")
    row = mos_row(part, [(sizes[device], "x")], {"x": {"gate": "A", "drain": "Y", "source": supply}})
    ring = guard_ring(part, row.inside, tap)
    tie(part, ring, row.pins[supply])
    groups[name] = (part, row, ring)

# Stack the PMOS ring above the NMOS ring, well clear of it
nmos_part, nmos_row, nmos_ring = groups["n"]
pmos_part, pmos_row, pmos_ring = groups["p"]
dx = nmos_ring.bbox.left - pmos_ring.bbox.left
dy = nmos_ring.bbox.top + um(2.5) - pmos_ring.bbox.bottom
cell.place(nmos_part)
cell.place(pmos_part, dx, dy)
pmos_pins = pmos_ring.moved(dx, dy).pins
pmos_tracks = pmos_row.moved(dx, dy).pins

# Join the gates and the drains on Metal4
for k, net in enumerate(("A", "Y")):
    low, high = nmos_row.pins[net][1], pmos_tracks[net][1]
    x = max(low.left, high.left) + um(1.0) + k * um(1.0)
    route.via(cell, x, low.center().y, "Metal3", "Metal4")
    route.via(cell, x, high.center().y, "Metal3", "Metal4")
    route.vwire(cell, "Metal4", x, low.center().y, high.center().y)

# Label the ports
cell.port("A", nmos_row.pin("A"))
cell.port("Y", nmos_row.pin("Y"))
cell.port("VSS", nmos_ring.pin("tap_left"))
cell.port("VDD", pmos_pins["tap_left"])
cell.write(gds)
