# VGA unit cell: the eight devices of one unit in one strip of shared diffusion
import klayout.db as db

from kinvec import Cell, devices, route
from kinvec.devices import Size
from kinvec.primitives import guard_ring
from kinvec.primitives.unit_array import Unit
from kinvec.sizes import from_netlist
from kinvec.tech import um

PORTS = ("IN_P", "IN_N", "VB", "B", "B_N", "OUT_P", "OUT_N")

# Gate of each finger and net of each diffusion stripe, left to right, and the schematic's device
# for each finger. Each half is one side of the unit: the dummy-tree input (VB) and switch (B_N),
# the main-tree switch (B) and input (IN_P). The two switches of a side share their output stripe,
# the two inputs share the middle source stripe, each dummy-tree input shares its source with the
# next unit, and the switch and input of one tree share the node between them, so that no stripe
# but VSS and the outputs is wired.
GATES = ("VB", "B_N", "B", "IN_P", "IN_N", "B", "B_N", "VB")
STRIPES = ("VSS", "DUMMY_P", "OUT_N", "MAIN_P", "VSS", "MAIN_N", "OUT_P", "DUMMY_N", "VSS")
DEVICES = ("XM5", "XM7", "XM3", "XM1", "XM2", "XM4", "XM8", "XM6")

# Heights in the unit, from the bottom of the active area: the gate contacts below the strip, the
# via on each output stripe, and the VSS rail above the strip that the source stripes reach
PAD_Y = um(-0.35)
PAD_HALF = um(0.145)
# The pads reach further from the strip than their contact needs, to the minimum Metal1 area
PAD_REACH = um(0.11)
POLY_HALF = um(0.15)
POLY_BOTTOM = um(-0.50)
CONTACT_HALF = um(0.08)
DRAIN_VIA_Y = um(3.75)
RAIL = (um(4.3), um(4.9))
OVERLAP = um(0.1)

# Tracks of the cell on its own, below the gate contacts and above the rail
OWN_GATE_TRACKS = {"IN_P": 1.0, "IN_N": 1.6, "B": 2.2, "B_N": 2.8, "VB": 3.4}
OWN_DRAIN_TRACKS = {"OUT_N": 0.8, "OUT_P": 1.6}
RING_MARGIN = um(0.6)


# Width of the diffusion between fingers (um), stripe by stripe. Contacted stripes take the contact
# and its space to both gates (0.38); the stripes beside the input fingers are wider, because the
# extraction couples neighbouring fingers' poly across them and that coupling is most of an input
# net's wiring; the other uncontacted stripes keep the gate contacts on a pitch of 0.53 um.
CONTACTED = {"VSS", "OUT_N", "OUT_P"}
WIDTHS = (0.38, 0.40, 0.38, 0.70, 0.70, 0.70, 0.38, 0.40, 0.38)
CONTACT = um(0.16)
CONTACT_PITCH = um(0.37)
CONTACT_END = um(0.07)
GATE_EXTENSION = um(0.18)


def strip_size(sizes):
    """The size of one finger: each of the eight devices is one finger of one size."""
    first = sizes[DEVICES[0]]
    for name in DEVICES:
        size = sizes[name]
        if (size.model, size.w, size.l, size.ng, size.m) != (first.model, first.w, first.l, 1, 1):
            raise ValueError(f"{name} is {size}; the strip needs every device as one finger of {first.w} um by {first.l} um, m=1")
    return first


# The fingers that the unit cell draws itself: the two that face its neighbours. The array draws the
# six inner fingers into its active units only (fill), so that a dummy unit is the shape its
# neighbours see, its diffusion, its edge fingers and its metal, at a quarter of the fingers.
EDGES = (0, len(GATES) - 1)


def draw_strip(cell, size):
    """Draw the active area with contacts and Metal1 on the VSS and output stripes only, and the edge fingers.

    Returns a Mos whose stripes are the Metal1 of the contacted stripes, in STRIPES order with None
    for a stripe that has none, and whose gates are all eight poly fingers, drawn or not."""
    if size.kind != "nmos":
        raise ValueError(f"the VGA unit's strip is NMOS, not {size.model}")
    width, length = um(size.w), um(size.l)
    x = 0
    edges = []
    for k, stripe in enumerate(WIDTHS):
        edges.append((x, x + um(stripe)))
        x += um(stripe) + (length if k < len(GATES) else 0)
    active = cell.box("Activ", db.Box(0, 0, x, width))
    gates, stripes = [], []
    for k, (left, right) in enumerate(edges):
        if k < len(GATES):
            gates.append(db.Box(right, -GATE_EXTENSION, right + length, width + GATE_EXTENSION))
        if STRIPES[k] not in CONTACTED:
            stripes.append(None)
            continue
        middle = (left + right) // 2
        y = CONTACT_END
        while y + CONTACT + CONTACT_END <= width:
            cell.box("Cont", db.Box(middle - CONTACT // 2, y, middle + CONTACT // 2, y + CONTACT))
            y += CONTACT_PITCH
        stripes.append(cell.box("Metal1", db.Box(middle - CONTACT // 2, 0, middle + CONTACT // 2, width)))
    strip = devices.Mos("nmos", size, active, stripes, gates)
    strip.edges = edges
    return strip


def _finger(target, gate, shift):
    """One poly finger with its head, contact and Metal1 pad below the strip, moved by SHIFT into TARGET."""
    x = gate.center().x
    shapes = [("GatPoly", gate),
              ("GatPoly", db.Box(x - POLY_HALF, POLY_BOTTOM, x + POLY_HALF, gate.bottom + OVERLAP)),
              ("Cont", db.Box(x - CONTACT_HALF, PAD_Y - CONTACT_HALF, x + CONTACT_HALF, PAD_Y + CONTACT_HALF)),
              ("Metal1", _pad(x))]
    for layer, box in shapes:
        target.box(layer, box.transformed(shift))


def _pad(x):
    return db.Box(x - PAD_HALF, PAD_Y - PAD_HALF - PAD_REACH, x + PAD_HALF, PAD_Y + PAD_HALF)


def draw(cell, sizes):
    """Draw the strip into CELL with its edge fingers and VSS rail, and return it as a Unit.

    The Unit also carries the strip, the x of each finger and stripe, the gate pads and the rail in
    the unit's coordinates, and the unit's own tie and fill.

    Nothing but VSS is wired in the cell: the array draws an active unit's inner fingers (fill) and
    joins each gate and output stripe to its bus, and ties a dummy to VSS with the unit's own tie.
    """
    strip = draw_strip(cell, strip_size(sizes))
    gate_x = [gate.center().x for gate in strip.gates]
    stripe_x = [(left + right) // 2 for left, right in strip.edges]

    # The edge fingers, each with a poly head and a contact below the strip and a Metal1 pad for the via up
    for finger in EDGES:
        _finger(cell, strip.gates[finger], db.Trans())
    pads = [_pad(x) for x in gate_x]

    # The VSS rail across the whole strip, so that neighbouring units' rails overlap, and the source stripes up to it
    rail = cell.box("Metal1", db.Box(strip.active.left, RAIL[0], strip.active.right, RAIL[1]))
    for stripe, net in zip(strip.stripes, STRIPES):
        if net == "VSS":
            cell.box("Metal1", db.Box(stripe.left, stripe.top - OVERLAP, stripe.right, RAIL[0] + OVERLAP))
    pitch = strip.edges[-1][0] - strip.edges[0][0]

    bbox = db.Box(strip.active.left, min(POLY_BOTTOM, pads[0].bottom), strip.active.right, RAIL[1])
    ports = {}
    for net, pad in zip(GATES, pads):
        ports.setdefault(net, ("Metal1", pad))
    for net, stripe in zip(STRIPES, strip.stripes):
        if net.startswith("OUT"):
            ports[net] = ("Metal1", stripe)
    unit = Unit(cell, bbox, ports, {}, overlap=strip.active.width() - pitch)
    unit.strip, unit.gate_x, unit.stripe_x, unit.pads, unit.rail = strip, gate_x, stripe_x, pads, rail

    def tie(target, shift, ports=None):
        """Tie a dummy unit's two fingers and its diffusion to VSS: a Metal1 bar over the gate pads
        down from the middle source stripe, and the output stripes up to the rail. Every terminal of
        a dummy is then on VSS."""
        if ports is not None:
            raise ValueError("a VGA unit is tied off whole or not at all")
        middle = strip.stripes[STRIPES.index("VSS", 1)]
        shapes = [db.Box(pads[0].left, pads[0].bottom, pads[-1].right, pads[0].top),
                  db.Box(middle.left, PAD_Y, middle.right, middle.bottom + OVERLAP)]
        for stripe, net in zip(strip.stripes, STRIPES):
            if net.startswith("OUT"):
                shapes.append(db.Box(stripe.left, stripe.top - OVERLAP, stripe.right, RAIL[0] + OVERLAP))

        # Contact the diffusion where an active unit's inner nodes would be, up to the rail, so that the
        # dummy's diffusion is one well-tied piece of VSS rather than a resistive mesh
        width = strip.active.height()
        for k, net in enumerate(STRIPES):
            if net in CONTACTED:
                continue
            middle = stripe_x[k]
            y = CONTACT_END
            while y + CONTACT + CONTACT_END <= width:
                target.box("Cont", db.Box(middle - CONTACT // 2, y, middle + CONTACT // 2, y + CONTACT).transformed(shift))
                y += CONTACT_PITCH
            shapes.append(db.Box(middle - CONTACT // 2, 0, middle + CONTACT // 2, RAIL[0] + OVERLAP))
        for box in shapes:
            target.box("Metal1", box.transformed(shift))

    def fill(target, shift):
        """Draw the six inner fingers of an active unit placed by SHIFT."""
        for finger, gate in enumerate(strip.gates):
            if finger not in EDGES:
                _finger(target, gate, shift)

    unit.tie = tie
    unit.fill = fill
    return unit


def point(shift, x, y):
    return shift.trans(db.Point(x, y))


def gate_via(cell, unit, shift, gate, top="Metal3"):
    """A via stack from gate GATE's pad up to TOP, whose pad a bus at the pad's height runs through."""
    at = point(shift, unit.gate_x[gate], PAD_Y)
    route.via(cell, at.x, at.y, "Metal1", top, upright=True)
    return at


def gate_stub(cell, unit, shift, gate, reach, top="Metal3"):
    """A Metal2 stub from gate GATE's pad outwards from the strip by REACH, ending in a via to TOP.

    Returns the stub's extent in the placing cell, as (x, low, high)."""
    start = point(shift, unit.gate_x[gate], PAD_Y)
    end = point(shift, unit.gate_x[gate], PAD_Y - reach)
    route.via(cell, start.x, start.y, "Metal1", "Metal2", upright=True)
    route.vwire(cell, "Metal2", start.x, start.y, end.y)
    route.via(cell, end.x, end.y, "Metal2", top, upright=True)
    return start.x, min(start.y, end.y), max(start.y, end.y)


def drain_stub(cell, unit, shift, stripe, reach):
    """A Metal2 stub from output stripe STRIPE over the rail, REACH past its outer edge, ending in a via to Metal3."""
    start = point(shift, unit.stripe_x[stripe], DRAIN_VIA_Y)
    end = point(shift, unit.stripe_x[stripe], RAIL[1] + reach)
    route.via(cell, start.x, start.y, "Metal1", "Metal2", upright=True)
    route.vwire(cell, "Metal2", start.x, start.y, end.y)
    route.via(cell, end.x, end.y, "Metal2", "Metal3")
    return start.x, min(start.y, end.y), max(start.y, end.y)


def end_dummies(cell, unit, left_shift, right_shift):
    """A dummy finger at each end of a row of units: it shares the end unit's VSS stripe, and its
    gate and outer stripe are tied to the rail. LEFT_SHIFT and RIGHT_SHIFT place the end units.

    Returns the two dummy fingers' active areas in the placing cell."""
    strip = unit.strip
    size = Size(strip.size.model, strip.size.w, strip.size.l, 1, 1)
    actives = []
    # Measure the kit's finger once, in a cell that is deleted again
    scratch = cell.subcell(f"{cell.name}_scratch")
    probe = devices.mos(scratch, size, 0, 0)
    cell.layout.delete_cell(scratch.cell.cell_index())
    ends = ((left_shift, unit.stripe_x[0], -1), (right_shift, unit.stripe_x[-1], 0))
    for shift, centre, inner in ends:
        # Place the finger in the unit's frame, its inner stripe on the end stripe, so that a mirrored row mirrors it too
        offset = probe.stripes[inner].center().x - probe.active.left
        local = db.Box(centre - offset, strip.active.bottom, centre - offset + probe.active.width(), strip.active.top)
        placed = local.transformed(shift)
        finger = devices.mos(cell, size, placed.left, placed.bottom)
        actives.append(finger.active)

        # A poly head and contact at the height of the unit's gate pads, joined on Metal1 to the outer stripe and the rail
        gate = finger.gates[0]
        x = gate.center().x
        stripe = finger.stripes[-1 - inner]
        pad = point(shift, 0, PAD_Y).y
        head = point(shift, 0, POLY_BOTTOM).y
        inner_end = gate.bottom + OVERLAP if pad < finger.active.bottom else gate.top - OVERLAP
        rail = point(shift, 0, RAIL[0] + OVERLAP).y
        cell.box("GatPoly", db.Box(x - POLY_HALF, min(head, inner_end), x + POLY_HALF, max(head, inner_end)))
        cell.box("Cont", db.Box(x - CONTACT_HALF, pad - CONTACT_HALF, x + CONTACT_HALF, pad + CONTACT_HALF))
        cell.box("Metal1", db.Box(min(x - PAD_HALF, stripe.left), pad - PAD_HALF, max(x + PAD_HALF, stripe.right), pad + PAD_HALF))
        cell.box("Metal1", db.Box(stripe.left, min(pad, rail), stripe.right, max(pad, rail)))
    return actives


def unit_nets(role, swapped):
    """The net of each finger's gate and of each output stripe of an active unit of ROLE."""
    bits = {"B": "VSS", "B_N": "VSS"} if role == "X" else {"B": f"B{role}", "B_N": f"B{role}_N"}
    inputs = {"IN_P": "VN", "IN_N": "VP"} if swapped else {"IN_P": "VP", "IN_N": "VN"}
    outputs = {"OUT_N": "OUT_P", "OUT_P": "OUT_N"} if swapped else {"OUT_N": "OUT_N", "OUT_P": "OUT_P"}
    gates = [dict(VB="VBV", **bits, **inputs)[net] for net in GATES]
    stripes = {k: outputs[net] for k, net in enumerate(STRIPES) if net in outputs}
    return gates, stripes


def check_stubs(stubs, space):
    """Refuse two stubs in one column of different nets that come within SPACE of each other."""
    by_x = {}
    for x, low, high, net in stubs:
        by_x.setdefault(x, []).append((low, high, net))
    for x, found in by_x.items():
        found.sort()
        for (low, high, net), (next_low, next_high, other) in zip(found, found[1:]):
            if net != other and next_low - high < space:
                raise ValueError(f"stubs of {net} and {other} meet at x {x} dbu")


if __name__ == "__main__":
    sizes = from_netlist(netlist)  # noqa: F821 (set by klayout -rd)
    top = Cell("vga_unit")
    part = top.subcell("vga_unit_strip")
    unit = draw(part, sizes)
    top.place(part)
    here = db.Trans()
    unit.fill(top, here)
    actives = end_dummies(top, unit, here, here)

    # One p-tap ring around the strip and its end dummies, with the rail reaching both sides
    inside = (actives[0] + actives[1] + unit.bbox).enlarged(RING_MARGIN, RING_MARGIN)
    ring = guard_ring(top, inside, "p")
    left, right = ring.pin("tap_left")[1], ring.pin("tap_right")[1]
    top.box("Metal1", db.Box(left.left, RAIL[0], right.right, RAIL[1]))

    # Gate tracks below the ring and output tracks above the rail, each gate and output stripe up to its own
    low, high = left.left, right.right
    tracks = {}
    for net, depth in OWN_GATE_TRACKS.items():
        y = PAD_Y - um(depth)
        tracks[net] = route.hwire(top, "Metal3", low, high, y)
    for net, height in OWN_DRAIN_TRACKS.items():
        tracks[net] = route.hwire(top, "Metal3", low, high, RAIL[1] + um(height))
    for gate, net in enumerate(GATES):
        gate_stub(top, unit, here, gate, um(OWN_GATE_TRACKS[net]))
    for stripe, net in enumerate(STRIPES):
        if net in OWN_DRAIN_TRACKS:
            drain_stub(top, unit, here, stripe, um(OWN_DRAIN_TRACKS[net]))

    # Label the ports
    for port in PORTS:
        top.port(port, tracks[port])
    top.port("VSS", ring.pin("tap_left"))
    top.write(gds)  # noqa: F821
