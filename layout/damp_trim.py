# DAMP trim legs
import klayout.db as db

from kinvec import Cell, devices, route
from kinvec.devices import Size
from kinvec.primitives import guard_ring
from kinvec.tech import um
from layout.ppf_branch import ISLAND_GAP, PAD_HALF, STRIPE, draw_strip, fill_row
from layout.quadrant_switch import TWIST, twist

# Trim bits by schematic name, with the units of each side; H is the half-step leg
BITS = {"H": ("XMTH", "XRTH", "HALF_N", 1), "0": ("XMT0", "XRT0", "TRIM0_N", 2),
        "1": ("XMT1", "XRT1", "TRIM1_N", 4), "2": ("XMT2", "XRT2", "TRIM2_N", 8)}

# Units right of the middle, from the middle outwards. The left half is this order mirrored with P
# and N exchanged, so each bit of OUT_P and of OUT_N has its centroid at the middle (bit 0 and the
# half-step leg within one unit of it) and the row mirrored is itself with OUT_P and OUT_N exchanged.
RIGHT = ["HP", "0P", "0N", "1P", "1N", "1N", "1P", "2P", "2N", "2N", "2P", "2N", "2P", "2P", "2N"]

PITCH = um(1.7)
MIDDLE_GAP = um(2.4)
Y_JOIN = um(0.55)
OUT_VIA = um(0.4)
RING_MARGIN = um(0.4)
LEG_MARGIN = um(0.7)
SIDE_MARGIN = um(0.7)
WELL_GAP = um(2.5)
LEG_GAP = um(1.0)
TRACK_GAP = um(0.6)
GATE_PITCH = um(0.7)
OUT_GAP = um(0.9)
OUT_PITCH = um(2.4)
CONTACTED = um(0.85)
TRACK = um(0.3)
OUT_TRACK = um(0.3)
IMPLANT = um(0.3)
RT_BUS = um(0.4)


def order():
    """The units of the row left to right, each (bit, side)."""
    swap = {"P": "N", "N": "P"}
    left = [unit[0] + swap[unit[1]] for unit in reversed(RIGHT)]
    return [(unit[0], unit[1]) for unit in left + RIGHT]


def check_order(units):
    """Every bit of each side must have its schematic's unit count and lie within one unit of the middle."""
    middle = (len(units) - 1) / 2
    for bit, (_, _, _, count) in BITS.items():
        for side in "PN":
            places = [k for k, unit in enumerate(units) if unit == (bit, side)]
            if len(places) != count:
                raise ValueError(f"bit {bit} of OUT_{side} has {len(places)} units, not {count}")
            if abs(sum(places) / count - middle) > 1:
                raise ValueError(f"bit {bit} of OUT_{side} lies {sum(places) / count - middle:+.2f} units off the middle")


def sizes_of(sizes):
    """One switch finger and one leg of every trim unit, checked alike over the bits and sides."""
    fingers, legs = set(), set()
    for prefix, resistor, _, count in BITS.values():
        for side in "PN":
            for unit in range(count):
                switch, leg = sizes[f"{prefix}{side}{unit}"], sizes[f"{resistor}{side}{unit}"]
                if switch.m != 1 or leg.m != 1 or switch.ng != 2:
                    raise ValueError(f"{prefix}{side}{unit} and {resistor}{side}{unit} must be one unit of two fingers and one leg")
                fingers.add((switch.model, switch.finger_width, switch.l))
                legs.add((leg.model, leg.w, leg.l, leg.b))
            if f"{prefix}{side}{count}" in sizes:
                raise ValueError(f"bit {prefix}{side} has more than {count} units")
    if len(fingers) != 1 or len(legs) != 1:
        raise ValueError(f"the trim units differ in size: {sorted(fingers)}, {sorted(legs)}")
    (model, width, length), (leg_model, leg_w, leg_l, leg_b) = fingers.pop(), legs.pop()
    return Size(model, width, length), Size(leg_model, leg_w, leg_l, 1, 1, leg_b)


def draw(cell, sizes):
    """Draw the trim row with its legs below it; returns the pins by net, in CELL's coordinates."""
    units = order()
    check_order(units)
    finger, leg = sizes_of(sizes)

    # Switch units, two fingers around their output stripe, and a dummy at each end
    xs = []
    x = 0
    for k, (bit, side) in enumerate(units):
        if k == len(units) // 2:
            x += MIDDLE_GAP - PITCH
        xs.append(x)
        x += PITCH
    strips = []
    for (bit, side), x in zip(units, xs):
        y_net, out, gate = f"Y{bit}{side}", f"OUT_{side}", BITS[bit][2]
        strips.append(draw_strip(cell, finger, [y_net, out, y_net], [gate, gate], x, tie="VDD", ends=False,
                                 ends_only={out: ("top", CONTACTED), y_net: ("bottom", CONTACTED)}))
    island = 2 * STRIPE + um(finger.l)
    dummies = [draw_strip(cell, finger, ["VDD", "VDD"], ["VDD"], x, tie="VDD", ends=False)
               for x in (xs[0] - ISLAND_GAP - island, strips[-1].right + ISLAND_GAP)]
    width, pad_y = strips[0].width, strips[0].pad_y
    row = db.Box(dummies[0].left, 0, dummies[1].right, width)
    cell.box("pSD", row.enlarged(IMPLANT, IMPLANT))
    inside = db.Box(row.left - SIDE_MARGIN, -Y_JOIN - RING_MARGIN, row.right + SIDE_MARGIN, pad_y + PAD_HALF + RING_MARGIN)
    ring = guard_ring(cell, inside, "n")

    # Legs below, one under each unit, and a dummy leg under each dummy
    probe = devices.resistor(Cell("probe"), leg, 0, 0)
    lower_pad, upper_pad = (box for _, box in probe.terminals)
    top = ring.bbox.bottom - WELL_GAP - (probe.bbox.top - probe.bbox.bottom)
    leg_y = top - probe.bbox.bottom
    centres = [strip.stripe_x[1] for strip in strips]
    dummy_centres = [(dummy.stripe_x[0] + dummy.stripe_x[1]) // 2 for dummy in dummies]
    placed = {}
    for x in [dummy_centres[0]] + centres + [dummy_centres[1]]:
        placed[x] = devices.resistor(cell, leg, x - um(leg.w) // 2, leg_y)
    fill_row(cell, list(placed.values()))
    legs = [placed[x] for x in centres]
    leg_box = db.Box()
    for part in placed.values():
        leg_box += part.bbox
    leg_inside = leg_box.enlarged(LEG_MARGIN, LEG_MARGIN)
    leg_inside.bottom -= RT_BUS + RING_MARGIN
    leg_ring = guard_ring(cell, leg_inside, "p")

    # Each unit: gates joined above with a via to Metal2, the output up, the legs' nodes joined below
    gate_top = ring.bbox.top + TRACK_GAP
    gate_y = {net: gate_top + k * GATE_PITCH for k, net in enumerate(["HALF_N", "TRIM0_N", "TRIM1_N", "TRIM2_N"])}
    out_low = gate_top + 3 * GATE_PITCH + OUT_GAP
    # OUT_P runs on the inner track left of the middle and OUT_N right of it, swapped in the middle gap
    row_middle = (xs[len(units) // 2 - 1] + PITCH + xs[len(units) // 2]) // 2
    halves = {"OUT_P": (out_low, out_low + OUT_PITCH), "OUT_N": (out_low + OUT_PITCH, out_low)}
    for (bit, side), strip, part in zip(units, strips, legs):
        left, middle, right = strip.stripe_x
        gate = BITS[bit][2]
        # the gate's strap stands in the gap left of the unit, away from the output's strap
        gap = strip.left - ISLAND_GAP // 2
        route.hwire(cell, "Metal1", gap, strip.gate_x[1] + PAD_HALF, pad_y, 2 * PAD_HALF)
        route.via(cell, gap, pad_y, "Metal1", "Metal2")
        route.vwire(cell, "Metal2", gap, pad_y, gate_y[gate])
        route.via(cell, gap, gate_y[gate], "Metal2", "Metal3")

        route.via(cell, middle, width - OUT_VIA, "Metal1", "Metal2", rows=2, upright=True)
        target = halves[f"OUT_{side}"][0 if middle < row_middle else 1]
        route.vwire(cell, "Metal2", middle, width - OUT_VIA, target)
        route.via(cell, middle, target, "Metal2", "Metal3")

        for stripe in (left, right):
            route.vwire(cell, "Metal1", stripe, -Y_JOIN, 0, um(0.16))
        route.hwire(cell, "Metal1", left, right, -Y_JOIN, 2 * PAD_HALF)
        route.via(cell, middle, -Y_JOIN, "Metal1", "Metal2")
        upper = part.terminals[1][1]
        route.vwire(cell, "Metal2", middle, -Y_JOIN, upper.center().y)
        route.via(cell, middle, upper.center().y, "Metal1", "Metal2")

    # Dummy switches to the n-tap ring above, dummy legs to the p-tap ring
    for dummy in dummies:
        for stripe in dummy.stripe_x:
            route.vwire(cell, "Metal1", stripe, 0, -Y_JOIN, um(0.16))
        route.hwire(cell, "Metal1", dummy.stripe_x[0], dummy.stripe_x[1], -Y_JOIN, 2 * PAD_HALF)
        route.hwire(cell, "Metal1", inside.left if dummy is dummies[0] else inside.right,
                    dummy.stripe_x[0] if dummy is dummies[0] else dummy.stripe_x[1], -Y_JOIN, 2 * PAD_HALF)
    for x in dummy_centres:
        lower, upper = (box for _, box in placed[x].terminals)
        route.vwire(cell, "Metal1", x, upper.center().y, leg_inside.top, um(0.3))
        route.vwire(cell, "Metal1", x, leg_inside.bottom, lower.center().y, um(0.3))

    # The legs' lower ends on one Metal1 bus, RT
    lowers = [part.terminals[0][1] for part in legs]
    rt_y = min(box.bottom for box in lowers) - RT_BUS // 2 - um(0.2)
    for box in lowers:
        route.vwire(cell, "Metal1", box.center().x, rt_y, box.center().y, um(0.3))
    rt = route.hwire(cell, "Metal1", lowers[0].center().x, lowers[-1].center().x, rt_y, RT_BUS)

    # Tracks
    ends = (row.left, row.right)
    pins = {net: route.hwire(cell, "Metal3", *ends, y, TRACK) for net, y in gate_y.items()}
    for net, (left_y, right_y) in halves.items():
        pins[net] = route.hwire(cell, "Metal3", ends[0], row_middle - 2 * TWIST, left_y, OUT_TRACK)
        pins[net + "_right"] = route.hwire(cell, "Metal3", row_middle + 2 * TWIST, ends[1], right_y, OUT_TRACK)
    twist(cell, row_middle, *halves["OUT_P"], "Metal2", "Metal4", OUT_TRACK)
    pins["RT"] = rt
    free = (dummies[0].stripe_x[0] + dummies[0].stripe_x[1]) // 2
    pins["gaps"] = ("Metal1", db.Box(free, 0, free, 0))
    pins["VDD"] = ring.pin("tap_left")
    pins["VSS"] = leg_ring.pin("tap_left")
    pins["ring"] = ring
    pins["leg_ring"] = leg_ring
    return pins
