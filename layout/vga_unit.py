# VGA unit cell
from kinvec import Cell, route
from kinvec.primitives import diffpair
from kinvec.primitives.unit_array import Unit
from kinvec.sizes import from_netlist
from kinvec.tech import um

PORTS = ("IN_P", "IN_N", "VB", "B", "B_N", "OUT_P", "OUT_N")

# The two drain tracks of each row lie this far apart, because at the track pitch of 0.7 um the
# coupling between the output tracks over the sixteen units of the VGA is the largest load on
# the outputs at 5 GHz
DRAIN_PITCH = um(2.0)

# Stub columns for an array, clear of the Metal4 pairs near the middle
STUB_OFFSETS = {"OUT_N": -3.0, "OUT_P": 3.0, "IN_P": -3.8, "IN_N": 3.8, "VB": -4.6, "B": 4.6, "B_N": -5.4}


def pair(gate_a, gate_b, drain_a, drain_b, source_a, source_b):
    return {
        "a": {"gate": gate_a, "drain": drain_a, "source": source_a},
        "b": {"gate": gate_b, "drain": drain_b, "source": source_b},
    }


def draw(cell, sizes):
    """Draw the unit into CELL and return it as a Unit, with each port's track and the ring side it ties to."""
    # Rows from the bottom: main tree, then the dummy tree, each input pair under its switch pair
    rows = [
        ("main_input", "XM1", "XM2", pair("IN_P", "IN_N", "MAIN_P", "MAIN_N", "VSS", "VSS"), ["VSS"]),
        ("main_switch", "XM3", "XM4", pair("B", "B", "OUT_N", "OUT_P", "MAIN_P", "MAIN_N"), []),
        ("dummy_input", "XM5", "XM6", pair("VB", "VB", "DUMMY_P", "DUMMY_N", "VSS", "VSS"), ["VSS"]),
        ("dummy_switch", "XM7", "XM8", pair("B_N", "B_N", "OUT_N", "OUT_P", "DUMMY_P", "DUMMY_N"), []),
    ]

    # Stack the rows so that neighbouring rings share a side
    placed = []
    left = top = None
    for name, device_a, device_b, nets, tied in rows:
        part = cell.subcell(f"{cell.name}_{name}")
        group = diffpair(part, sizes[device_a], sizes[device_b], pattern="ABBA", dummies=1, nets=nets, tied=tied,
                         drain_pitch=DRAIN_PITCH)
        if left is None:
            dx, dy = 0, 0
            left = group.bbox.left
        else:
            dx = left - group.bbox.left
            dy = top - (group.pin("tap_bottom")[1].top - group.bbox.bottom) - group.bbox.bottom
        cell.place(part, dx, dy)
        moved = group.moved(dx, dy)
        top = moved.bbox.top
        placed.append(moved)

    # Join the nets that run between rows on Metal4, pairs placed symmetrically about the middle
    middle = placed[0].bbox.center().x
    between = [("MAIN_P", "MAIN_N"), ("DUMMY_P", "DUMMY_N"), ("OUT_N", "OUT_P")]
    for k, (net_p, net_n) in enumerate(between):
        for sign, net in ((-1, net_p), (1, net_n)):
            x = middle + sign * (um(0.6) + k * um(0.8))
            ends = [group.pins[net][1].center().y for group in placed if net in group.pins]
            for y in ends:
                route.via(cell, x, y, "Metal3", "Metal4")
            route.vwire(cell, "Metal4", x, min(ends), max(ends))

    # Each port's track, and the ring side of its own row for a dummy's tie
    where = {"IN_P": 0, "IN_N": 0, "B": 1, "VB": 2, "B_N": 3, "OUT_N": 3, "OUT_P": 3}
    ports = {port: placed[row].pin(port) for port, row in where.items()}
    ties = {port: placed[row].pin("tap_left") for port, row in where.items()}
    bbox = placed[0].bbox
    for group in placed[1:]:
        bbox = bbox + group.bbox
    band = placed[0].pin("tap_left")[1].width()
    stubs = {port: middle + um(offset) for port, offset in STUB_OFFSETS.items()}
    unit = Unit(cell, bbox, ports, ties, overlap=band, stubs=stubs)
    unit.rows = placed
    return unit


if __name__ == "__main__":
    sizes = from_netlist(netlist)  # noqa: F821 (set by klayout -rd)
    cell = Cell("vga_unit")
    unit = draw(cell, sizes)

    # Label the ports
    for port in PORTS:
        cell.port(port, unit.ports[port])
    cell.port("VSS", unit.rows[0].pin("tap_left"))
    cell.write(gds)  # noqa: F821
