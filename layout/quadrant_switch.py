# Quadrant switch
import klayout.db as db

from kinvec import Cell, route
from kinvec.primitives import guard_ring
from kinvec.sizes import from_netlist
from kinvec.tech import um
from layout import ppf_branch
from layout.ppf_branch import draw_strip, single, strap_to, unit_of

# Pass devices by schematic name: input, output and gate. M1 and M2 are the straight pair, M3 and
# M4 the crossed pair.
DEVICES = {"A": ("XM1", "IN_P", "OUT_P", "SIGN"), "B": ("XM2", "IN_N", "OUT_N", "SIGN"),
           "C": ("XM3", "IN_P", "OUT_N", "SIGN_N"), "D": ("XM4", "IN_N", "OUT_P", "SIGN_N")}

# Two islands of eight fingers, every stripe shared. Each device has its centroid at the middle of
# the row. The right island is the left one with P and N exchanged, and the whole row mirrored
# about its middle is itself with the straight and crossed pairs exchanged, so both pairs see the
# same neighbours and the same wiring.
ISLANDS = ("ACCADBBD", "BDDBCAAC")

# Heights: SIGN heads and bus above the strip, SIGN_N below; outputs leave upwards and inputs downwards
BUS_GAP = um(0.6)
BUS = um(0.3)
RING_MARGIN = um(0.3)
SIDE_MARGIN = um(0.6)
TRACK_GAP = um(0.55)
TRACK = um(0.3)
TRACK_PITCH = um(1.2)
VIA_END = um(0.4)
MIDDLE_GAP = um(1.8)
TWIST = um(0.75)
EXIT = um(1.0)
BUS_EXIT = um(0.35)
TRACK_END = um(0.3)
IMPLANT = um(0.3)


def stripes_of(island):
    """The stripe nets and gate nets of one island, each finger turned to share its stripe with the last."""
    stripes, gates = [], []
    for role in island:
        _, source, drain, gate = DEVICES[role]
        if not stripes:
            # start on the net that the second finger does not share
            following = DEVICES[island[1]]
            first = source if source not in following[1:3] else drain
            stripes.append(first)
        last = stripes[-1]
        if last not in (source, drain):
            raise ValueError(f"finger {role} shares no stripe with {last} in {island}")
        stripes.append(drain if last == source else source)
        gates.append(gate)
    return stripes, gates


def check_centroids(islands):
    """Every device's fingers must average to the middle of the row, counting fingers in order."""
    fingers = "".join(islands)
    middle = (len(fingers) - 1) / 2
    for role in DEVICES:
        places = [k for k, found in enumerate(fingers) if found == role]
        if sum(places) / len(places) != middle:
            raise ValueError(f"device {role} has its centroid at finger {sum(places) / len(places)}, not {middle}")


def twist(cell, x, near, far, step_layer, bridge_layer, track=TRACK):
    """Swap two Metal3 tracks at X, between heights NEAR and FAR.

    The net on NEAR at the left steps to FAR on STEP_LAYER, and the other net crosses over it on
    BRIDGE_LAYER, so each passes one pair of vias.
    """
    left, right = x - TWIST, x + TWIST

    # near on the left to far on the right
    route.hwire(cell, "Metal3", left - TWIST, x, near, track)
    route.via(cell, x, near, "Metal3", step_layer)
    route.vwire(cell, step_layer, x, near, far)
    route.via(cell, x, far, "Metal3", step_layer)
    route.hwire(cell, "Metal3", x, right + TWIST, far, track)

    # far on the left to near on the right, over the first
    route.hwire(cell, "Metal3", left - TWIST, left, far, track)
    route.via(cell, left, far, "Metal3", bridge_layer)
    route.vwire(cell, bridge_layer, left, far, near)
    route.hwire(cell, bridge_layer, left, right, near)
    route.via(cell, right, near, "Metal3", bridge_layer)
    route.hwire(cell, "Metal3", right, right + TWIST, near, track)


def draw(cell, sizes):
    """Draw the four pass devices in one row with their tracks; returns the ports by net."""
    check_centroids(ISLANDS)
    size = single(unit_of(sizes["XM1"], 4), "pmos")
    for name, *_ in DEVICES.values():
        if str(unit_of(sizes[name], 4)) != str(size):
            raise ValueError(f"{name} differs from XM1 in size, so the pairs cannot be matched")

    # Both islands with their dummies, mirrored about the middle gap
    first, second = (stripes_of(island) for island in ISLANDS)
    left = draw_strip(cell, size, *first, 0, tie="VDD", below=("SIGN_N",))
    right = draw_strip(cell, size, *second, left.right + MIDDLE_GAP, tie="VDD", below=("SIGN_N",))
    middle = (left.right + right.left) // 2
    width, pad_y = left.width, left.pad_y
    for strip in (left, right):
        for active in strip.actives:
            cell.box("pSD", active.enlarged(IMPLANT, IMPLANT))

    # Gate buses above and below, joined to every head of their net
    heads = {"SIGN": pad_y, "SIGN_N": width - pad_y}
    buses = {"SIGN": pad_y + BUS_GAP, "SIGN_N": width - pad_y - BUS_GAP}
    bus_left = left.left - SIDE_MARGIN + BUS_EXIT
    for net, bus_y in buses.items():
        xs = [x for strip in (left, right) for gate, x in zip(strip.gates, strip.gate_x) if gate == net]
        for x in xs:
            route.vwire(cell, "Metal1", x, heads[net], bus_y, 2 * ppf_branch.PAD_HALF)
        route.hwire(cell, "Metal1", bus_left, max(xs), bus_y, BUS)

    # One n-tap ring around both islands and the gate buses
    inside = db.Box(left.left - SIDE_MARGIN, buses["SIGN_N"] - BUS // 2 - RING_MARGIN,
                    right.right + SIDE_MARGIN, buses["SIGN"] + BUS // 2 + RING_MARGIN)
    ring = guard_ring(cell, inside, "n")

    # Output tracks above the ring and input tracks below it, swapped in the middle gap, so that
    # each net runs half its length on the inner track
    top = ring.bbox.top + TRACK_GAP
    bottom = ring.bbox.bottom - TRACK_GAP
    tracks = {
        "OUT_P": (top, top + TRACK_PITCH), "OUT_N": (top + TRACK_PITCH, top),
        "IN_P": (bottom, bottom - TRACK_PITCH), "IN_N": (bottom - TRACK_PITCH, bottom),
    }
    signal_x = [x for strip in (left, right) for net, x in zip(strip.stripes, strip.stripe_x) if net != "VDD"]
    span = max(middle - min(signal_x), max(signal_x) - middle) + TRACK_END
    ends = (middle - span, middle + span)
    for net in ("OUT_P", "IN_P"):
        near, far = tracks[net]
        route.hwire(cell, "Metal3", ends[0], middle - 2 * TWIST, near, TRACK)
        route.hwire(cell, "Metal3", middle + 2 * TWIST, ends[1], far, TRACK)
    for net in ("OUT_N", "IN_N"):
        far, near = tracks[net]
        route.hwire(cell, "Metal3", ends[0], middle - 2 * TWIST, far, TRACK)
        route.hwire(cell, "Metal3", middle + 2 * TWIST, ends[1], near, TRACK)
    twist(cell, middle, *tracks["OUT_P"], "Metal2", "Metal4")
    twist(cell, middle, *tracks["IN_P"], "Metal2", "Metal4")

    # Every signal stripe strapped on Metal2 to its track on its half
    for strip in (left, right):
        for net, x in zip(strip.stripes, strip.stripe_x):
            if net == "VDD":
                continue
            upwards = net.startswith("OUT")
            halves = tracks[net]
            target = halves[0] if x < middle else halves[1]
            y = width - VIA_END if upwards else VIA_END
            strap_to(cell, x, y, target, start=(1, 2))

    # Dummy islands tied to the ring's top side
    for strip in (left, right):
        for gate, x, flank in zip(strip.gates, strip.gate_x, strip.flanks):
            if gate != "VDD":
                continue
            first, second = (strip.stripe_x[k] for k in flank[:2])
            route.hwire(cell, "Metal1", first, second, width // 2, 2 * ppf_branch.PAD_HALF)
            route.via(cell, x, width // 2, "Metal1", "Metal2")
            band = ring.pin("tap_top")[1]
            route.vwire(cell, "Metal2", x, width // 2, band.center().y)
            route.via(cell, x, band.center().y, "Metal1", "Metal2")

    # Gate buses leave on Metal2 over the ring's left side
    ports = {}
    for net, bus_y in buses.items():
        route.via(cell, bus_left, bus_y, "Metal1", "Metal2")
        ports[net] = route.hwire(cell, "Metal2", ring.bbox.left - EXIT, bus_left, bus_y)

    # Ports at the track ends: inputs on the left, outputs on the right
    for net, (left_y, right_y) in tracks.items():
        y = left_y if net.startswith("IN") else right_y
        x = ends[0] if net.startswith("IN") else ends[1]
        inward = TRACK if x == ends[0] else -TRACK
        ports[net] = ("Metal3", db.Box(min(x, x + inward), y - TRACK // 2, max(x, x + inward), y + TRACK // 2))
    ports["VDD"] = ring.pin("tap_left")
    return ports


if __name__ == "__main__":
    sizes = from_netlist(netlist)  # noqa: F821 (set by klayout -rd)
    cell = Cell("quadrant_switch")
    for name, pin in draw(cell, sizes).items():
        cell.port(name, pin)
    cell.write(gds)  # noqa: F821
