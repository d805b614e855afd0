# Polyphase filter
import klayout.db as db

from kinvec import Cell, route
from kinvec.primitives import guard_ring, mos_row
from kinvec.primitives.guard_ring import tie
from kinvec.primitives.mim_array import _fill as fill
from kinvec.primitives.mim_array import mim_bank
from kinvec.primitives.resistor_quad import resistor_rows
from kinvec.sizes import from_netlist
from kinvec.tech import METALS, VIAS, um
from layout import ppf_branch
from layout.ppf_branch import BITS, equal_sizes

# Branch k's input and output nets; the branch cell calls them A and O
BRANCHES = {1: ("IN_P", "I_P"), 2: ("VSS", "Q_P"), 3: ("IN_N", "I_N"), 4: ("VSS", "Q_N")}

# Capacitor units, top row first: C1 (A), C2 (B), C3 (C) and C4 (D), four units each. Every
# capacitor's centroid is the bank's centre, and the map is its own mirror image about both axes
# with A and B, and A and C, exchanged, as the branches are. The outputs are the bottom plates.
CAPACITORS = ["BDCA", "ACDB", "CABD", "DBAC"]
CAPACITOR_NETS = {"A": ("VSS", "I_P"), "B": ("IN_P", "Q_P"), "C": ("VSS", "I_N"), "D": ("IN_N", "Q_N")}

# Static nets of the branches, which leave each branch on its outer side; N is the inverted bit
STATIC = ["N0", "N1", "N2", "PPF0", "PPF1", "PPF2", "VSS"]

BRANCH_GAP = um(3.0)
MIDDLE_GAP = um(2.0)
COLUMN_GAP = um(1.5)
COLUMN_PITCH = um(0.8)
BUS_GAP = um(1.5)
GROUND_WIRE = um(1.0)
WELL_GAP = um(2.5)
BIAS_GAP = um(2.0)
RING_TIE = um(1.0)
BRIDGE = um(2.0)
LANDING = um(2.0)
STACK = um(2.6)
OUTSIDE = um(1.5)
TOP_STEP = um(0.42)
TOP_STEP2 = um(0.98)
STRAP = um(1.64)
STRAP_SPACE = um(2.0)
RING_REACH = um(3.0)
BUS_SPACE = um(0.6)
BIAS_TIE = um(2.0)


def unit_of(size):
    """One of the four parallel units of a capacitor given with m=4."""
    if size.m != 4:
        raise ValueError(f"a filter capacitor must be four units (m=4), not m={size.m}")
    return type(size)(size.model, size.w, size.l)


def moved(pin, trans):
    layer, box = pin
    return layer, box.transformed(trans)


def mos_group(part, units, nets, tap, supply=None):
    row = mos_row(part, units, nets)
    ring = guard_ring(part, row.inside, tap)
    if supply is not None:
        tie(part, ring, row.pins[supply])
    pins = dict(row.pins)
    pins.update(ring.pins)
    return type(ring)(ring.bbox, pins)


def inverters(cell, sizes):
    """The three bit inverters: an NMOS row in a p-tap ring under a PMOS row in an n-tap ring.

    Returns the two rings and the Metal3 tracks by net, in CELL's coordinates.
    """
    groups, tracks = [], {}
    top = None
    for name, device, supply, tap in (("n", "XMI{}N", "VSS", "p"), ("p", "XMI{}P", "VDD", "n")):
        part = cell.subcell(f"{cell.name}_{name}")
        units = [(sizes[device.format(0)], None)] + [(sizes[device.format(bit)], str(bit)) for bit in BITS]
        units += [(sizes[device.format(0)], None)]
        nets = {str(bit): {"gate": f"PPF{bit}", "drain": f"PPF{bit}_N", "source": supply} for bit in BITS}
        group = mos_group(part, units, nets, tap, supply=supply)
        dy = 0 if top is None else top + WELL_GAP - group.bbox.bottom
        dx = -group.bbox.left
        cell.place(part, dx, dy)
        group = group.moved(dx, dy)
        groups.append(group)
        for net, (layer, box) in group.pins.items():
            if not net.startswith("tap"):
                tracks.setdefault(net, []).append(box)
        top = group.bbox.top
    return groups, tracks


def top_via2(cell, x, y):
    """A TopVia2 centred at (x, y) with its TopMetal1 and TopMetal2 pads."""
    cut = um(0.9)
    box = db.Box(x - cut // 2, y - cut // 2, x + cut - cut // 2, y + cut - cut // 2)
    cell.box("TopVia2", box)
    cell.box("TopMetal1", box.enlarged(um(0.5), um(0.5)))
    cell.box("TopMetal2", box.enlarged(um(0.55), um(0.55)))


def array(cell, box, bottom, top):
    """Metal pads of BOX from BOTTOM to TOP (Metal3 to Metal5) joined by via arrays filling it."""
    metals = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for metal in metals:
        cell.box(metal, box)
    for lower, upper in zip(metals, metals[1:]):
        fill(cell, VIAS[(lower, upper)], box)


def descend(cell, x, y, layer):
    """A via stack at (x, y) from LAYER (Metal4 up to TopMetal2) down to Metal3, arrays where the cuts are small."""
    if layer == "TopMetal2":
        for dy in (-TOP_STEP2, TOP_STEP2):
            top_via2(cell, x, y + dy)
        layer = "TopMetal1"
    if layer == "TopMetal1":
        for dx in (-TOP_STEP, TOP_STEP):
            for dy in (-TOP_STEP, TOP_STEP):
                route.top_via(cell, x + dx, y + dy, "Metal5")
        layer = "Metal5"
    array(cell, db.Box(x - STACK // 2, y - STACK // 2, x + STACK // 2, y + STACK // 2), "Metal3", layer)


def reach(cell, pin, y):
    """Stretch a vertical spine PIN to height Y on its own layer."""
    layer, box = pin
    if box.bottom <= y <= box.top:
        return
    cell.box(layer, db.Box(box.left, min(y, box.bottom), box.right, max(y, box.top)))


def band_to_column(cell, band, x):
    """Join a guard ring's Metal1 band to the Metal4 VSS column at x on Metal3; returns the join's height."""
    y = band.center().y
    route.via(cell, band.center().x, y, "Metal1", "Metal3")
    route.hwire(cell, "Metal3", band.center().x, x, y)
    route.via(cell, x, y, "Metal3", "Metal4")
    return y


def draw(cell, sizes):
    """The capacitor bank in the middle, a branch at each corner facing it, the static nets round the outside."""
    # Capacitor bank, centred on the origin
    bank_cell = cell.subcell("ppf_capacitors")
    unit = equal_sizes(sizes, [f"XC{k}" for k in range(1, 5)])
    ends = {"I_P": "top left", "Q_P": "top right", "I_N": "bottom left", "Q_N": "bottom right"}
    bank = mim_bank(bank_cell, unit_of(unit), CAPACITORS, CAPACITOR_NETS, ends)
    units = db.Box()
    for placed in bank.units:
        units += placed.bbox
    centre = units.center()
    corners = [placed.bbox.moved(-centre.x, -centre.y).center() for placed in bank.units
               if placed.dummy and placed.bbox.center().y != centre.y and placed.row in (0, max(each.row for each in bank.units))
               and placed.column in (0, max(each.column for each in bank.units))]
    pitch_y = bank.pitch[1]
    cell.place(bank_cell, -centre.x, -centre.y)
    bank = bank.moved(-centre.x, -centre.y)

    # VSS spines right of the bank, mirror images of its input spines, each feeding the Q branch
    # that mirrors the I branch its input feeds, so that R2 returns to VSS as R1 comes from its input
    returns = {}
    for net in ("IN_P", "IN_N"):
        layer, spine = bank.pin(net)
        returns[net] = (layer, cell.box(layer, db.Box(-spine.right, spine.bottom, -spine.left, spine.top)))
    (_, upper), (_, lower) = returns["IN_P"], returns["IN_N"]
    # Strap the bank's ground, its dummies, to the VSS TopMetal1 spine at the two right corners, and
    # strap the left corners as far towards the input spine, so that the I and Q outputs' spines see alike
    (_, vss_spine), (_, in_spine) = returns["IN_N"], bank.pin("IN_N")
    for point in corners:
        if point.x > 0:
            cell.box("TopMetal1", db.Box(point.x, point.y - STRAP // 2, vss_spine.right, point.y + STRAP // 2))
        else:
            cell.box("TopMetal1", db.Box(in_spine.right + STRAP_SPACE, point.y - STRAP // 2, point.x, point.y + STRAP // 2))

    # join them across a row's middle, clear of the gap tracks
    cell.box("TopMetal2", db.Box(min(upper.left, lower.left), pitch_y // 2 - BRIDGE // 2, max(upper.right, lower.right),
                                 pitch_y // 2 + BRIDGE // 2))
    top_via2(cell, lower.center().x, pitch_y // 2)

    # Branches above and below it, each a mirror image of its neighbours
    part = cell.subcell("ppf_branch")
    pins = ppf_branch.draw(part, sizes)
    outline = part.cell.bbox()
    dx = -MIDDLE_GAP // 2 - outline.right
    dy = bank.bbox.top + BRANCH_GAP - outline.bottom
    trans = {1: db.Trans(0, False, dx, dy), 2: db.Trans(2, True, -dx, dy),
             3: db.Trans(0, True, dx, -dy), 4: db.Trans(2, False, -dx, -dy)}
    for k in BRANCHES:
        cell.place(part, trans=trans[k])
    branch = {k: {net: moved(pin, trans[k]) for net, pin in pins.items()} for k in BRANCHES}
    ports = {}

    # Outputs: each bank spine end straight on Metal5 to its branch's O bus, down through a large via
    # array, which stands in series with a filter capacitor
    for k, (a_net, o_net) in BRANCHES.items():
        _, end = bank.pin(o_net)
        bus = branch[k]["O"][1]
        x, y = end.center().x, bus.center().y
        route.vwire(cell, "Metal5", x, min(y, end.center().y), max(y, end.center().y), end.width())
        if not bus.left <= x <= bus.right:
            route.hwire(cell, "Metal3", x, bus.left if x < bus.left else bus.right, y, bus.height())
        array(cell, db.Box(x - LANDING // 2, y - LANDING // 2, x + LANDING // 2, y + LANDING // 2), "Metal3", "Metal5")
        ports[o_net] = branch[k]["O"]

    # Inputs: the I branches' A buses from the bank's input spines, which hold the ports, so that the
    # wiring between a port and its Q capacitor is the bank's own; the Q branches' A buses to their rings
    # Each spine runs on its own layer along the gap between the bank and the branch, then up or down
    # outside the branch to its A bus, so that it passes over none of the branch's wiring
    mirrors = {2: "IN_P", 4: "IN_N"}
    feeds = []
    for k, (a_net, o_net) in BRANCHES.items():
        bus = branch[k]["A"][1]
        y = bus.center().y
        layer, spine = bank.pin(a_net) if a_net != "VSS" else returns[mirrors[k]]
        x, width = spine.center().x, spine.width()
        facing = branch[k]["tap_bottom"][1]
        upper = facing.center().y > 0
        gap_y = (facing.bottom + bank.bbox.top) // 2 if upper else (facing.top + bank.bbox.bottom) // 2
        outer = branch[k]["tap_left"][1]
        out_x = outer.left - OUTSIDE - width // 2 if x < 0 else outer.right + OUTSIDE + width // 2
        reach(cell, (layer, spine), gap_y)
        cell.box(layer, db.Box(min(x, out_x) - width // 2, gap_y - width // 2, max(x, out_x) + width // 2, gap_y + width // 2))
        feeds.append(cell.box(layer, db.Box(out_x - width // 2, min(gap_y, y) - width // 2, out_x + width // 2,
                                            max(gap_y, y) + width // 2)))
        descend(cell, out_x, y, layer)
        edge = bus.left if out_x < bus.left else bus.right
        route.hwire(cell, "Metal3", out_x, edge, y, bus.height())
        if a_net != "VSS":
            ports[a_net] = bank.pin(a_net)
            continue

        # the VSS spines join the rest of VSS through the Q branch's ring, beside the A bus's stack
        band = branch[k]["tap_left"][1]
        route.via(cell, band.center().x, y, "Metal1", "Metal3")

    # Tie every branch ring to the bank's ring on Metal1 across the gap between them
    for k in BRANCHES:
        band = branch[k]["tap_bottom"][1]
        facing = bank.pin("tap_top" if band.center().y > 0 else "tap_bottom")[1]
        x = band.right - RING_TIE if band.center().x < 0 else band.left + RING_TIE
        low, high = sorted((band.center().y, facing.center().y))
        cell.box("Metal1", db.Box(x - RING_TIE // 2, low, x + RING_TIE // 2, high))

    # Static columns beside the branches, each joining the two branches of its side
    columns = {}
    for side, (upper, lower) in (("left", (1, 3)), ("right", (2, 4))):
        sign = -1 if side == "left" else 1
        spines = [box for _, box in (bank.pin("IN_P"), bank.pin("IN_N"))] + [box for _, box in returns.values()] + feeds
        edge = min([branch[upper][net][1].left for net in STATIC[:-1]] + [box.left for box in spines]) if sign < 0 else \
            max([branch[upper][net][1].right for net in STATIC[:-1]] + [box.right for box in spines])
        for k, net in enumerate(STATIC):
            x = edge + sign * (COLUMN_GAP + k * COLUMN_PITCH)
            ys = []
            for number in (upper, lower):
                if net == "VSS":
                    band = branch[number]["tap_left"][1]
                    y = band.bottom + RING_REACH if number in (1, 2) else band.top - RING_REACH
                    route.via(cell, band.center().x, y, "Metal1", "Metal3")
                    route.hwire(cell, "Metal3", band.center().x, x, y)
                else:
                    track = branch[number][net][1]
                    y = track.center().y
                    route.hwire(cell, "Metal3", track.left if sign < 0 else track.right, x, y)
                route.via(cell, x, y, "Metal3", "Metal4")
                ys.append(y)
            columns[(side, net)] = (x, ys)

    # Buses above the upper branches join the two sides; the inverters sit above them
    ceiling = max(branch[k]["tap_top"][1].top for k in (1, 2))
    buses = {}
    y = ceiling + BUS_GAP
    for net in STATIC:
        width = GROUND_WIRE if net == "VSS" else route.WIRE["Metal5"]
        y += width // 2
        centre = y
        xs = []
        for side in ("left", "right"):
            x, ys = columns[(side, net)]
            route.vwire(cell, "Metal4", x, min(ys), centre)
            route.via(cell, x, centre, "Metal4", "Metal5")
            xs.append(x)
        buses[net] = route.hwire(cell, "Metal5", xs[0], xs[1], centre, width)
        y = centre + width - width // 2 + BUS_SPACE
    for side in ("left", "right"):
        x, ys = columns[(side, "VSS")]
        route.vwire(cell, "Metal4", x, min(ys), max(ys))

    # Left of the columns, beside the bank: IN_P's bias resistor, the bit inverters and IN_N's bias resistor
    left = min(x for (side, _), (x, _) in columns.items() if side == "left") - COLUMN_PITCH
    vss_x, vss_ys = columns[("left", "VSS")]
    logic = cell.subcell("ppf_inverters")
    rings, tracks = inverters(logic, sizes)
    box = rings[0].bbox + rings[1].bbox
    shift = db.Trans(left - BIAS_GAP - box.right, -box.center().y)
    cell.place(logic, trans=shift)
    vss_ring, vdd_ring = [ring.moved(shift.disp.x, shift.disp.y) for ring in rings]

    # each inverter track runs right to its column
    for net, boxes in tracks.items():
        if net not in [f"PPF{bit}" for bit in BITS] + [f"PPF{bit}_N" for bit in BITS]:
            continue
        column = "N" + net[3] if net.endswith("_N") else net
        x, ys = columns[("left", column)]
        for track in boxes:
            track = track.transformed(shift)
            route.hwire(cell, "Metal3", track.right, x, track.center().y)
            route.via(cell, x, track.center().y, "Metal3", "Metal4")
            ys.append(track.center().y)
        route.vwire(cell, "Metal4", x, min(ys), max(ys))
        if not net.endswith("_N"):
            ports.setdefault(net, ("Metal3", boxes[0].transformed(shift)))

    # the inverters' ptap ring to the VSS column
    vss_ys.append(band_to_column(cell, vss_ring.pin("tap_right")[1], vss_x))
    ports["VDD"] = vdd_ring.pin("tap_top")
    ports["VSS"] = returns["IN_N"]

    # A bias resistor for each input above and below the inverters, joined to its bank spine
    rb = equal_sizes(sizes, ["XRB1", "XRB2"])
    logic_box = box.transformed(shift)
    for net, above in (("IN_P", True), ("IN_N", False)):
        bias = cell.subcell(f"ppf_bias_{net.lower()}")
        # the input's end faces the inverters, away from the gap where the spine turns
        group = resistor_rows(bias, rb, ["R"], {"R": (net, "VSS") if above else ("VSS", net)})
        tie(bias, group, group.pins["VSS"])
        track = group.pins[net][1]
        y = logic_box.top + WELL_GAP - group.bbox.bottom if above else logic_box.bottom - WELL_GAP - group.bbox.top
        shift = db.Trans(logic_box.right - group.bbox.right, y)
        cell.place(bias, trans=shift)
        moved_track = track.transformed(shift)
        layer, spine = bank.pin(net)
        x = spine.center().x
        route.hwire(cell, "Metal3", moved_track.right, x, moved_track.center().y, moved_track.height())
        reach(cell, (layer, spine), moved_track.center().y)
        descend(cell, x, moved_track.center().y, layer)
        ring = group.moved(shift.disp.x, shift.disp.y)
        vss_ys.append(band_to_column(cell, ring.pin("tap_right")[1], vss_x))
    route.vwire(cell, "Metal4", vss_x, min(vss_ys), max(vss_ys))

    # Label the ports
    for net in ("IN_P", "IN_N", "I_P", "I_N", "Q_P", "Q_N", "PPF0", "PPF1", "PPF2", "VDD", "VSS"):
        cell.port(net, ports[net])


if __name__ == "__main__":
    sizes = from_netlist(netlist)  # noqa: F821 (set by klayout -rd)
    cell = Cell("ppf")
    draw(cell, sizes)
    cell.write(gds)  # noqa: F821
