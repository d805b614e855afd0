# 4-bit VGA
import klayout.db as db

from kinvec import Cell, route
from kinvec.primitives import guard_ring, mos_row
from kinvec.primitives.guard_ring import tie
from kinvec.primitives.unit_array import route_buses, tie_off, unit_array
from kinvec.sizes import from_netlist
from kinvec.tech import um
from layout import vga_input, vga_unit

BITS = range(4)

# Common-centroid map, top row first: bit 3 on the edges, bit 2 in the corners, bit 1 and the
# pair of bit 0 and the off unit X on the two diagonals of the middle
MAP = ["2332", "3103", "3X13", "2332"]

ROW_GAP = um(2.5)
VERTICAL_PITCH = um(0.8)
JOIN_PITCH = um(1.0)


def unit_nets(role):
    nets = {"IN_P": "VP", "IN_N": "VN", "VB": "VBV", "OUT_P": "OUT_P", "OUT_N": "OUT_N"}
    if role == "X":
        nets.update(B=None, B_N=None)
    else:
        nets.update(B=f"B{role}", B_N=f"B{role}_N")
    return nets


def inverters(cell, sizes):
    """The eight bit inverters: two NMOS rows in p-tap rings under two PMOS rows in n-tap rings."""
    rows = [
        ("first_n", "MI{}N", "GAIN{}", "B{}_N", "VSS", "p"),
        ("second_n", "MJ{}N", "B{}_N", "B{}", "VSS", "p"),
        ("first_p", "MI{}P", "GAIN{}", "B{}_N", "VDD", "n"),
        ("second_p", "MJ{}P", "B{}_N", "B{}", "VDD", "n"),
    ]
    placed = []
    top = None
    for name, device, gate, drain, supply, tap in rows:
        part = cell.subcell(f"vga_inverters_{name}")
        units = [(sizes["X" + device.format(0)], None)]
        units += [(sizes["X" + device.format(bit)], str(bit)) for bit in BITS]
        units += [(sizes["X" + device.format(0)], None)]
        nets = {str(bit): {"gate": gate.format(bit), "drain": drain.format(bit), "source": supply} for bit in BITS}
        row = mos_row(part, units, nets)
        ring = guard_ring(part, row.inside, tap)
        tie(part, ring, row.pins[supply])
        pins = dict(row.pins)
        pins.update(ring.pins)

        # Stack the rings of one type so that they share a side, and keep the wells clear of the p-tap rings
        if top is None:
            dy = -ring.bbox.bottom
        elif tap == placed[-1][1]:
            dy = top - ring.pins["tap_bottom"][1].height() - ring.bbox.bottom
        else:
            dy = top + ROW_GAP - ring.bbox.bottom
        dx = -ring.bbox.left
        cell.place(part, dx, dy)
        group = type(ring)(ring.bbox, pins).moved(dx, dy)
        top = group.bbox.top
        placed.append((group, tap))

    # Join the gate and drain tracks of the rows on Metal4
    block = placed[0][0].bbox
    for group, _ in placed[1:]:
        block = block + group.bbox
    names = [f"GAIN{bit}" for bit in BITS] + [f"B{bit}_N" for bit in BITS] + [f"B{bit}" for bit in BITS]
    verticals = {}
    for k, net in enumerate(names):
        x = block.left + um(2.0) + k * VERTICAL_PITCH
        ends = [group.pins[net][1].center().y for group, _ in placed if net in group.pins]
        for y in ends:
            route.via(cell, x, y, "Metal3", "Metal4")
        verticals[net] = (x, min(ends), max(ends))
    return placed, block, verticals


sizes = from_netlist(netlist)  # noqa: F821 (set by klayout -rd)
cell = Cell("vga")

# Unit array
part = cell.subcell("vga_unit")
unit = vga_unit.draw(part, sizes)
array = unit_array(cell, unit, MAP)
for each in array.units:
    if each.role == "X":
        tie_off(cell, unit, each.shift, ports=("B", "B_N"))
for role, error in array.centroid_errors().items():
    print(f"vga: the centroid of units {role} lies {error:.2f} um from the middle of the array")
roles = {role: unit_nets(role) for role in "0123X"}
# Spines outwards from the array, and each bus at a height in the unit near the track it serves.
# Static bit lines sit between VP and VN and beside the outputs, and stubs are kept short,
# because the two sides of a differential net side by side over the whole array couple into
# each other as a capacitance that the 149 ohm load sees twice.
sides = {"VP": "left", "B3": "left", "VN": "left", "VBV": "left"}
sides.update({f"B{bit}": "left" for bit in (0, 1, 2)})
sides.update({f"B{bit}_N": "left" for bit in BITS})
sides.update({"OUT_P": "right", "OUT_N": "right"})
buses = {"B3": -3.0, "VN": -1.3, "B2": 0.4, "VP": 2.1, "B1": 3.8, "B0": 5.5, "B0_N": 7.6, "B1_N": 9.5,
         "VBV": 15.2, "B2_N": 17.6, "B3_N": 20.0, "OUT_N": 24.6, "OUT_P": 27.8}
buses = {net: um(y) for net, y in buses.items()}
widths = {"OUT_P": um(0.6), "OUT_N": um(0.6)}
spine_widths = {"OUT_P": um(2.0), "OUT_N": um(2.0), "VP": um(0.6), "VN": um(0.6), "VBV": um(0.6)}
spines = route_buses(cell, array, unit, roles, sides, buses, widths, spine_widths, {"OUT_N": um(5.0)})

# Bit inverters, left of the spines and level with the bottom dummy row
inverter = cell.subcell("vga_inverters")
placed, block, verticals = inverters(inverter, sizes)
left_edge = min(box.left for _, box in spines.values())
dx = left_edge - um(4.0) - len(BITS) * 3 * JOIN_PITCH - block.right
dy = array.bbox.bottom + um(12.0) - block.bottom
cell.place(inverter, dx, dy)

# Take each bit line down below the inverters and across to its spine on Metal5
below = dy + block.bottom - um(1.0)
for k, net in enumerate(f"B{bit}{suffix}" for bit in BITS for suffix in ("", "_N")):
    x, low, high = verticals[net]
    y = below - k * JOIN_PITCH
    route.vwire(inverter, "Metal4", x, y - dy, high)
    route.via(cell, x + dx, y, "Metal4", "Metal5")
    spine = spines[net][1]
    route.vwire(cell, "Metal4", spine.center().x, y - um(0.3), spine.bottom, spine.width())
    route.via(cell, spine.center().x, y, "Metal4", "Metal5")
    route.hwire(cell, "Metal5", x + dx, spine.center().x, y)
for bit in BITS:
    x, low, high = verticals[f"GAIN{bit}"]
    route.vwire(inverter, "Metal4", x, low, high)

# Input network in the upper left corner, level with the top dummy row
network_cell = cell.subcell("vga_input")
network = vga_input.draw(network_cell, sizes)
top_row = max(each.bbox.top for each in array.units)
nx = left_edge - um(6.0) - network.bbox.right
ny = top_row - um(3.0) - network.bbox.top
cell.place(network_cell, nx, ny)
network = network.moved(nx, ny)

# Take VP and VN down below the network and VBV up above it, then across to their spines on Metal5
joins = [("VP", network.bbox.bottom - um(2.0)), ("VN", network.bbox.bottom - um(3.5)), ("VBV", network.bbox.top + um(1.5))]
for net, y in joins:
    pin = network.pin(net)[1]
    x = pin.center().x
    route.vwire(cell, "Metal4", x, y, pin.top if y > pin.top else pin.bottom, pin.width())
    route.via(cell, x, y, "Metal4", "Metal5")
    spine = spines[net][1]
    route.vwire(cell, "Metal4", spine.center().x, spine.top - spine.width(), y + um(0.3), spine.width())
    route.via(cell, spine.center().x, y, "Metal4", "Metal5")
    route.hwire(cell, "Metal5", x, spine.center().x, y)

# Join the p-tap rings of the inverters and of the input network to the array's ring on Metal1
array_ring = unit.ties["IN_P"][1].transformed(array.units[0].shift)
nmos_ring = placed[0][0].pin("tap_right")[1].moved(dx, dy)
cell.box("Metal1", db.Box(nmos_ring.left, nmos_ring.bottom, array_ring.right, nmos_ring.bottom + um(2.0)))
network_ring = network.pin("VSS")[1]
cell.box("Metal1", db.Box(network_ring.left, network_ring.bottom, network_ring.right, network.bbox.bottom - um(5.0)))
cell.box("Metal1", db.Box(network_ring.left, network.bbox.bottom - um(7.0), array_ring.right, network.bbox.bottom - um(5.0)))

# Label the ports
for bit in BITS:
    x, low, high = verticals[f"GAIN{bit}"]
    cell.port(f"GAIN{bit}", ("Metal4", db.Box(x - um(0.15) + dx, low + dy, x + um(0.15) + dx, high + dy)))
for net in ("OUT_P", "OUT_N", "VBV"):
    cell.port(net, spines[net])
cell.port("IN_P", network.pin("IN_P"))
cell.port("IN_N", network.pin("IN_N"))
cell.port("VSS", ("Metal1", array_ring))
cell.port("VDD", ("Metal1", placed[2][0].pin("tap_left")[1].moved(dx, dy)))
cell.write(gds)  # noqa: F821
