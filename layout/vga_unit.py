# VGA unit cell
from kinvec import Cell, route
from kinvec.primitives import diffpair
from kinvec.sizes import from_netlist
from kinvec.tech import um

sizes = from_netlist(netlist)
cell = Cell("vga_unit")


def pair(gate_a, gate_b, drain_a, drain_b, source_a, source_b):
    return {
        "a": {"gate": gate_a, "drain": drain_a, "source": source_a},
        "b": {"gate": gate_b, "drain": drain_b, "source": source_b},
    }


# Rows from the bottom: main tree, then the dummy tree, each input pair under its switch pair
rows = [
    ("main_input", "XM1", "XM2", pair("IN_P", "IN_N", "MAIN_P", "MAIN_N", "VSS", "VSS"), ["VSS"]),
    ("main_switch", "XM3", "XM4", pair("B", "B", "OUT_N", "OUT_P", "MAIN_P", "MAIN_N"), []),
    ("dummy_input", "XM5", "XM6", pair("VB", "VB", "DUMMY_P", "DUMMY_N", "VSS", "VSS"), ["VSS"]),
    ("dummy_switch", "XM7", "XM8", pair("B_N", "B_N", "OUT_N", "OUT_P", "DUMMY_P", "DUMMY_N"), []),
]

# Stack the rows so that neighbouring rings share a side
placed = []
left = top = None
for name, device_a, device_b, nets, tied in rows:
    part = cell.subcell(f"vga_unit_{name}")
    group = diffpair(part, sizes[device_a], sizes[device_b], pattern="ABBA", dummies=1, nets=nets, tied=tied)
    if left is None:
        dx, dy = 0, 0
        left = group.bbox.left
    else:
        dx = left - group.bbox.left
        dy = top - (group.pin("tap_bottom")[1].top - group.bbox.bottom) - group.bbox.bottom
    cell.place(part, dx, dy)
    moved = group.moved(dx, dy)
    top = moved.bbox.top
    placed.append(moved)

# Join the nets that run between rows on Metal4, pairs placed symmetrically about the middle
middle = placed[0].bbox.center().x
between = [("MAIN_P", "MAIN_N"), ("DUMMY_P", "DUMMY_N"), ("OUT_N", "OUT_P")]
for k, (net_p, net_n) in enumerate(between):
    for sign, net in ((-1, net_p), (1, net_n)):
        x = middle + sign * (um(0.6) + k * um(0.8))
        ends = [group.pins[net][1].center().y for group in placed if net in group.pins]
        for y in ends:
            route.via(cell, x, y, "Metal3", "Metal4")
        route.vwire(cell, "Metal4", x, min(ends), max(ends))

# Label the ports
cell.port("IN_P", placed[0].pin("IN_P"))
cell.port("IN_N", placed[0].pin("IN_N"))
cell.port("B", placed[1].pin("B"))
cell.port("VB", placed[2].pin("VB"))
cell.port("B_N", placed[3].pin("B_N"))
cell.port("OUT_N", placed[3].pin("OUT_N"))
cell.port("OUT_P", placed[3].pin("OUT_P"))
cell.port("VSS", placed[0].pin("tap_left"))
cell.write(gds)
