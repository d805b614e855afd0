# 4-bit VGA
import klayout.db as db

from kinvec import Cell, route
from kinvec.primitives import guard_ring, mos_row
from kinvec.primitives.guard_ring import tap_bar, tie
from kinvec.primitives.unit_array import unit_array
from kinvec.sizes import from_netlist
from kinvec.tech import um
from layout import vga_input, vga_unit
from layout.vga_unit import GATES, STRIPES, check_stubs, drain_stub, gate_stub, gate_via, unit_nets

BITS = range(4)

# Common-centroid map, top row first, in two rows of eight: bit 3 at both ends, bit 2 inside it, and
# in the middle bit 1 on one diagonal and bit 0 and the off unit X on the other. The two rows face
# each other across their gate buses, and in each column the lower row's bit bus lies nearer to it
# than the upper row's, so that the gate stubs of the two rows never meet on different nets.
MAP = ["33201233", "3321X233"]

# Array rows from the bottom, with the dummy rows: rows 1 and 3 are mirrored, so that the active
# rows 1 and 2 turn their gates to each other and their outputs away, each to the dummy row beyond.
FLIPS = (1, 3)
LOWER, UPPER = 1, 2

# The upper row's units take VN on IN_P and give OUT_N on OUT_P, which is the same circuit, so
# that VP and VN, and OUT_P and OUT_N, each reach one row near the strip and the other far from it.
SWAPPED = {UPPER}

# Gate region between the active rows, from the lower row's gate contacts up (um): the lower row's
# input bus runs through its gate contacts and its other input bus 2.4 beyond, then the static buses
# 0.6 apart from 3.6 on, then the upper row's two input buses in mirror. The input buses, 0.2 um
# wide, stand 2.2 um clear of each other and 0.95 um clear of the static buses, because the coupling
# of VP to VN and to the static buses is much of their wiring. Static buses from the lower row up.
INPUT_STEP = 2.4
STATIC_START = 3.6
STATIC_PITCH = 0.6
STATIC = ["VSS", "B1", "B1_N", "B2", "B2_N", "VBV", "B3", "B3_N", "B0", "B0_N"]
GATE_REGION = 2 * STATIC_START + (len(STATIC) - 1) * STATIC_PITCH

# Output buses beyond each active row's rail (um): the near one 1.0 past the rail, the far one 3.3,
# so that the two sides of the output lie 2.3 um apart.
OUT_NEAR = 1.0
OUT_FAR = 3.3
OUT_WIDTH = um(0.5)
INPUT_WIDTH = um(0.2)
# The input buses run on Metal5, clear of the Metal2 stubs that cross under them; the static and
# output buses on Metal3, the spines and joins on Metal4, and the bit lines to the inverters on Metal5
INPUT_METAL = "Metal5"

RING_MARGIN = um(0.6)
ROW_GAP = um(2.5)
VERTICAL_PITCH = um(0.8)
# Metal4 runs down the array only on the lines between units, where no unit has Metal4 of its own:
# VBV on the middle line, the output spines one unit out and the VP and VN joins two units out
OUT_SPINE_UNITS = 1
INPUT_JOIN_UNITS = 2
SPINE_WIDTH = um(0.5)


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

# Unit array: the rows stand apart by the gate region less the reach of the two rows' gate pads
part = cell.subcell("vga_unit")
unit = vga_unit.draw(part, sizes)
reach = vga_unit.PAD_Y - unit.bbox.bottom
unit.overlap_y = 2 * reach - um(GATE_REGION)
array = unit_array(cell, unit, MAP, flips=FLIPS)
rows = {}
for each in array.units:
    rows.setdefault(each.row, []).append(each)
for row in rows.values():
    row.sort(key=lambda each: each.column)
for role, error in array.centroid_errors().items():
    print(f"vga: the centroid of units {role} lies {error:.2f} um from the middle of the array")


def pad_y(row):
    return rows[row][0].shift.trans(db.Point(0, vga_unit.PAD_Y)).y


def rail_edge(row):
    return rows[row][0].shift.trans(db.Point(0, vga_unit.RAIL[1])).y


def outwards(row):
    """+1 where the row's rail side faces up, -1 where it faces down."""
    return 1 if rail_edge(row) > pad_y(row) else -1


low_pad, high_pad = pad_y(LOWER), pad_y(UPPER)
if high_pad - low_pad != um(GATE_REGION):
    raise ValueError(f"the active rows' gate pads lie {high_pad - low_pad} dbu apart, not {um(GATE_REGION)}")
static_y = {net: low_pad + um(STATIC_START + k * STATIC_PITCH) for k, net in enumerate(STATIC)}

# The bus at each active row's gate pads, the one a step beyond, and its two output buses
input_y, out_y = {}, {}
for row in (LOWER, UPPER):
    gates, stripes = unit_nets("3", row in SWAPPED)
    step = um(INPUT_STEP) if row == LOWER else -um(INPUT_STEP)
    input_y[(row, gates[GATES.index("IN_P")])] = pad_y(row)
    input_y[(row, gates[GATES.index("IN_N")])] = pad_y(row) + step
    edge, sense = rail_edge(row), outwards(row)
    out_y[(row, stripes[STRIPES.index("OUT_N")])] = edge + sense * um(OUT_NEAR)
    out_y[(row, stripes[STRIPES.index("OUT_P")])] = edge + sense * um(OUT_FAR)

# Each active unit's gates and output stripes to their buses
stubs = []
for each in array.units:
    if each.dummy:
        continue
    unit.fill(cell, each.shift)
    gates, stripes = unit_nets(each.role, each.row in SWAPPED)
    for gate, net in enumerate(gates):
        bus = input_y.get((each.row, net), static_y.get(net))
        top = INPUT_METAL if net in ("VP", "VN") else "Metal3"
        if bus == pad_y(each.row):
            gate_via(cell, unit, each.shift, gate, top)
        else:
            stubs.append((*gate_stub(cell, unit, each.shift, gate, abs(bus - pad_y(each.row)), top), net))
    for stripe, net in stripes.items():
        stubs.append((*drain_stub(cell, unit, each.shift, stripe, abs(out_y[(each.row, net)] - rail_edge(each.row))), net))
check_stubs(stubs, um(0.5))

# One p-tap ring around the array, which every rail reaches; each row ends in a dummy unit's edge finger
ring = guard_ring(cell, array.bbox.enlarged(RING_MARGIN, RING_MARGIN), "p")
ring_left, ring_right = ring.pin("tap_left")[1], ring.pin("tap_right")[1]
for row in rows.values():
    rail = unit.rail.transformed(row[0].shift)
    cell.box("Metal1", db.Box(ring_left.left, rail.bottom, ring_right.right, rail.top))

# The ring's sides lie over 20 um from the middle units of the active rows (latch-up rule LU.b), so a
# p-tap bar crosses the ring halfway between the active rows' gate pads. There it runs between the
# Metal3 buses B2_N and VBV, and only Metal2 gate stubs of the static nets and the Metal4 joins and
# spines, each pair in mirror, cross over it. It joins the ring's left side, where VSS is labelled,
# and stops short of the right one: joined to both, it closed a loop in the extraction's VSS mesh, and
# the block's operating point with the VGA extracted took 51 Newton iterations a run against 29 (README,
# section vga).
tap_bar(cell, ring, (low_pad + high_pad) // 2, sides=("left",))

# The buses over the active columns
active = [each for each in array.units if not each.dummy]
first = min(each.column for each in active)
last = max(each.column for each in active)
columns = {each.column: each for each in rows[LOWER]}
x_low = columns[first].shift.trans(db.Point(unit.gate_x[0], 0)).x - um(0.3)
x_high = columns[last].shift.trans(db.Point(unit.gate_x[-1], 0)).x + um(0.3)
middle = (x_low + x_high) // 2

# Input network above the array, centred on it; VP and VN come down from it, step sideways onto lines
# between units, and join their two buses
network_cell = cell.subcell("vga_input")
network = vga_input.draw(network_cell, sizes)
nx = middle - network.bbox.width() // 2
ny = ring.bbox.top + um(3.0)
cell.place(network_cell, nx, ny)
network = network.moved(nx, ny)
pitch_x = array.pitch[0]
jog = (network.bbox.bottom + ring.bbox.top) // 2
spans = {}
for sign, net in ((-1, "VP"), (1, "VN")):
    pin = network.pin(net)[1]
    x = middle + sign * INPUT_JOIN_UNITS * pitch_x
    ys = sorted(y for (row, name), y in input_y.items() if name == net)
    for y in ys:
        route.via(cell, x, y, "Metal4", INPUT_METAL)
    route.vwire(cell, "Metal4", x, ys[0], jog, pin.width())
    route.via(cell, x, jog, "Metal4", "Metal5")
    route.hwire(cell, "Metal5", x, pin.center().x, jog)
    route.via(cell, pin.center().x, jog, "Metal4", "Metal5")
    route.vwire(cell, "Metal4", pin.center().x, jog, pin.bottom + um(0.3), pin.width())
    spans[net] = x
bus_low = min(x_low, *spans.values()) - um(0.3)
bus_high = max(x_high, *spans.values()) + um(0.3)
for (row, net), y in input_y.items():
    route.hwire(cell, INPUT_METAL, bus_low, bus_high, y, INPUT_WIDTH)

# Output buses, joined by a spine for each side that runs down past the ring to the port
spines = {}
for sign, net in ((-1, "OUT_N"), (1, "OUT_P")):
    x = middle + sign * OUT_SPINE_UNITS * pitch_x
    ys = sorted(y for (row, name), y in out_y.items() if name == net)
    for y in ys:
        route.hwire(cell, "Metal3", x_low, x_high, y, OUT_WIDTH)
        route.via(cell, x, y, "Metal3", "Metal4")
    spines[net] = route.vwire(cell, "Metal4", x, ring.bbox.bottom - um(1.0), ys[-1] + um(0.3), SPINE_WIDTH)

# Bit inverters left of the array, level with its bottom. Each bit bus turns up to Metal5 beside the
# ring and runs over the inverters to its bit line's Metal4 vertical.
inverter = cell.subcell("vga_inverters")
placed, block, verticals = inverters(inverter, sizes)
turn = ring.bbox.left - um(1.0)
dx = turn - um(2.0) - block.right
dy = ring.bbox.bottom - block.bottom
cell.place(inverter, dx, dy)
for net, y in static_y.items():
    if net in verticals:
        x, low, high = verticals[net]
        route.vwire(cell, "Metal4", x + dx, min(y, low + dy), max(y, high + dy))
        route.via(cell, x + dx, y, "Metal4", "Metal5")
        route.hwire(cell, "Metal5", x + dx, turn, y)
        route.via(cell, turn, y, "Metal3", "Metal5")
        route.hwire(cell, "Metal3", turn, x_high, y)
    elif net == "VSS":
        x = ring_left.center().x
        route.via(cell, x, y, "Metal1", "Metal3")
        route.hwire(cell, "Metal3", x, x_high, y)
    elif net == "VBV":
        route.hwire(cell, "Metal3", x_low, x_high, y)
for bit in BITS:
    x, low, high = verticals[f"GAIN{bit}"]
    route.vwire(inverter, "Metal4", x, low, high)

# VBV from the resistors' upper ends straight down the middle, between VP and VN, to its bus
pin = network.pin("VBV")[1]
route.via(cell, pin.center().x, static_y["VBV"], "Metal3", "Metal4")
vbv = route.vwire(cell, "Metal4", pin.center().x, static_y["VBV"], pin.bottom + um(0.3), pin.width())

# Join the p-tap rings of the inverters and of the input network to the array's ring on Metal1. The
# second bar, down the ring's left side and 2 um past its corner, joins nothing new, but without it
# the extraction's VSS mesh takes the block's operating point from about 30 Newton iterations a run
# to about 97, and one stand-in run from 0.25 s to 0.60 s (make standin CELLS="vga")
nmos_ring = placed[0][0].pin("tap_right")[1].moved(dx, dy)
cell.box("Metal1", db.Box(nmos_ring.left, nmos_ring.bottom, ring_left.right, nmos_ring.bottom + um(2.0)))
cell.box("Metal1", db.Box(ring_left.left, nmos_ring.bottom - um(2.0), ring_left.right, nmos_ring.bottom + um(2.0)))
network_ring = network.pin("VSS")[1]
cell.box("Metal1", db.Box(middle - um(1.0), ring.bbox.top - um(0.3), middle + um(1.0), network_ring.top))

# Label the ports
for bit in BITS:
    x, low, high = verticals[f"GAIN{bit}"]
    cell.port(f"GAIN{bit}", ("Metal4", db.Box(x - um(0.15) + dx, low + dy, x + um(0.15) + dx, high + dy)))
for net, spine in spines.items():
    cell.port(net, spine)
cell.port("VBV", vbv)
cell.port("IN_P", network.pin("IN_P"))
cell.port("IN_N", network.pin("IN_N"))
cell.port("VSS", ring.pin("tap_left"))
cell.port("VDD", ("Metal1", placed[2][0].pin("tap_left")[1].moved(dx, dy)))
cell.write(gds)  # noqa: F821
