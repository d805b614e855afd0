# Row of MOS units with tracks
import klayout.db as db

from kinvec import devices, route, tech
from kinvec.cell import Group

GAP = tech.um(1.0)
STRAP = tech.um(0.30)
CONTACT = tech.rule("Cnt.a")
TRACK_PITCH = tech.um(0.7)
TRACK_CLEAR = tech.um(0.9)
MARGIN = tech.um(0.6)
OVERHANG = tech.um(0.4)
MIN_FINGER = 0.3


class Row(Group):
    """A placed row: pins per net on Metal3 tracks and the box a ring must enclose."""

    def __init__(self, bbox, pins, inside):
        super().__init__(bbox, pins)
        self.inside = inside


def _gate_strap(cell, device, reach):
    """Join the gate fingers with poly and contacts; return the Metal1 strap, stretched to x=REACH."""
    low = device.gates[0].bottom
    enclosure = CONTACT // 2 + tech.rule("Cnt.d")
    left = min(device.gates[0].left, device.gates[0].center().x - enclosure)
    right = max(device.gates[-1].right, device.gates[-1].center().x + enclosure)
    poly = db.Box(left, low - STRAP, right, low)
    cell.box("GatPoly", poly)
    middle = poly.center().y
    for gate in device.gates:
        x0 = gate.center().x - CONTACT // 2
        cell.box("Cont", db.Box(x0, middle - CONTACT // 2, x0 + CONTACT, middle + CONTACT // 2))
    left = device.gates[0].center().x - CONTACT // 2 - route.PAD
    right = device.gates[-1].center().x + CONTACT // 2 + route.PAD
    left, right = min(left, reach), max(right, reach)
    return route.hwire(cell, "Metal1", left, right, middle, tech.um(0.26))


def mos_row(cell, units, nets, mirror=False, drain_pitch=TRACK_PITCH):
    """Place UNITS left to right, each (Size, role) with role None for a dummy.

    NETS maps each role to its gate, source and drain net names. Drain nets get Metal3 tracks above
    the row, gate and source nets tracks below it; units that share a net name share its track.
    Units take their gate via in the gap to their right, or with MIRROR those right of the middle
    of the working units take it in the gap to their left, so that the wiring is symmetric.
    DRAIN_PITCH spaces the drain tracks, wider for drains whose coupling counts.
    """
    placed = []
    x = 0
    for size, role in units:
        if role is not None and role not in nets:
            raise ValueError(f"role '{role}' has no nets")
        # Narrower fingers bring the drain via pad within M1.b of the gate strap
        if size.finger_width < MIN_FINGER:
            raise ValueError(f"finger width {size.finger_width:.3f} um is under {MIN_FINGER} um")
        device = devices.mos(cell, size, x, 0)
        placed.append((device, role))
        x = device.active.right + GAP
    if not placed:
        raise ValueError("a row needs at least one unit")

    first, last = placed[0][0].active, placed[-1][0].active
    top = max(device.active.top for device, _ in placed)

    # Order the tracks
    above, below = [], []
    for _, role in placed:
        if role is None:
            continue
        for terminal, side in (("drain", above), ("gate", below)):
            if nets[role][terminal] not in side:
                side.append(nets[role][terminal])
    for _, role in placed:
        if role is not None and nets[role]["source"] not in below:
            below.append(nets[role]["source"])
    if set(above) & set(below):
        raise ValueError(f"a drain net is also a gate or source net in one row: {set(above) & set(below)}")

    strap_low = min(device.gates[0].bottom for device, _ in placed) - STRAP
    track_y = {}
    for k, net in enumerate(above):
        track_y[net] = top + TRACK_CLEAR + k * drain_pitch
    for k, net in enumerate(below):
        track_y[net] = strap_low - TRACK_CLEAR + tech.um(0.3) - k * TRACK_PITCH

    half = route.WIRE["Metal3"] // 2
    highest = max(track_y.values(), default=top) + half
    lowest = min(track_y.values(), default=strap_low) - half
    inside = db.Box(first.left - MARGIN - GAP // 2, min(lowest, strap_low) - MARGIN,
                    last.right + MARGIN + GAP // 2, max(highest, top + tech.um(0.26)) + MARGIN)

    # Draw the tracks
    pins = {}
    for net, y in track_y.items():
        pins[net] = route.hwire(cell, "Metal3", first.left - OVERHANG, last.right + OVERHANG, y)

    # Connect the units
    gate_vias = {}
    working = [device.active for device, role in placed if role is not None]
    middle = (min(box.left for box in working) + max(box.right for box in working)) // 2 if working else 0
    for device, role in placed:
        if role is None:
            _tie_dummy(cell, device, inside)
            continue
        net = nets[role]
        if mirror and device.active.center().x > middle:
            gate_x = device.active.left - GAP // 2
            strap = _gate_strap(cell, device, gate_x - route.PAD - route.VIA // 2)
        else:
            gate_x = device.active.right + GAP // 2
            strap = _gate_strap(cell, device, gate_x + route.PAD + route.VIA // 2)
        if gate_vias.setdefault(gate_x, net["gate"]) != net["gate"]:
            raise ValueError(f"two gate nets meet in one gap at x {gate_x} dbu; mirror needs a symmetric pattern")
        drop(cell, gate_x, strap[1].center().y, track_y[net["gate"]])
        for stripe in device.sources:
            drop(cell, stripe.center().x, stripe.bottom + tech.um(0.145), track_y[net["source"]])
        for stripe in device.drains:
            drop(cell, stripe.center().x, stripe.top - tech.um(0.145), track_y[net["drain"]])

    return Row(inside.dup(), pins, inside)


def drop(cell, x, y, track):
    """Take a Metal1 terminal at (x, y) up to Metal2 and along it to the Metal3 track at height TRACK."""
    route.via(cell, x, y, "Metal1", "Metal2")
    route.vwire(cell, "Metal2", x, y, track)
    route.via(cell, x, track, "Metal2", "Metal3")


def _tie_dummy(cell, device, inside):
    """Short a dummy's gate and diffusions together and run them to the ring side nearest to it."""
    left_side = device.active.center().x - inside.left < inside.right - device.active.center().x
    reach = inside.left - tech.um(0.3) if left_side else inside.right + tech.um(0.3)
    _gate_strap(cell, device, reach)

    # Join the stripes above the active area
    route.strap(cell, "Metal1", device.stripes, reach, tech.um(0.26))
