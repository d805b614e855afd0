# Polyphase filter
import klayout.db as db

from kinvec import Cell, route
from kinvec.primitives import guard_ring, mos_row
from kinvec.primitives.guard_ring import tie
from kinvec.primitives.mim_array import mim_array
from kinvec.primitives.row import TRACK_PITCH
from kinvec.primitives.resistor_quad import leg_of, resistor_quad, resistor_rows
from kinvec.sizes import from_netlist
from kinvec.tech import um

BITS = range(3)

# Binary-weighted legs in one symmetric row: bit 2 on alternate places, bit 1 between, bit 0 in the middle
LEGS = "2120212"

GROUP_GAP = um(1.0)
WELL_GAP = um(2.5)
STRIP_GAP = um(6.0)
MIDDLE_GAP = um(4.0)
STRAP_INSET = um(0.3)
BUS_GAP = um(2.0)
BUS_SPACE = um(0.9)
GROUND_WIRE = um(2.0)
BIAS_GAP = um(3.0)
INVERTER_PITCH = um(1.6)
STRAP_REACH = um(1.0)
STRAP_CLEAR = um(1.8)
CHANNEL_GAP = um(1.2)
COLUMN_SPACE = um(0.5)
VIA_REACH = um(0.4)

# Branch k's input and output nets, for A and O
BRANCHES = {1: ("IN_P", "I_P"), 2: ("VSS_A", "Q_P"), 3: ("IN_N", "I_N"), 4: ("VSS_C", "Q_N")}

# Capacitor units, top row first: C1 (A), C2 (B), C3 (C) and C4 (D), four units each. Every
# capacitor's centroid is the array's centre, and the map is its own mirror image about both axes
# with A and B, and A and C, exchanged, as the branches are
CAPACITORS = ["BDCA", "ACDB", "CABD", "DBAC"]
CAPACITOR_NETS = {"A": ("I_P", "VSS_A"), "B": ("Q_P", "IN_P"), "C": ("I_N", "VSS_C"), "D": ("Q_N", "IN_N")}
CAPACITOR_SIDES = {"I_P": "left", "I_N": "left", "Q_P": "right", "Q_N": "right",
                   "VSS_A": "top", "IN_P": "top", "VSS_C": "bottom", "IN_N": "bottom"}

# Nets in the filter's RC path, whose wiring resistance adds to R1 or turns the I/Q phase
MAIN = ("A", "O")
MAIN_WIRE = um(1.4)
MAIN_COLUMN = um(1.4)

# The middle node of a tuning leg sits behind 3.1 kohm, so its tracks are kept apart
LEG_PITCH = um(2.0)
LEG_SPACE = um(1.7)

# Nets that a branch joins among its own rows, and the columns it brings out on each side
INNER = ["X0", "X1", "X2", "G0", "G1", "G2", "A", "O"]
OUTER = ["VSS", "PPF0", "PPF1", "PPF2", "PPF0_N", "PPF1_N", "PPF2_N"]


def equal_sizes(sizes, names):
    """The one size that every instance in NAMES has; the four branches must be drawn alike."""
    found = {str(sizes[name]) for name in names}
    if len(found) != 1:
        raise ValueError(f"{', '.join(names)} differ in size, so the branches cannot share one layout: {sorted(found)}")
    return sizes[names[0]]


def unit_of(size):
    """One of the four parallel units of a capacitor given with m=4."""
    if size.m != 4:
        raise ValueError(f"a filter capacitor must be four units (m=4), not m={size.m}")
    return type(size)(size.model, size.w, size.l)


def binary_units(size, count):
    """The unit of one leg of a device given with m=COUNT."""
    if size.m != count:
        raise ValueError(f"a bit-{count.bit_length() - 1} device must have m={count}, not m={size.m}")
    return size.split(count)


class Block:
    """Placed groups of a cell with their Metal3 tracks by net, in the cell's coordinates."""

    def __init__(self, cell):
        self.cell = cell
        self.groups = []
        self.tracks = {}
        self.top = None

    def stack(self, name, draw):
        """Draw a group in its own subcell with DRAW and place it above the last one."""
        part = self.cell.subcell(f"{self.cell.name}_{name}")
        group, tracks = draw(part)
        dx = -group.bbox.left
        dy = -group.bbox.bottom if self.top is None else self.top + GROUP_GAP - group.bbox.bottom
        self.cell.place(part, dx, dy)
        moved = group.moved(dx, dy)
        self.groups.append(moved)
        for net, boxes in tracks.items():
            self.tracks.setdefault(net, []).extend(box.moved(dx, dy) for box in boxes)
        self.top = moved.bbox.top
        return moved

    @property
    def bbox(self):
        box = db.Box()
        for group in self.groups:
            box += group.bbox
        return box


def mos_group(part, units, nets, tap, supply=None, drain_pitch=TRACK_PITCH):
    row = mos_row(part, units, nets, drain_pitch=drain_pitch)
    ring = guard_ring(part, row.inside, tap)
    if supply is not None:
        tie(part, ring, row.pins[supply])
    pins = dict(row.pins)
    pins.update(ring.pins)
    group = type(ring)(ring.bbox, pins)
    return group, {net: [box] for net, (_, box) in row.pins.items()}


def switch_row(part, sizes, gate, source, tied=False):
    """Binary-weighted switches from each Xj to SOURCE in the LEGS pattern, with a dummy at each end."""
    units = [binary_units(sizes[int(bit)], 2 ** int(bit)) for bit in LEGS]
    row = [(units[0], None)] + [(unit, bit) for unit, bit in zip(units, LEGS)] + [(units[0], None)]
    nets = {str(bit): {"gate": gate.format(bit), "drain": f"X{bit}", "source": source} for bit in BITS}
    return mos_group(part, row, nets, "p", supply=source if tied else None, drain_pitch=LEG_PITCH)


def resistor_group(part, size, rows, nets, quad=False, pitch=TRACK_PITCH, widths=None):
    if quad:
        group = resistor_quad(part, size, nets, widths={net: MAIN_WIRE for net in MAIN})
    else:
        group = resistor_rows(part, size, rows, nets, pitch=pitch, widths=widths)
    return group, {net: [box for _, box in wires] for net, wires in group.tracks.items()}


def branch(cell, sizes):
    """One filter branch: R1's quad, the tuning legs and switches, the shunt switches and the gate resistors.

    Nets are named for the branch: A is the input end of R1, O the output end, Xj the middle of
    tuning leg j and Gj its switch gate. Returns the columns that bring the nets out, by net.
    """
    branches = range(1, 5)
    r1 = equal_sizes(sizes, [f"XR{k}" for k in branches])
    legs = [equal_sizes(sizes, [f"XRL{k}{bit}" for k in branches]) for bit in BITS]
    switches = [equal_sizes(sizes, [f"XM{k}{bit}" for k in branches]) for bit in BITS]
    gates = [equal_sizes(sizes, [f"XRG{k}{bit}" for k in branches]) for bit in BITS]
    shunts = [equal_sizes(sizes, [f"XMH{k}{bit}" for k in branches]) for bit in BITS]
    if len({str(leg_of(leg)) for leg in legs}) != 1 or len({str(gate) for gate in gates}) != 1:
        raise ValueError("the tuning legs, and the gate resistors, must each be of one size")

    block = Block(cell)

    # R1 next to the array, A on the outer tracks and O between the rows, both wide
    block.stack("r1", lambda part: resistor_group(part, r1, None, {"A": ("A", "O")}, quad=True))

    # Tuning legs from A to Xj
    block.stack("legs", lambda part: resistor_group(
        part, legs[0], [LEGS], {str(bit): ("A", f"X{bit}") for bit in BITS}, pitch=LEG_PITCH,
        widths={"A": MAIN_WIRE}))

    # Shunt switches from Xj to VSS, then the tuning switches from Xj to O
    block.stack("shunts", lambda part: switch_row(part, shunts, "PPF{}_N", "VSS", tied=True))
    block.stack("switches", lambda part: switch_row(part, switches, "G{}", "O"))

    # Gate resistors, PPFj below and Gj above
    block.stack("gates", lambda part: resistor_group(
        part, gates[0], ["012"], {str(bit): (f"PPF{bit}", f"G{bit}") for bit in BITS}))

    return join_columns(cell, block)


def join_columns(cell, block):
    """Run each INNER net's tracks right to a Metal4 column beside the rows, each OUTER net's left.

    The nets of the RC path get wide columns and via arrays. Every ring is joined to the VSS
    column on Metal3 at its lower left corner.
    """
    box = block.bbox
    where = {}
    for names, edge, sign in ((INNER, box.right + CHANNEL_GAP, 1), (OUTER, box.left - CHANNEL_GAP, -1)):
        for net in names:
            width = column_width(net)
            where[net] = edge + sign * width // 2
            edge += sign * (width + column_space(net))

    ends = {}
    for net, tracks in block.tracks.items():
        if net not in where:
            raise ValueError(f"net {net} has no column")
        x = where[net]
        for track in tracks:
            y = track.center().y
            edge = track.right if x > track.right else track.left
            route.hwire(cell, "Metal3", edge, x, y, track.height())
            route.via(cell, x, y, "Metal3", "Metal4", *cuts(net))
            ends.setdefault(net, []).append(y)

    # Tie every ring to the VSS column
    for group in block.groups:
        side = group.pin("tap_left")[1]
        y = group.pin("tap_bottom")[1].center().y
        route.via(cell, side.center().x, y, "Metal1", "Metal3")
        route.hwire(cell, "Metal3", where["VSS"], side.center().x, y)
        route.via(cell, where["VSS"], y, "Metal3", "Metal4")
        ends["VSS"].append(y)

    columns = {}
    for net, ys in ends.items():
        columns[net] = route.vwire(cell, "Metal4", where[net], min(ys) - STRAP_INSET, max(ys) + STRAP_INSET,
                                   column_width(net))
    return columns


def column_space(net):
    return LEG_SPACE if net.startswith("X") else COLUMN_SPACE


def column_width(net):
    return MAIN_COLUMN if net in MAIN else route.WIRE["Metal4"]


def cuts(net):
    """Via columns and rows for a net: 3 x 3 on the RC path, one cut elsewhere."""
    return (3, 3) if net in MAIN else (1, 1)


def inverters(cell, sizes):
    """The three bit inverters: an NMOS row in a p-tap ring under a PMOS row in an n-tap ring."""
    block = Block(cell)
    for name, device, supply, tap in (("n", "XMI{}N", "VSS", "p"), ("p", "XMI{}P", "VDD", "n")):
        units = [(sizes[device.format(0)], None)] + [(sizes[device.format(bit)], str(bit)) for bit in BITS]
        units += [(sizes[device.format(0)], None)]
        nets = {str(bit): {"gate": f"PPF{bit}", "drain": f"PPF{bit}_N", "source": supply} for bit in BITS}
        block.stack(name, lambda part: mos_group(part, units, nets, tap, supply=supply))
        block.top += WELL_GAP - GROUP_GAP
    return block


def place(cell, part, trans):
    cell.cell.insert(db.CellInstArray(part.cell.cell_index(), trans))


def moved(pin, trans):
    layer, box = pin
    return layer, box.transformed(trans)


def reach(cell, pin, y, upper="Metal3", grid=(1, 1)):
    """Stretch a Metal4 vertical to height Y and put a via to UPPER (or from Metal3) there."""
    box = pin[1]
    x = box.center().x
    if not box.bottom <= y <= box.top:
        route.vwire(cell, "Metal4", x, min(y, box.bottom), max(y, box.top), box.width())
    if upper == "Metal3":
        route.via(cell, x, y, "Metal3", "Metal4", *grid)
    else:
        route.via(cell, x, y, "Metal4", upper, *grid)


def draw(cell, sizes):
    """Four branches mirrored about the capacitor array, the inverters above and a bias resistor on each side."""
    part = cell.subcell("ppf_branch")
    columns = branch(part, sizes)
    outline = part.cell.bbox()

    # Capacitor array, centred on the origin
    capacitors = cell.subcell("ppf_capacitors")
    unit = equal_sizes(sizes, [f"XC{k}" for k in range(1, 5)])
    array = mim_array(capacitors, unit_of(unit), CAPACITORS, CAPACITOR_NETS, CAPACITOR_SIDES, tied=("VSS_A", "VSS_C"))
    centre = array.bbox.center()
    place(cell, capacitors, db.Trans(-centre.x, -centre.y))
    array = array.moved(-centre.x, -centre.y)

    # Branches at the four corners, each a mirror image of its neighbours
    dx = array.bbox.left - STRIP_GAP - outline.right
    dy = MIDDLE_GAP // 2 - outline.bottom
    trans = {1: db.Trans(0, False, dx, dy), 2: db.Trans(2, True, -dx, dy),
             3: db.Trans(0, True, dx, -dy), 4: db.Trans(2, False, -dx, -dy)}
    for k in BRANCHES:
        place(cell, part, trans[k])
    pins = {k: {net: moved(pin, trans[k]) for net, pin in columns.items()} for k in BRANCHES}

    # Outputs and inputs to the array, each strap at the column's end nearest the middle
    clear = db.Box()
    for net in CAPACITOR_SIDES:
        box = array.pin(net)[1]
        if box.height() >= box.width():
            clear += box
    ports = {}
    for k, (a_net, o_net) in BRANCHES.items():
        for net, end in (("O", o_net), ("A", a_net)):
            column = pins[k][net][1]
            y = column.bottom + STRAP_INSET if column.center().y > 0 else column.top - STRAP_INSET
            ports.setdefault(end, join(cell, pins[k][net], array.pin(end), y, array.bbox, clear))

    # Join the outer columns of the upper and lower branches
    for net in OUTER:
        for upper, lower in ((1, 3), (2, 4)):
            high, low = pins[upper][net][1], pins[lower][net][1]
            route.vwire(cell, "Metal4", high.center().x, low.top, high.bottom)

    # Control and VSS buses above and a VSS bus below the branches, joining the left and right columns
    ceiling = outline.transformed(trans[1]).top
    floor = outline.transformed(trans[3]).bottom - BUS_GAP
    buses = {}
    y = ceiling + BUS_GAP
    for net in OUTER:
        width = GROUND_WIRE if net == "VSS" else route.WIRE["Metal5"]
        y += width // 2
        buses[net] = bus(cell, pins[1][net], pins[2][net], y, width)
        y += width - width // 2 + BUS_SPACE
    ground = bus(cell, pins[3]["VSS"], pins[4]["VSS"], floor - GROUND_WIRE // 2, GROUND_WIRE)

    # Return the Q branches' R1 and legs to the ground buses on their own wide columns
    for k, rail in ((2, buses["VSS"]), (4, ground)):
        reach(cell, pins[k]["A"], rail[1].center().y, "Metal5", grid=(3, 3))
    upper, lower = pins[2]["A"][1], pins[4]["A"][1]
    spine = route.vwire(cell, "Metal4", upper.center().x, lower.top, upper.bottom, MAIN_COLUMN)

    # Inverters above the buses, their gates and outputs dropped to the buses
    logic = cell.subcell("ppf_inverters")
    block = inverters(logic, sizes)
    bus_top = max(box.top for _, box in buses.values())
    shift = db.Trans(-block.bbox.center().x, bus_top + BUS_GAP - block.bbox.bottom)
    place(cell, logic, shift)
    for k, net in enumerate([f"PPF{bit}" for bit in BITS] + [f"PPF{bit}_N" for bit in BITS]):
        x = shift.disp.x + block.bbox.center().x + round((k - 2.5) * INVERTER_PITCH)
        ys = [box.transformed(shift).center().y for box in block.tracks[net]]
        for y in ys:
            route.via(cell, x, y, "Metal3", "Metal4")
        bus_y = buses[net][1].center().y
        route.via(cell, x, bus_y, "Metal4", "Metal5")
        ports.setdefault(net, route.vwire(cell, "Metal4", x, bus_y, max(ys)))

    # Tie the inverter rings to VDD and VSS
    vss_ring, vdd_ring = [group.moved(shift.disp.x, shift.disp.y) for group in block.groups]
    drop(cell, vss_ring.pin("tap_left")[1], "center", buses["VSS"][1].center().y)
    ports["VDD"] = vdd_ring.pin("tap_left")
    ports["VSS"] = spine

    # A bias resistor above the array for IN_P and one below it for IN_N, each input track facing the array
    rb = equal_sizes(sizes, ["XRB1", "XRB2"])
    for net, above in (("IN_P", True), ("IN_N", False)):
        bias = cell.subcell(f"ppf_bias_{net.lower()}")
        ends = (net, "VSS") if above else ("VSS", net)
        group, tracks = resistor_group(bias, rb, ["R"], {"R": ends})
        tie(bias, group, group.pins["VSS"])
        if above:
            y = array.bbox.top + BIAS_GAP - group.bbox.bottom
        else:
            y = array.bbox.bottom - BIAS_GAP - group.bbox.top
        shift = db.Trans(-group.bbox.center().x, y)
        place(cell, bias, shift)
        resistor = group.moved(shift.disp.x, shift.disp.y)
        track = tracks[net][0].transformed(shift)
        rise(cell, track, array.pin(net)[1])

        # Join the ring to the array ring, and to the VSS bus on its far side
        near, far = ("tap_bottom", "tap_top") if above else ("tap_top", "tap_bottom")
        band = array.pin(far)[1]
        low, high = sorted((band.center().y, resistor.pin(near)[1].center().y))
        cell.box("Metal1", db.Box(-um(1), low, um(1), high))
        target = buses["VSS"][1] if above else ground[1]
        drop(cell, resistor.pin(far)[1], "left", target.center().y)

    # Label the ports
    for net in ("IN_P", "IN_N", "I_P", "I_N", "Q_P", "Q_N", "PPF0", "PPF1", "PPF2", "VDD", "VSS"):
        cell.port(net, ports[net])


def bus(cell, left, right, y, width):
    """A Metal5 bus of WIDTH at height Y between two Metal4 columns, each stretched to it."""
    grid = (1, 3) if width > route.WIRE["Metal5"] else (1, 1)
    for column in (left, right):
        reach(cell, column, y, "Metal5", grid=grid)
    return route.hwire(cell, "Metal5", left[1].center().x, right[1].center().x, y, width)


def drop(cell, band, where, y):
    """Take a Metal1 ring side down or up on Metal4 to a Metal5 bus at height Y."""
    x = band.center().x if where == "center" else band.left + um(1)
    start = band.center().y
    route.via(cell, x, start, "Metal1", "Metal4")
    route.vwire(cell, "Metal4", x, min(start, y), max(start, y))
    route.via(cell, x, y, "Metal4", "Metal5")


def rise(cell, track, spine):
    """Join a horizontal Metal3 track to a horizontal Metal4 spine with a Metal4 riser where both lie."""
    x = min(max(track.center().x, spine.left + STRAP_INSET), spine.right - STRAP_INSET)
    if not track.left <= x <= track.right:
        route.hwire(cell, "Metal3", x, track.center().x, track.center().y)
    route.via(cell, x, track.center().y, "Metal3", "Metal4")
    route.vwire(cell, "Metal4", x, min(track.center().y, spine.center().y), max(track.center().y, spine.center().y))


def join(cell, column, spine, y, outside, clear):
    """Join a branch column to an array spine on the RC path with a wide Metal3 strap.

    The strap lands beyond the spine's end, outside the box OUTSIDE for a horizontal spine, so
    that its vias sit clear of the array's own. A vertical spine is met at the height of its nearer
    end, a horizontal one with a Metal4 riser from the strap at height Y, the column's nearest end.
    """
    box = spine[1]
    x = column[1].center().x
    if box.height() >= box.width():
        # Meet the column at its own track where that lies past every spine's end, else well clear of them
        sign = 1 if y > box.center().y else -1
        end = clear.top if sign > 0 else clear.bottom
        level = y if sign * (y - end) >= STRAP_REACH else end + sign * STRAP_REACH
        if 0 < abs(level - y) < STRAP_CLEAR:
            level = y + sign * STRAP_CLEAR
        reach(cell, spine, level, grid=(3, 3))
        reach(cell, column, level, grid=(3, 3))
        return route.hwire(cell, "Metal3", x, box.center().x, level, MAIN_WIRE)

    level = box.center().y
    if x < box.center().x:
        end = outside.left - STRAP_REACH - MAIN_COLUMN // 2
        route.hwire(cell, "Metal4", end - VIA_REACH, box.left + box.height(), level, box.height())
    else:
        end = outside.right + STRAP_REACH + MAIN_COLUMN // 2
        route.hwire(cell, "Metal4", box.right - box.height(), end + VIA_REACH, level, box.height())
    route.vwire(cell, "Metal4", end, min(y, level) - VIA_REACH, max(y, level) + VIA_REACH, MAIN_COLUMN)
    route.via(cell, end, y, "Metal3", "Metal4", 3, 3)
    reach(cell, column, y, grid=(3, 3))
    return route.hwire(cell, "Metal3", x, end, y, MAIN_WIRE)


if __name__ == "__main__":
    sizes = from_netlist(netlist)  # noqa: F821 (set by klayout -rd)
    cell = Cell("ppf")
    draw(cell, sizes)
    cell.write(gds)  # noqa: F821
