# Unit-cell array with a dummy ring
from dataclasses import dataclass, field

import klayout.db as db

from kinvec import route, tech
from kinvec.cell import Group

DUMMY = "."
CLEAR = tech.um(0.8)
BUS_PITCH = tech.um(1.0)
BUS_SPACE = tech.um(0.4)
SPINE_GAP = tech.um(1.5)
SPINE_SPACE = tech.um(0.8)
STUB = tech.um(0.6)


@dataclass
class Unit:
    """A drawn unit cell: its ports as (layer, box) tracks, the tap side each port ties to, and its overlap.

    OVERLAP is how far neighbouring units may overlap, so that they share the ring side they have
    in common, and OVERLAP_Y the same between rows where it differs (below zero, rows stand apart).
    STUBS gives, for every port, the x (in the unit's coordinates) of the Metal4 stub that takes
    the port up to its bus; it must be clear of the unit's own Metal4. TIE, where given, draws a
    dummy's ties in place of the port-to-tap-side wires: tie(cell, shift, ports).
    """

    cell: object
    bbox: db.Box
    ports: dict
    ties: dict
    overlap: int = 0
    stubs: dict = field(default_factory=dict)
    overlap_y: int = None
    tie: object = None


@dataclass
class Placed:
    row: int
    column: int
    role: str
    shift: db.Trans
    bbox: db.Box

    @property
    def dummy(self):
        return self.role == DUMMY


class Array(Group):
    """A placed unit array: its units, the Metal4 spine of each routed net, and the centroid of each role."""

    def __init__(self, bbox, pins, units, pitch):
        super().__init__(bbox, pins)
        self.units = units
        self.pitch = pitch

    def centroid_errors(self, dbu=tech.DBU):
        """Distance in um of each role's centroid from the centroid of all active units."""
        active = [unit for unit in self.units if not unit.dummy]
        centre = _centroid(active)
        errors = {}
        for role in sorted({unit.role for unit in active}):
            x, y = _centroid([unit for unit in active if unit.role == role])
            errors[role] = ((x - centre[0]) ** 2 + (y - centre[1]) ** 2) ** 0.5 * dbu
        return errors


def _centroid(units):
    xs = [unit.bbox.center().x for unit in units]
    ys = [unit.bbox.center().y for unit in units]
    return sum(xs) / len(xs), sum(ys) / len(ys)


def parse_map(pattern):
    """Rows of role letters, top row first, as {(row, column): role} with row 0 at the bottom."""
    rows = [line for line in pattern]
    if not rows or any(len(line) != len(rows[0]) for line in rows):
        raise ValueError("a unit map needs rows of one length")
    if DUMMY in "".join(rows):
        raise ValueError(f"'{DUMMY}' marks a dummy and is added around the map; the map holds active units only")
    return {(len(rows) - 1 - r, c): role for r, line in enumerate(rows) for c, role in enumerate(line)}


def unit_array(cell, unit, pattern, ring=1, flips=()):
    """Place UNIT on a grid by PATTERN with RING rows of dummy units around it, each dummy tied off.

    Units abut with OVERLAP so that neighbours share a ring side. The rows in FLIPS (counted from
    the bottom dummy row) are mirrored top to bottom in their places, so that two rows can face
    each other. Returns an Array; its units list holds every placement, row and column counted
    from the lower left dummy.
    """
    roles = parse_map(pattern)
    height = max(row for row, _ in roles) + 1
    width = max(column for _, column in roles) + 1
    pitch_x = unit.bbox.width() - unit.overlap
    pitch_y = unit.bbox.height() - (unit.overlap if unit.overlap_y is None else unit.overlap_y)
    if pitch_x <= 0 or pitch_y <= 0:
        raise ValueError(f"the unit's overlap leaves a pitch of {pitch_x} x {pitch_y} dbu")
    unknown = set(flips) - set(range(height + 2 * ring))
    if unknown:
        raise ValueError(f"rows {sorted(unknown)} to flip are not in the array")

    placed = []
    for row in range(height + 2 * ring):
        for column in range(width + 2 * ring):
            role = roles.get((row - ring, column - ring), DUMMY)
            shift = db.Trans(column * pitch_x - unit.bbox.left, row * pitch_y - unit.bbox.bottom)
            if row in flips:
                shift = db.Trans(db.Trans.M0, column * pitch_x - unit.bbox.left, row * pitch_y + unit.bbox.top)
            cell.place(unit.cell, trans=shift)
            placed.append(Placed(row, column, role, shift, unit.bbox.transformed(shift)))
            if role == DUMMY:
                tie_off(cell, unit, shift)

    bbox = db.Box()
    for each in placed:
        bbox += each.bbox
    return Array(bbox, {}, placed, (pitch_x, pitch_y))


def tie_off(cell, unit, shift, ports=None):
    """Join every port of a dummy unit, or only PORTS, to the tap side that the unit names for it."""
    if unit.tie is not None:
        unit.tie(cell, shift, ports)
        return
    for port, (layer, track) in unit.ports.items():
        if ports is not None and port not in ports:
            continue
        track = track.transformed(shift)
        band = unit.ties[port][1].transformed(shift)
        x = band.center().x
        y = track.center().y
        if not band.bottom <= y <= band.top:
            raise ValueError(f"port {port} track at y {y} does not meet its tap side")
        end = track.left if abs(track.left - x) < abs(track.right - x) else track.right
        route.hwire(cell, layer, x, end, y)
        route.via(cell, x, y, unit.ties[port][0], layer)


def route_buses(cell, array, unit, nets, sides, buses=None, widths=None, spine_widths=None, spaces=None, pitch=BUS_PITCH):
    """Join every active unit's ports to Metal5 buses, one per net in every array row, and the buses to Metal4 spines.

    NETS maps each role to {port: net}. SIDES maps each net to 'left' or 'right', the side of the
    array where its spine runs, in order outwards from the array. BUSES gives each bus's height in
    the unit's coordinates, or only their order from the bottom of a row up, PITCH apart (the order
    of SIDES by default). SPACES gives any wider space ahead of a spine, so that the two sides of a
    differential net can be kept apart. A port whose net is None is left as the unit draws it.
    Returns the spines as pins of ARRAY, by net.
    """
    widths = widths or {}
    spine_widths = spine_widths or {}
    spaces = spaces or {}
    order = list(buses or sides)
    if sorted(order) != sorted(sides):
        raise ValueError(f"the buses {sorted(order)} and the spines {sorted(sides)} name different nets")
    used = {net for role, ports in nets.items() for net in ports.values() if net is not None}
    missing = used - set(order)
    if missing:
        raise ValueError(f"nets {sorted(missing)} have no spine side")

    # Bus heights, the same in every array row
    rows = sorted({each.row for each in array.units if not each.dummy})
    if isinstance(buses, dict):
        local = dict(buses)
    else:
        bottom = unit.bbox.bottom + CLEAR + pitch // 2
        local = {net: bottom + k * pitch for k, net in enumerate(order)}
    # Keep each bus within its own row's pitch, and apart from its neighbours in this row and the next
    for net, y in local.items():
        half = widths.get(net, route.WIRE["Metal5"]) // 2
        if not unit.bbox.bottom + unit.overlap // 2 <= y - half < y + half <= unit.bbox.top - unit.overlap // 2:
            raise ValueError(f"bus {net} at {y} dbu does not fit in the unit's height")
    ranked = sorted(local, key=local.get)
    pairs = [(low, high, 0) for low, high in zip(ranked, ranked[1:])] + [(ranked[-1], ranked[0], array.pitch[1])]
    for low, high, step in pairs:
        edges = (widths.get(low, route.WIRE["Metal5"]) + widths.get(high, route.WIRE["Metal5"])) // 2
        if local[high] + step - local[low] - edges < BUS_SPACE:
            raise ValueError(f"buses {low} and {high} lie closer than {BUS_SPACE} dbu")

    # Spine positions outside the array
    spine_x = {}
    offsets = {"left": array.bbox.left - SPINE_GAP, "right": array.bbox.right + SPINE_GAP}
    for net, side in sides.items():
        width = spine_widths.get(net, route.WIRE["Metal4"])
        space = spaces.get(net, 0)
        if side == "left":
            spine_x[net] = offsets["left"] - space - width // 2
            offsets["left"] -= space + width + SPINE_SPACE
        elif side == "right":
            spine_x[net] = offsets["right"] + space + width // 2
            offsets["right"] += space + width + SPINE_SPACE
        else:
            raise ValueError(f"net {net}: side must be 'left' or 'right', not '{side}'")

    # Buses across every row, each joined to its spine
    ends = {}
    for row in rows:
        shift_y = next(each.shift.disp.y for each in array.units if each.row == row)
        for net in order:
            y = local[net] + shift_y
            x = spine_x[net]
            left, right = min(x, array.bbox.left), max(x, array.bbox.right)
            route.hwire(cell, "Metal5", left, right, y, widths.get(net, route.WIRE["Metal5"]))
            route.via(cell, x, y, "Metal4", "Metal5")
            ends.setdefault(net, []).append(y)

    # Stubs from each active port to its bus
    for each in array.units:
        if each.dummy:
            continue
        for port, net in nets[each.role].items():
            if net is None:
                continue
            layer, track = unit.ports[port]
            x = unit.stubs[port] + each.shift.disp.x
            y_track = track.center().y + each.shift.disp.y
            y_bus = local[net] + each.shift.disp.y
            route.via(cell, x, y_track, layer, "Metal4")
            route.via(cell, x, y_bus, "Metal4", "Metal5")
            # A stub shorter than STUB still meets the Metal4 minimum area (M4.d)
            low, high = min(y_track, y_bus), max(y_track, y_bus)
            grow = max(0, STUB - (high - low)) // 2
            route.vwire(cell, "Metal4", x, low - grow, high + grow)

    # Spines
    for net in order:
        width = spine_widths.get(net, route.WIRE["Metal4"])
        low, high = min(ends[net]), max(ends[net])
        array.pins[net] = route.vwire(cell, "Metal4", spine_x[net], low - width, high + width, width)
    return array.pins
