# PPF branch
import klayout.db as db

from kinvec import Cell, devices, route
from kinvec.devices import Size
from kinvec.primitives import guard_ring
from kinvec.tech import um

BITS = range(3)

# Stripes and gates of the three strips, left to right. A leg's switch runs from A to its node
# Xb, its shunt from Xb to VSS, and the clamp from the switch gate Gb to VSS; N is the inverted bit.
# Each X stripe is shared by two fingers of one bit, so a bit's fingers sit together, and the X0
# ends of the switch and shunt strips face each other.
SWITCHES = (["A", "X2", "A", "X2", "A", "X1", "A", "X0"], ["G2", "G2", "G2", "G2", "G1", "G1", "G0"])
SHUNTS = (["X0", "VSS", "X1", "VSS", "X2", "VSS", "X2", "VSS"], ["N0", "N1", "N1", "N2", "N2", "N2", "N2"])
CLAMPS = (["VSS", "G0", "VSS", "G1", "VSS", "G2", "VSS"], ["N0", "N0", "N1", "N1", "N2", "N2"])

# Leg resistors along the row under the switch strip, in the order of its X stripes
LEGS = "2222110"

# Diffusion between fingers; the clamp's gate-net stripes are wider, so that their vias clear the gate pads
STRIPE = um(0.38)
WIDE = um(0.90)
CONTACT = um(0.16)
CONTACT_PITCH = um(0.37)
CONTACT_END = um(0.07)
GATE_EXTENSION = um(0.18)
PAD_Y = um(0.35)
PAD_HALF = um(0.145)
PAD_REACH = um(0.11)
POLY_HALF = um(0.15)
POLY_TOP = um(0.50)
OVERLAP = um(0.08)
ISLAND_GAP = um(0.30)
STRIP_GAP = um(1.2)
STRIPE_VIA = um(0.25)
STRIPE_TAP = um(0.67)

# Heights below the strips: the VSS rail, the A bus and the three X buses, then the leg resistors
RAIL_GAP = um(0.6)
RAIL = um(0.5)
BUS_GAP = um(0.9)
BUS_PITCH = um(0.7)
X_GAP = um(1.6)
LEG_CLEAR = um(0.9)
LEG_PITCH = um(1.02)
O_GAP = um(0.9)
O_WIRE = um(0.9)
A_WIRE = um(1.0)

# Tracks above the strips, then the gate resistors and the bits
TRACK_GAP = um(1.0)
TRACK_PITCH = um(0.6)
GATE_GAP = um(0.9)
BIT_GAP = um(0.9)
R1_GAP = um(1.2)
R1_SPACE = um(0.7)
STRIPE_OFFSET = um(0.8)
BLOCK_CLEAR = um(1.6)
MID_GAP = um(1.2)
MID_WIRE = um(0.4)
MIM_ENCLOSURE = um(0.6)
MIM_SPACE = um(0.6)
ISLAND = um(0.62)
GATE_PITCH = um(1.0)
CLAMP_GAP = um(0.6)
CAP_GAP = um(0.8)
CAP_PITCH = um(1.6)
CAP_JOIN = um(0.3)
LANDING = um(0.9)
CAP_NECK = um(0.12)
MARGIN = um(0.7)
EXIT = um(1.0)
M2_REACH = um(0.25)
PAD_GROWTH = um(0.45)
R1_GROWTH = um(0.87)

# Implant and block layers of a resistor leg, which a row fills between its legs
BLOCKS = {"SalBlock": (28, 0), "pSD": (14, 0), "nSD": (7, 0), "EXTBlock": (111, 0)}


def equal_sizes(sizes, names):
    """The one size that every instance in NAMES has; the four branches must be drawn alike."""
    found = {str(sizes[name]) for name in names}
    if len(found) != 1:
        raise ValueError(f"{', '.join(names)} differ in size, so the branches cannot share one layout: {sorted(found)}")
    return sizes[names[0]]


def unit_of(size, count):
    """One unit of a device that the schematic gives as COUNT parallel units (m=COUNT)."""
    if size.m != count:
        raise ValueError(f"{size.model} w={size.w} of m={size.m} must be {count} units")
    return Size(size.model, size.w, size.l, size.ng, 1, size.b)


def single(size, kind="nmos"):
    if size.kind != kind or size.ng != 1:
        raise ValueError(f"{size} must be single {kind} fingers (ng=1)")
    return size


def leg_sizes(sizes):
    """The sizes of one branch, checked alike in all four branches and over the bits."""
    branches = range(1, 5)

    def per_bit(prefix, count):
        units = [unit_of(equal_sizes(sizes, [f"{prefix}{k}{bit}" for k in branches]), count(bit)) for bit in BITS]
        if len({str(unit) for unit in units}) != 1:
            raise ValueError(f"the units of {prefix} must be of one size over the three bits")
        return units[0]

    found = {
        "r1": unit_of(equal_sizes(sizes, [f"XR{k}{half}" for k in branches for half in "AB"]), 4),
        "cm": equal_sizes(sizes, [f"XCM{k}" for k in branches]),
        "leg": per_bit("XRL", lambda bit: 2 ** bit),
        "switch": single(per_bit("XM", lambda bit: 2 ** bit)),
        "shunt": single(per_bit("XMH", lambda bit: 2 ** bit)),
        "clamp": single(per_bit("XMG", lambda bit: 2)),
        "gate": per_bit("XRG", lambda bit: 1),
        "caps": [single(equal_sizes(sizes, [f"XMC{k}{bit}" for k in branches])) for bit in BITS],
    }
    return found


def offsets(size):
    """The lower and upper end pads and the box of one leg of SIZE, relative to its body's lower left corner."""
    probe = devices.resistor(Cell("probe"), size, 0, 0)
    return probe.terminals[0][1], probe.terminals[1][1], probe.bbox


def fill_row(cell, parts):
    """Cover the gaps between the legs of one row with each block layer that the legs draw."""
    probe = Cell("probe")
    first = parts[0]
    devices.resistor(probe, first.size, 0, 0)
    for number, datatype in BLOCKS.values():
        index = probe.layout.find_layer(number, datatype)
        if index is None:
            continue
        region = db.Region(probe.cell.begin_shapes_rec(index))
        if region.is_empty():
            continue
        box = region.bbox()
        left = min(part.body.left for part in parts) + box.left
        right = max(part.body.right for part in parts) + box.right - first.body.width()
        cell.cell.shapes(cell.layout.layer(number, datatype)).insert(
            db.Box(left, first.body.bottom + box.bottom, right, first.body.bottom + box.top))


class Strip:
    """One NMOS strip: the net and x of every stripe and gate, dummies included, and its active boxes."""

    def __init__(self):
        self.stripes, self.stripe_x, self.gates, self.gate_x, self.flanks, self.actives = [], [], [], [], [], []

    def add_stripe(self, net, x):
        self.stripes.append(net)
        self.stripe_x.append(x)
        return len(self.stripes) - 1


def draw_strip(cell, size, stripes, gates, x, wide=(), tie="VSS", below=(), ends=True, ends_only=None):
    """Draw a strip of single fingers from X, gate heads above, contacts on every stripe.

    A strip that ends in a stripe on TIE takes its dummy finger on that stripe; any other end gets a
    dummy island of its own beyond a gap. Stripes whose net is in WIDE are drawn wider, and gates
    whose net is in BELOW take their heads below the strip. Without ENDS no dummy is added, for a
    strip that stands between others in one row. ENDS_ONLY maps a net to ("top" or "bottom", length):
    its stripes are contacted over that length at that end only, which keeps their Metal1 away from
    the gates where the diffusion's own resistance is small beside the device's.
    """
    ends_only = ends_only or {}
    width, length = um(size.w), um(size.l)
    stripes, gates = list(stripes), list(gates)
    left_island, right_island = ends and stripes[0] != tie, ends and stripes[-1] != tie
    if ends and not left_island:
        stripes, gates = [tie] + stripes, [tie] + gates
    if ends and not right_island:
        stripes, gates = stripes + [tie], gates + [tie]
    strip = Strip()

    def island(start, outer):
        box = cell.box("Activ", db.Box(start, 0, start + 2 * STRIPE + length, width))
        strip.actives.append(box)
        first = strip.add_stripe(tie, start + STRIPE // 2)
        second = strip.add_stripe(tie, start + STRIPE + length + STRIPE // 2)
        strip.gates.append(tie)
        strip.gate_x.append(start + STRIPE + length // 2)
        strip.flanks.append((first, second, first if outer == "left" else second))
        return box.right

    if left_island:
        x = island(x, "left") + ISLAND_GAP
    start = x
    previous = None
    for k, net in enumerate(stripes):
        stripe = WIDE if net in wide else STRIPE
        index = strip.add_stripe(net, x + stripe // 2)
        if previous is not None:
            outer = previous if k == 1 and not left_island else index
            strip.flanks[-1] = (previous, index, outer)
        x += stripe
        if k < len(gates):
            strip.gates.append(gates[k])
            strip.gate_x.append(x + length // 2)
            strip.flanks.append(None)
            x += length
        previous = index
    strip.actives.append(cell.box("Activ", db.Box(start, 0, x, width)))
    strip.left, strip.right = strip.actives[0].left, x
    if right_island:
        strip.right = island(x + ISLAND_GAP, "right")

    # Contacts and Metal1 on every stripe, or on one end of a stripe in ENDS_ONLY
    for net, middle in zip(strip.stripes, strip.stripe_x):
        low, high = 0, width
        if net in ends_only:
            reach = ends_only[net][1]
            low, high = (width - reach, width) if ends_only[net][0] == "top" else (0, reach)
        y = low + CONTACT_END
        while y + CONTACT + CONTACT_END <= high:
            cell.box("Cont", db.Box(middle - CONTACT // 2, y, middle + CONTACT // 2, y + CONTACT))
            y += CONTACT_PITCH
        cell.box("Metal1", db.Box(middle - CONTACT // 2, low, middle + CONTACT // 2, high))

    # Fingers with a head, a contact and a Metal1 pad above the strip
    strip.pad_y = width + PAD_Y
    for net, middle in zip(strip.gates, strip.gate_x):
        shapes = [("GatPoly", db.Box(middle - length // 2, -GATE_EXTENSION, middle + length // 2, width + GATE_EXTENSION)),
                  ("GatPoly", db.Box(middle - POLY_HALF, width + GATE_EXTENSION - OVERLAP, middle + POLY_HALF, width + POLY_TOP)),
                  ("Cont", db.Box(middle - CONTACT // 2, strip.pad_y - CONTACT // 2, middle + CONTACT // 2, strip.pad_y + CONTACT // 2)),
                  ("Metal1", db.Box(middle - PAD_HALF, strip.pad_y - PAD_HALF, middle + PAD_HALF, strip.pad_y + PAD_HALF + PAD_REACH))]

        # mirror a lower head about the strip's middle
        flip = db.Trans(db.Trans.M0, db.Vector(0, width)) if net in below else db.Trans()
        for layer, box in shapes:
            cell.box(layer, box.transformed(flip))

    # Each dummy's gate joined above the strip to its outer tie stripe
    for net, gate, flank in zip(strip.gates, strip.gate_x, strip.flanks):
        if net != tie:
            continue
        side = strip.stripe_x[flank[2]]
        cell.box("Metal1", db.Box(side - CONTACT // 2, width - OVERLAP, side + CONTACT // 2, strip.pad_y + PAD_HALF))
        cell.box("Metal1", db.Box(min(side, gate) - CONTACT // 2, strip.pad_y - PAD_HALF,
                                  max(side, gate) + CONTACT // 2, strip.pad_y + PAD_HALF))
    strip.width = width
    return strip


def cap_device(cell, size, x, y):
    """A compensation capacitor: one NMOS finger from the kit's PCell, both sides joined on Metal1
    above it, and a poly head with its pad below it. Returns the device, the join and the pad."""
    mos = devices.mos(cell, size, x, y)
    gate = mos.gates[0]
    middle = gate.center().x
    left, right = mos.stripes[0], mos.stripes[-1]
    join = cell.box("Metal1", db.Box(left.left, left.top - OVERLAP, right.right, mos.active.top + CAP_JOIN))
    cell.box("Metal1", db.Box(left.left, left.bottom, left.right, join.top))
    cell.box("Metal1", db.Box(right.left, right.bottom, right.right, join.top))
    neck = gate.bottom - CAP_NECK
    head_y = neck - um(0.25)
    cell.box("GatPoly", db.Box(gate.left, neck, gate.right, gate.bottom + OVERLAP // 2))
    cell.box("GatPoly", db.Box(middle - POLY_HALF, neck - um(0.42), middle + POLY_HALF, neck))
    cell.box("Cont", db.Box(middle - CONTACT // 2, head_y - CONTACT // 2, middle + CONTACT // 2, head_y + CONTACT // 2))
    pad = cell.box("Metal1", db.Box(middle - PAD_HALF, head_y - PAD_HALF - um(0.2), middle + PAD_HALF, head_y + PAD_HALF))
    return mos, join, pad


def mim_cap(cell, size, x, y, tie_x):
    """A cmim centred at (X, Y): its Metal5 bottom plate dropped to Metal2 there, its top plate out on
    TopMetal1 to a TopVia1 and a stack down to Metal1 at TIE_X."""
    if size.kind != "cmim" or size.m != 1:
        raise ValueError(f"CM must be one cmim, not {size}")
    half_w, half_l = um(size.w) // 2, um(size.l) // 2
    mim = cell.box("MIM", db.Box(x - half_w, y - half_l, x + half_w, y + half_l))
    plate = cell.box("Metal5", mim.enlarged(MIM_ENCLOSURE, MIM_ENCLOSURE))
    cut = um(0.42)
    cell.box("Vmim", db.Box(x - cut // 2, y - cut // 2, x + cut // 2, y + cut // 2))
    route.via(cell, x, y, "Metal2", "Metal5", 2, 2)
    sign = 1 if tie_x > x else -1
    reach = max(plate.right + MIM_SPACE + ISLAND // 2, tie_x) if sign > 0 else min(plate.left - MIM_SPACE - ISLAND // 2, tie_x)
    strap = um(1.64)
    cell.box("TopMetal1", db.Box(min(x - strap // 2, reach), y - strap // 2, max(x + strap // 2, reach), y + strap // 2))
    cell.box("TopMetal1", db.Box(reach - strap // 2, y - strap // 2, reach + strap // 2, y + strap // 2))
    route.top_via(cell, reach, y, "Metal1")
    return mim


def strap_to(cell, x, y, target, landed=None, top="Metal3", start=(1, 1), end=(1, 1)):
    """Via from Metal1 at (x, y) up to Metal2, a Metal2 vertical to height TARGET and a via up to TOP there.

    START and END give the columns and rows of the two via arrays. LANDED holds the vias already on
    each bus by height; a strap that would land too near one of them joins that via's Metal2
    instead, which is on the same net.
    """
    route.via(cell, x, y, "Metal1", "Metal2", *start, upright=True)
    # The wire is as wide as the narrower via pad and ends at the far edges of both, which leaves no
    # notch between two pads that stand close
    pads = [(columns * route.VIA + (columns - 1) * route.VIA_SPACE + 2 * route.PAD,
             rows * route.VIA + (rows - 1) * route.VIA_SPACE + 2 * route.PAD) for columns, rows in (start, end)]
    below, above = (pads[0][1], pads[1][1]) if y <= target else (pads[1][1], pads[0][1])
    width = min(pad[0] for pad in pads)
    route.vwire(cell, "Metal2", x, min(y, target) - below // 2, max(y, target) + above // 2, width)
    if landed is not None:
        near = [other for other in landed.setdefault(target, []) if abs(other - x) < LANDING]
        if near:
            route.hwire(cell, "Metal2", x, near[0], target, 2 * route.VIA + route.VIA_SPACE + 2 * route.PAD)
            return
        landed[target].append(x)
    route.via(cell, x, target, "Metal2", top, *end, upright=True)


def grow(cell, pad, upwards, length=None):
    """Lengthen a leg's end pad on Metal1 towards its strap, to hold two rows of Via1; returns the via's centre."""
    length = length or PAD_GROWTH
    edge = pad.top if upwards else pad.bottom
    sign = 1 if upwards else -1
    cell.box("Metal1", db.Box(pad.left, min(edge, edge + sign * length), pad.right, max(edge, edge + sign * length)))
    return db.Point(pad.center().x, pad.center().y + sign * length // 2)


def draw(cell, sizes):
    """Draw one branch, its output bus at the bottom and its static nets leaving on the left.

    Nets are named for the branch: A is the input end of R1, O its output end, Xb the node between
    bit b's switches and leg resistors, Gb and Nb the switch and shunt gates of bit b and PPFb the
    bit. Returns the pins by net, the ring sides among them.
    """
    found = leg_sizes(sizes)

    # The three strips side by side, bottoms level
    # R1's rows stand on the outer side, next to the input's feed and the output's landing, and the
    # strips start right of them
    r1 = found["r1"]
    r1_low, _, r1_box = offsets(r1)
    r1_pitch = um(r1.w) + R1_SPACE
    r1_left = -r1_box.left
    # The gate resistors and the clamp strip stand above R1, the clamps right of the resistors
    gate = found["gate"]
    gate_low, _, gate_box = offsets(gate)
    gate_left = r1_left - gate_box.left + r1_box.left
    clamp = draw_strip(cell, found["clamp"], *CLAMPS, gate_left + 4 * GATE_PITCH + gate_box.right + CLAMP_GAP,
                       wide={"G0", "G1", "G2"})
    start = max(r1_left + 5 * r1_pitch + r1_box.right + R1_GAP + STRIPE_OFFSET, clamp.right + STRIP_GAP)
    switch = draw_strip(cell, found["switch"], *SWITCHES, start)
    shunt = draw_strip(cell, found["shunt"], *SHUNTS, switch.right + STRIP_GAP)
    strips = (switch, shunt, clamp)

    # Rail, A bus and X buses below the strips
    rail_y = -RAIL_GAP - RAIL // 2
    a_y = rail_y - RAIL // 2 - BUS_GAP
    x_y = {f"X{bit}": a_y - X_GAP - bit * BUS_PITCH for bit in BITS}
    lowest = min(x_y.values())

    # Leg resistors under the switch strip, a dummy at each end
    leg = found["leg"]
    low, high, _ = offsets(leg)
    leg_bottom = lowest - LEG_CLEAR - high.top
    half = um(leg.w) // 2
    first = (switch.left + switch.right) // 2 - (len(LEGS) + 1) * LEG_PITCH // 2
    nets = ["dummy"] + [f"X{bit}" for bit in LEGS] + ["dummy"]
    legs = [(devices.resistor(cell, leg, first + k * LEG_PITCH - half, leg_bottom), net) for k, net in enumerate(nets)]
    fill_row(cell, [part for part, _ in legs])

    # Compensation capacitors under the shunt strip, each between its X stripes' straps, R1's legs right of them
    column = sorted(x for x, net in zip(shunt.stripe_x, shunt.stripes) if net.startswith("X"))
    pitch = column[1] - column[0]
    slots = [column[0] - pitch // 2, column[0] + 3 * pitch // 2, column[0] + 7 * pitch // 2]
    caps = []
    for bit, size in enumerate(found["caps"]):
        probe = devices.mos(Cell("probe"), size, 0, 0)
        caps.append(cap_device(cell, size, slots[bit] - probe.active.width() // 2, lowest - LEG_CLEAR - um(0.9)))
    r1_bottom = leg_bottom + low.bottom - r1_low.bottom
    quad = [(devices.resistor(cell, r1, r1_left + k * r1_pitch, r1_bottom), "dummy" if k in (0, 5) else "R1B")
            for k in range(6)]
    fill_row(cell, [part for part, _ in quad])

    # R1's input halves above them, their lower ends facing the output halves' upper ends across the middle node
    r1a_bottom = quad[0][0].terminals[1][1].top + MID_GAP - r1_low.bottom
    upper_row = [(devices.resistor(cell, r1, r1_left + k * r1_pitch, r1a_bottom), "dummy" if k in (0, 5) else "R1A")
                 for k in range(6)]
    fill_row(cell, [part for part, _ in upper_row])
    mid_y = (quad[0][0].terminals[1][1].top + upper_row[0][0].terminals[0][1].bottom) // 2
    o_y = legs[0][0].terminals[0][1].bottom - O_GAP

    # Tracks above the strips, then the gate resistors and the bits
    tracks = [f"G{bit}" for bit in BITS] + [f"N{bit}" for bit in BITS]
    top = max(strip.pad_y for strip in strips) + PAD_HALF + PAD_REACH
    track_y = {net: top + TRACK_GAP + k * TRACK_PITCH for k, net in enumerate(tracks)}
    # Gate resistors above R1's rows, beside the strips, their lower ends clear of the A bus
    gate_bottom = max(upper_row[0][0].body.top + BLOCK_CLEAR, rail_y + RAIL // 2 + GATE_GAP - gate_low.bottom)
    rows = [(devices.resistor(cell, gate, gate_left + k * GATE_PITCH, gate_bottom), "dummy" if k in (0, 4) else str(k - 1))
            for k in range(5)]
    fill_row(cell, [part for part, _ in rows])
    bit_y = {f"PPF{bit}": max(rows[0][0].terminals[1][1].top, max(track_y.values())) + BIT_GAP + bit * TRACK_PITCH
             for bit in BITS}

    # Ring around it all
    inside = db.Box()
    for box in [strip_box for strip in strips for strip_box in strip.actives] + [part.bbox for part, _ in legs + quad + upper_row + rows]:
        inside += box
    inside += db.Box(inside.left, o_y - O_WIRE // 2, inside.right, max(bit_y.values()) + route.WIRE["Metal3"])
    inside = inside.enlarged(MARGIN, MARGIN)
    ring = guard_ring(cell, inside, "p")
    left, right = ring.pin("tap_left")[1], ring.pin("tap_right")[1]
    exit_x = left.left - EXIT

    # Rail, buses and tracks
    route.hwire(cell, "Metal1", left.center().x, right.center().x, rail_y, RAIL)
    pins = {"A": route.hwire(cell, "Metal3", exit_x, max(quad[-2][0].body.right, switch.right), a_y, A_WIRE)}
    for net, y in x_y.items():
        members = [x for strip in (switch, shunt) for x, stripe in zip(strip.stripe_x, strip.stripes) if stripe == net]
        members += [part.body.center().x for part, name in legs if name == net]
        members.append(caps[int(net[1])][1].center().x)
        route.hwire(cell, "Metal3", min(members) - PAD_HALF, max(members) + PAD_HALF, y)
    for net, y in track_y.items():
        pins[net] = route.hwire(cell, "Metal3", exit_x, max(strip.right for strip in strips), y)
    for net, y in bit_y.items():
        pins[net] = route.hwire(cell, "Metal3", exit_x, rows[-1][0].bbox.right, y)
    taps = [part.body for part, net in legs + quad if net != "dummy"] + [pad for _, _, pad in caps]
    pins["O"] = route.hwire(cell, "Metal3", min(box.left for box in taps), max(box.right for box in taps), o_y, O_WIRE)

    landed = {}

    # Strips: VSS stripes down to the rail, A and X stripes to their buses, the clamps' gate-net stripes up
    for strip in strips:
        for net, x in zip(strip.stripes, strip.stripe_x):
            if net == "VSS":
                cell.box("Metal1", db.Box(x - CONTACT // 2, rail_y, x + CONTACT // 2, OVERLAP))
            elif net == "A":
                strap_to(cell, x, STRIPE_TAP, a_y, landed, start=(1, 3), end=(1, 2))
            elif net.startswith("X"):
                strap_to(cell, x, STRIPE_TAP, x_y[net], landed, start=(1, 3))
            else:
                strap_to(cell, x, strip.width - STRIPE_VIA, track_y[net])
        for net, x in zip(strip.gates, strip.gate_x):
            if net != "VSS":
                strap_to(cell, x, strip.pad_y, track_y[net])

    # Leg resistors: upper ends to their X bus, lower ends to the O bus
    for part, net in legs:
        lower, upper = (box for _, box in part.terminals)
        if net == "dummy":
            continue
        low = grow(cell, lower, False)
        high = grow(cell, upper, True)
        strap_to(cell, low.x, low.y, o_y, start=(1, 2), end=(1, 2))
        strap_to(cell, high.x, high.y, x_y[net], landed, start=(1, 2))

    # R1: the output halves' lower ends to the O bus, the input halves' upper ends to the A bus, and
    # each pair joined at the middle node
    middle = []
    for (lower_part, net), (upper_part, _) in zip(quad, upper_row):
        if net == "dummy":
            continue
        low = grow(cell, lower_part.terminals[0][1], False, R1_GROWTH)
        strap_to(cell, low.x, low.y, o_y, start=(2, 3), end=(2, 2))
        high = grow(cell, upper_part.terminals[1][1], True, R1_GROWTH)
        strap_to(cell, high.x, high.y, a_y, landed, start=(2, 3), end=(2, 2))
        joint = db.Box(lower_part.terminals[1][1].left, lower_part.terminals[1][1].bottom,
                       upper_part.terminals[0][1].right, upper_part.terminals[0][1].top)
        cell.box("Metal1", joint)
        route.via(cell, joint.center().x, mid_y, "Metal1", "Metal2", 2, 1)
        middle.append(joint.center().x)
    route.hwire(cell, "Metal2", min(middle), max(middle), mid_y, MID_WIRE)

    # CM over R1's middle, its bottom plate on the middle node and its top plate to VSS on the dummy column
    centre = (min(middle) + max(middle)) // 2
    tie_x = upper_row[-1][0].body.center().x
    mim_cap(cell, found["cm"], centre, mid_y, tie_x)

    # Compensation capacitors: both sides to their X bus, the gate down to the O bus
    for bit, (mos, join, pad) in enumerate(caps):
        strap_to(cell, join.center().x, join.center().y, x_y[f"X{bit}"], landed)
        strap_to(cell, pad.center().x, pad.center().y, o_y)

    # Gate resistors: lower ends to the switch gates, upper ends to the bits
    for part, net in rows:
        if net == "dummy":
            continue
        lower, upper = (box for _, box in part.terminals)
        strap_to(cell, lower.center().x, lower.center().y, track_y[f"G{net}"])
        strap_to(cell, upper.center().x, upper.center().y, bit_y[f"PPF{net}"])

    # Dummy legs: both ends joined on Metal1 and run on to the rail
    for part, net in legs + quad + upper_row + rows:
        if net != "dummy":
            continue
        x = part.body.center().x
        ys = [pad.center().y for _, pad in part.terminals] + [rail_y]
        route.vwire(cell, "Metal1", x, min(ys), max(ys))

    pins.update(ring.pins)
    return pins
