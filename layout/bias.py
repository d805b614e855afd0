# Bias cell
import klayout.db as db

from kinvec import Cell, route
from kinvec.primitives import guard_ring, mos_row
from kinvec.primitives.guard_ring import tie
from kinvec.sizes import from_netlist
from kinvec.tech import um

# Matched groups, each one row in one ring: the PMOS mirror on top, and below it from the left the
# NMOS mirror, the DAMP replica and the VGA unit replica. Each device is (role, instance, gate, drain,
# source). A row cannot hold one net both above and below its devices, so a diode's drain, and a
# node that is a drain in one device and a source or gate in the next, take a second name here
# (NET_D, NET_G, NET_S), and the two tracks are joined on Metal4.
GROUPS = {
    "pmos": ("n", [("M4", "XM4", "PB", "VBV", "VDD"), ("M3", "XM3", "PB", "PB_D", "VDD"), ("M6", "XM6", "PB", "VBG", "VDD")]),
    "nmos": ("p", [("M2", "XM2", "IBIAS", "PB", "VSS"), ("M1", "XM1", "IBIAS", "IBIAS_D", "VSS"), ("M8", "XM8", "IBIAS", "NS", "VSS")]),
    "damp": ("p", [("M7", "XM7", "VBG_G", "VBG", "NS")]),
    "vga": ("p", [("M5", "XM5", "VBV_G", "NV", "VSS"), ("M9", "XM9", "VDD", "VBV", "NV_S")]),
}
LOWER = ("nmos", "damp", "vga")
SUPPLY = {"n": "VDD", "p": "VSS"}

# The replica's source carries 75 uA, and the four single cuts of its drop and its track's tie (9 ohm
# a cut) lifted it 3 mV above the unit's source, so a Metal1 bar takes it to the ring directly
SOURCE_BAR = um(0.5)
REPLICA = 1

RING_GAP = um(1.2)
WELL_GAP = um(2.5)
JOIN_PITCH = um(1.0)


def units_of(sizes, devices):
    """The row of one group: each device whole, as many fingers as the schematic gives it, between two dummy fingers."""
    units, nets = [], {}
    for role, name, gate, drain, source in devices:
        units.append((sizes[name].split(1), role))
        nets[role] = {"gate": gate, "drain": drain, "source": source}
    first, last = sizes[devices[0][1]], sizes[devices[-1][1]]
    dummy = first.split(first.fingers), last.split(last.fingers)
    return [(dummy[0], None)] + units + [(dummy[1], None)], nets


def draw_group(cell, sizes, name):
    """One matched row in its own tap ring, as a subcell; returns the subcell and the pins by net."""
    tap, devices = GROUPS[name]
    part = cell.subcell(f"bias_{name}")
    units, nets = units_of(sizes, devices)
    row = mos_row(part, units, nets)
    ring = guard_ring(part, row.inside, tap)
    supply = SUPPLY[tap]
    if supply in row.pins:
        tie(part, ring, row.pins[supply])
    pins = dict(row.pins)
    pins.update(ring.pins)
    if name == "vga":
        pins["source_bar"] = source_bar(part, row, REPLICA)
    return part, type(ring)(ring.bbox, pins)


def stripes(part, index):
    """The Metal1 stripes of the INDEX-th device from the left in PART, left to right."""
    instances = sorted(part.cell.each_inst(), key=lambda instance: instance.bbox().left)
    instance = instances[index]
    metal = db.Region(instance.cell.begin_shapes_rec(part.layer("Metal1"))).merged().transformed(instance.trans)
    return sorted((polygon.bbox() for polygon in metal.each()), key=lambda box: box.left)


def source_bar(part, row, index):
    """Join the source of the INDEX-th device to the ring's left side on Metal1, over the dummy's strap."""
    source = stripes(part, index)[0]
    bar = db.Box(row.inside.left - um(0.3), source.top, source.right, source.top + SOURCE_BAR)
    return ("Metal1", part.box("Metal1", bar))


def track_via(cell, x, track):
    return route.via(cell, x, track[1].center().y, "Metal3", "Metal4", columns=2)


def join(cell, x, tracks, top=None):
    """A Metal4 column at X through the Metal3 TRACKS, with a via on each, up to height TOP if given."""
    ys = [track[1].center().y for track in tracks] + ([top] if top is not None else [])
    for track in tracks:
        if not track[1].left <= x <= track[1].right:
            raise ValueError(f"column at x {x} misses a track that spans {track[1].left} to {track[1].right}")
        track_via(cell, x, track)
    route.vwire(cell, "Metal4", x, min(ys), max(ys))


def hop(cell, x1, x2, y):
    """Carry a Metal4 column at X1 over to one at X2 on Metal5 at height Y."""
    route.via(cell, x1, y, "Metal4", "Metal5", columns=2, rows=2)
    route.via(cell, x2, y, "Metal4", "Metal5", columns=2, rows=2)
    route.hwire(cell, "Metal5", x1, x2, y)


def draw(cell, sizes):
    groups = {name: draw_group(cell, sizes, name) for name in GROUPS}

    # Place the lower rings side by side, bottoms aligned
    pins = {}
    x = 0
    for name in LOWER:
        part, group = groups[name]
        dx, dy = x - group.bbox.left, -group.bbox.bottom
        cell.place(part, dx, dy)
        pins[name] = group.moved(dx, dy)
        x = pins[name].bbox.right + RING_GAP
    lower = db.Box()
    for name in LOWER:
        lower += pins[name].bbox

    # Centre the PMOS ring above them, clear of their rings by the well gap
    part, group = groups["pmos"]
    dx = lower.center().x - group.bbox.center().x
    dy = lower.top + WELL_GAP - group.bbox.bottom
    cell.place(part, dx, dy)
    pins["pmos"] = group.moved(dx, dy)
    channel = (lower.top + pins["pmos"].bbox.bottom) // 2

    # Join the lower rings on a Metal1 bar along their bottom sides
    band = pins["nmos"].pin("tap_bottom")[1]
    route.hwire(cell, "Metal1", lower.left, lower.right, band.center().y, band.height())

    def track(group, net):
        return pins[group].pin(net)

    def span(group, net):
        box = track(group, net)[1]
        return box.left, box.right

    # Join the diodes and split nodes, and carry PB up from the NMOS mirror's drain
    x_pb = max(span("nmos", "PB")[0], span("pmos", "PB")[0]) + JOIN_PITCH
    join(cell, x_pb, [track("nmos", "PB"), track("pmos", "PB"), track("pmos", "PB_D")])
    join(cell, span("nmos", "IBIAS")[1] - JOIN_PITCH, [track("nmos", "IBIAS"), track("nmos", "IBIAS_D")])

    # Bring VBG down to the DAMP replica's diode, and NS across the channel to its source
    left, right = span("damp", "VBG")
    join(cell, right - JOIN_PITCH, [track("damp", "VBG_G"), track("damp", "VBG"), track("pmos", "VBG")])
    x_ns = left + JOIN_PITCH
    join(cell, x_ns, [track("damp", "NS")], top=channel)
    x_source = span("nmos", "NS")[1] - 2 * JOIN_PITCH
    join(cell, x_source, [track("nmos", "NS")], top=channel)
    hop(cell, x_source, x_ns, channel)

    # Bring VBV down to the unit replica's drain and gate, and its switch gate to VDD
    left, right = span("vga", "VBV")
    join(cell, left + JOIN_PITCH, [track("vga", "VBV_G"), track("vga", "VBV"), track("pmos", "VBV")])
    join(cell, left + 2 * JOIN_PITCH, [track("vga", "NV"), track("vga", "NV_S")])
    x_supply = min(right, span("pmos", "VDD")[1]) - JOIN_PITCH
    join(cell, x_supply, [track("vga", "VDD"), track("pmos", "VDD")])

    # Label the ports where no current flows past the replicas' gates and source
    cell.port("IBIAS", track("nmos", "IBIAS_D"))
    cell.port("VBG", track("damp", "VBG_G"))
    cell.port("VBV", track("vga", "VBV_G"))
    cell.port("VDD", track("pmos", "tap_left"))
    cell.port("VSS", track("vga", "source_bar"))
    box = cell.cell.bbox()
    print(f"bias: {box.width() / 1000:.2f} um by {box.height() / 1000:.2f} um, {box.width() * box.height() / 1e6:.0f} um2")


if __name__ == "__main__":
    sizes = from_netlist(netlist)  # noqa: F821 (set by klayout -rd)
    cell = Cell("bias")
    draw(cell, sizes)
    cell.write(gds)  # noqa: F821
