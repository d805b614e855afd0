# MIM capacitor array with a dummy ring
import itertools
from dataclasses import dataclass, field

import klayout.db as db

from kinvec import devices, route, tech
from kinvec.primitives.guard_ring import BAND, guard_ring
from kinvec.primitives.unit_array import DUMMY, Array, Placed, parse_map

SIDES = ("left", "right", "top", "bottom")
PLATES = ("top", "bottom")

# Metal5 island under each top plate's TopVia1, and the TopMetal1 exit that reaches it
ISLAND_SPACE = tech.um(0.25)
ISLAND_HALF = route.TOP_VIA // 2 + tech.rule("TV1.c")
EXIT_MARGIN = tech.um(0.1)
PITCH_GRID = tech.um(0.05)

# Tracks under the units and spines outside the ring
TRACK = tech.um(0.3)
TRACK_SPACE = tech.um(0.5)
SLOT_MARGIN = tech.um(0.4)
STUB = tech.um(0.6)
SPINE = tech.um(0.6)
SPINE_GAP = tech.um(1.0)
SPINE_SPACE = tech.um(2.0)

# Dummy ties: Metal5 strap and TopVia1 between a dummy's plates and the ring
TIE_GAP = tech.um(1.6)
TIE_VIA = tech.um(0.5)
TIE_WIDTH = tech.um(1.0)
# Clearance of a via stack's pads from a track beside it
PAD_CLEAR = route.MIDDLE_PAD // 2 + TRACK // 2 + tech.um(0.25)
# Largest channel searched over every track order, and the weight of unequal coupling against its sum
SEARCH = 6
BALANCE = 4.0


@dataclass
class Wire:
    """The stretch of one net in one row or column, from its farthest unit to its spine, and the places it is joined at."""

    net: str
    low: int
    high: int
    links: set = field(default_factory=set)
    places: set = field(default_factory=set)

    def add(self, place, plate, role):
        self.low, self.high = min(self.low, place), max(self.high, place)
        self.places.add(place)
        self.links.add((plate, role))


class MimArray(Array):
    """A placed MIM array: units, spines and ring sides as pins, and the tracks chosen in each row and column."""

    def __init__(self, bbox, pins, units, pitch, tracks):
        super().__init__(bbox, pins, units, pitch)
        self.tracks = tracks


def mirror_roles(roles, height, width, axis):
    """The role that each role becomes in the pattern mirrored about its vertical ('v') or horizontal ('h') axis, or None."""
    mapping = {}
    for (row, column), role in roles.items():
        image = roles[(row, width - 1 - column)] if axis == "v" else roles[(height - 1 - row, column)]
        if mapping.setdefault(role, image) != image:
            return None
    if len(set(mapping.values())) != len(mapping):
        return None
    return mapping


def check_centroids(roles, height, width):
    """Refuse a pattern in which any role's centroid lies off the middle of the array."""
    for role in sorted(set(roles.values())):
        places = [place for place, each in roles.items() if each == role]
        dx = sum(2 * column - (width - 1) for _, column in places)
        dy = sum(2 * row - (height - 1) for row, _ in places)
        if dx or dy:
            x, y = dx / (2 * len(places)), dy / (2 * len(places))
            raise ValueError(f"the units of {role} are not common-centroid: their centroid lies "
                             f"{x:+g} columns and {y:+g} rows from the middle")


def _check_nets(roles, nets, sides):
    used = set(roles.values())
    if set(nets) != used:
        raise ValueError(f"nets name roles {sorted(nets)}, the pattern holds {sorted(used)}")
    for role, pair in nets.items():
        if len(pair) != 2:
            raise ValueError(f"role {role} needs a (top, bottom) pair of nets, not {pair}")
        for net in pair:
            if net not in sides:
                raise ValueError(f"net {net} has no spine side")
    for net, side in sides.items():
        if side not in SIDES:
            raise ValueError(f"net {net}: side must be one of {', '.join(SIDES)}, not '{side}'")


def _ceil(value, grid):
    return -(-value // grid) * grid


def _snap(value):
    grid = tech.um(tech.GRID)
    return round(value / grid) * grid


def _overlap(first, second):
    return max(0, min(first.high, second.high) - max(first.low, second.low))


def _positions(count, span):
    """Offsets of COUNT evenly spread tracks across SPAN, mirrored about the middle."""
    offsets = [_snap(-span / 2 + (2 * k + 1) * span / (2 * count)) for k in range(count)]
    for k in range(count // 2):
        offsets[count - 1 - k] = -offsets[k]
    if count % 2:
        offsets[count // 2] = 0
    return offsets


def _partners(wires, mirror, nets, axis2):
    """Each wire's image under a mirror that maps the channel onto itself, or None if the channel is not symmetric."""
    if mirror is None:
        return None
    partner = {}
    for name, wire in wires.items():
        links = {(plate, mirror[role]) for plate, role in wire.links}
        images = {nets[role][PLATES.index(plate)] for plate, role in links}
        image = wires.get(images.pop()) if len(images) == 1 else None
        if image is None or image.links != links or image.places != {axis2 - place for place in wire.places}:
            return None
        partner[name] = image.net
    return partner


def _candidates(wires, partner, order):
    """Track orders for one channel, each a list of tracks from low to high, each track a list of nets."""
    names = sorted(wires, key=order.index)
    if partner and all(partner[name] != name for name in names):
        pairs = []
        for name in names:
            pair = (name, partner[name])
            if pair[::-1] not in pairs:
                pairs.append(pair)
        if all(_overlap(wires[a], wires[b]) == 0 for a, b in pairs):
            # Mirror images that never meet share a track
            for sequence in itertools.permutations(pairs):
                yield [list(pair) for pair in sequence]
            return
        # Otherwise they take tracks at mirrored heights, so that the channel turned over maps onto itself
        count = 2 * len(pairs)
        for sequence in itertools.permutations(pairs):
            for turns in itertools.product((False, True), repeat=len(pairs)):
                slots = [None] * count
                for k, (pair, turn) in enumerate(zip(sequence, turns)):
                    low, high = pair[::-1] if turn else pair
                    slots[k], slots[count - 1 - k] = [low], [high]
                yield slots
        return
    if len(names) <= SEARCH:
        for sequence in itertools.permutations(names):
            yield [[name] for name in sequence]
        return
    yield [[name] for name in names]


def _couplings(placed, channels, pitch):
    """Overlap divided by distance for every pair of nets, summed over the placed channels and their placed neighbours."""
    found = {}
    for index, offsets in placed.items():
        for other in (index, index + 1):
            if other not in placed:
                continue
            shift = (other - index) * pitch
            for first, low in offsets.items():
                for second, high in placed[other].items():
                    if first == second or (other == index and first > second):
                        continue
                    length = _overlap(channels[index][first], channels[other][second])
                    if length:
                        pair = tuple(sorted((first, second)))
                        found[pair] = found.get(pair, 0.0) + length / max(abs(shift + high - low), 1)
    return found


def _cost(placed, channels, pitch, maps):
    """The sum of all couplings, and BALANCE times how far they change under the mirrors in MAPS."""
    found = _couplings(placed, channels, pitch)
    total = sum(found.values())
    for mapping in maps:
        for (first, second), value in found.items():
            if first in mapping and second in mapping:
                image = tuple(sorted((mapping[first], mapping[second])))
                total += BALANCE * abs(value - found.get(image, 0.0))
    return total


def net_mirrors(nets, mirrors):
    """Each role mirror as a map between nets, keeping only nets whose image is one net."""
    maps = []
    for mirror in mirrors:
        if mirror is None:
            continue
        mapping, mixed = {}, set()
        for role, pair in nets.items():
            for k, net in enumerate(pair):
                if mapping.setdefault(net, nets[mirror[role]][k]) != nets[mirror[role]][k]:
                    mixed.add(net)
        maps.append({net: image for net, image in mapping.items() if net not in mixed and image not in mixed})
    return maps


def arrange(channels, pitch, span, within, across, nets, axis2, order, maps=()):
    """Choose the tracks of every channel (row or column): each net's offset from the channel's middle.

    CHANNELS holds each channel's wires by net. WITHIN maps roles onto the mirror image that keeps
    each channel in place. ACROSS lists maps that swap channel k with the last but k, each with the
    doubled axis about which it turns the places along the channel (None for none); the first that
    the channels follow is used. A channel whose wires are mirror images takes tracks that keep that
    mirror, and channels that ACROSS swaps take turned tracks. Among what is left, the order wins
    whose couplings (overlap per distance) are least and change least under the maps between nets
    in MAPS.
    """
    count = len(channels)
    across = next((mapping for mapping, turned in across if mapping is not None and all(
        _images(channels[k], channels[count - 1 - k], mapping, nets, turned) for k in range(count))), None)
    mirrored = across is not None
    sequence = sorted(range(count), key=lambda k: (abs(2 * k - (count - 1)), -k)) if mirrored else range(count)
    placed, tracks = {}, {}
    for index in sequence:
        if index in placed:
            continue
        wires = channels[index]
        image = count - 1 - index
        paired = mirrored and image != index
        best = None
        for option in _candidates(wires, _partners(wires, within, nets, axis2), order):
            offsets = _positions(len(option), span)
            if len(option) > 1 and offsets[1] - offsets[0] - TRACK < TRACK_SPACE:
                raise ValueError(f"{len(option)} tracks do not fit in a channel {span} dbu wide")
            placed[index] = {name: offsets[k] for k, track in enumerate(option) for name in track}
            if paired:
                placed[image] = {_image_net(name, wires, across, nets): -offset for name, offset in placed[index].items()}
            cost = _cost(placed, channels, pitch, maps)
            mine, theirs = placed.pop(index), placed.pop(image) if paired else None
            if best is None or cost < best[0] - 1e-9:
                best = (cost, option, mine, theirs)
        _, option, placed[index], theirs = best
        tracks[index] = option
        if paired:
            placed[image] = theirs
            tracks[image] = [[_image_net(name, wires, across, nets) for name in track] for track in reversed(option)]
    return placed, tracks


def _image_net(name, wires, mirror, nets):
    plate, role = next(iter(wires[name].links))
    return nets[mirror[role]][PLATES.index(plate)]


def _images(wires, others, mirror, nets, axis2=None):
    """True when OTHERS is WIRES mirrored: every wire has its image, joined at the same places or at places turned about AXIS2."""
    if len(wires) != len(others):
        return False
    for wire in wires.values():
        links = {(plate, mirror[role]) for plate, role in wire.links}
        names = {nets[role][PLATES.index(plate)] for plate, role in links}
        image = others.get(names.pop()) if len(names) == 1 else None
        places = wire.places if axis2 is None else {axis2 - place for place in wire.places}
        if image is None or image.links != links or image.places != places:
            return False
    return True


def _free(offsets, reach, away=None):
    """The offset nearest the middle, within REACH, whose via stack keeps clear of every track and of AWAY."""
    ordered = sorted(offsets)
    candidates = {step * PAD_CLEAR for step in range(-(reach // PAD_CLEAR), reach // PAD_CLEAR + 1)}
    candidates.update(_snap((low + high) / 2) for low, high in zip(ordered, ordered[1:]))
    if ordered:
        candidates.update((ordered[0] - PAD_CLEAR, ordered[-1] + PAD_CLEAR))
    taken = list(offsets) + ([away] if away is not None else [])
    for value in sorted(candidates, key=lambda value: (abs(value), value)):
        if abs(value) <= reach and all(abs(value - other) >= PAD_CLEAR for other in taken):
            return value
    raise ValueError(f"no room for a via stack between tracks at {ordered}")


class _Geometry:
    """Pitch and offsets of one cmim unit, found from the placed PCell."""

    def __init__(self, unit):
        self.body = unit.body
        self.top = unit.terminals[0][1]
        self.bottom = unit.terminals[1][1]
        enclosure = self.body.left - self.bottom.left
        # Island centre and TopMetal1 end, measured outwards from the MIM edge
        self.island = enclosure + ISLAND_SPACE + ISLAND_HALF
        self.reach = self.island + route.TOP_VIA // 2 + tech.rule("TV1.d")
        inner = self.top.right - self.body.left
        self.pitch_x = _ceil(inner + tech.rule("TM1.b") + EXIT_MARGIN + self.reach, PITCH_GRID)
        gap = self.pitch_x - self.bottom.width()
        self.pitch_y = self.bottom.height() + gap
        self.exit_range = (self.top.height() - tech.rule("TM1.a")) // 2
        self.stack_range = self.bottom.height() // 2 - route.VIA // 2 - route.PAD
        self.slot_span = self.bottom.width() - 2 * SLOT_MARGIN
        if self.exit_range < 0:
            raise ValueError("the unit's top plate is narrower than one TopMetal1 wire")


def mim_array(cell, size, pattern, nets, sides, ring=1, tied=()):
    """Place cmim units of SIZE by PATTERN in CELL, with RING rows of dummy units around them, and route them.

    NETS maps each role to its (top plate, bottom plate) nets, SIDES each net to the side of its
    Metal4 spine ('left', 'right', 'top' or 'bottom'); spines on one side run outwards in the order
    of SIDES. Nets with a left or right spine run on Metal3 tracks under the rows, the others on
    Metal2 tracks under the columns. A p-tap ring surrounds the units, and both plates of every
    dummy are tied to it. The spines of the nets in TIED are joined to the ring at both ends, so that
    two roles can share the ring's net and still keep their own spines. Returns a MimArray whose
    pins are the spines by net and the ring sides (tap_left ...).
    """
    roles = parse_map(pattern)
    if not roles:
        raise ValueError("a MIM array needs at least one unit")
    if ring < 1:
        raise ValueError("a MIM array needs at least one ring of dummy units")
    height = max(row for row, _ in roles) + 1
    width = max(column for _, column in roles) + 1
    _check_nets(roles, nets, sides)
    check_centroids(roles, height, width)
    if size.kind != "cmim" or size.m != 1:
        raise ValueError("SIZE is one cmim unit (m=1)")
    rows, columns = height + 2 * ring, width + 2 * ring

    # Place the units, the first one showing the PCell's geometry
    first = devices.mim(cell, size, 0, 0)
    shape = _Geometry(first)
    units, plates = [], {}
    for row in range(rows):
        for column in range(columns):
            x, y = column * shape.pitch_x, row * shape.pitch_y
            unit = first if (row, column) == (0, 0) else devices.mim(cell, size, x, y)
            role = roles.get((row - ring, column - ring), DUMMY)
            units.append(Placed(row, column, role, db.Trans(x, y), unit.body))
            plates[(row, column)] = unit
    active = [unit for unit in units if not unit.dummy]
    middle_x = ((columns - 1) * shape.pitch_x + shape.body.width()) // 2
    middle_y = ((rows - 1) * shape.pitch_y + shape.body.height()) // 2

    # Ring and spine positions
    around = db.Box()
    for unit in plates.values():
        around += unit.terminals[1][1]
    around = around.enlarged(TIE_GAP, TIE_GAP)
    outer = around.enlarged(BAND, BAND)
    spine_at = {}
    for side in SIDES:
        for k, net in enumerate(net for net in sides if sides[net] == side):
            step = SPINE_GAP + SPINE // 2 + k * (SPINE + SPINE_SPACE)
            spine_at[net] = {"left": outer.left - step, "right": outer.right + step,
                             "bottom": outer.bottom - step, "top": outer.top + step}[side]

    def horizontal(net):
        return sides[net] in ("left", "right")

    def island_x(unit):
        body = unit.bbox
        if 2 * unit.column <= columns - 1:
            return body.left - shape.island
        return body.right + shape.island

    # Row tracks
    order = list(sides)
    row_channels = []
    for row in range(ring, ring + height):
        wires = {}
        for unit in (each for each in active if each.row == row):
            for plate, net in zip(PLATES, nets[unit.role]):
                if not horizontal(net):
                    continue
                x = island_x(unit) if plate == "top" else unit.bbox.center().x
                wires.setdefault(net, Wire(net, spine_at[net], spine_at[net])).add(x, plate, unit.role)
        row_channels.append(wires)
    v_roles = mirror_roles(roles, height, width, "v")
    h_roles = mirror_roles(roles, height, width, "h")
    both = {role: h_roles[v_roles[role]] for role in v_roles} if v_roles and h_roles else None
    maps = net_mirrors(nets, (v_roles, h_roles, both))
    # Rows below the middle take the tracks of the rows above turned over, by the half turn where the
    # pattern allows it: the two branches of each pair then couple alike, not only each branch with its mirror
    row_offsets, row_tracks = arrange(row_channels, shape.pitch_y, shape.pitch_y, v_roles,
                                      [(both, 2 * middle_x), (h_roles, None)], nets, 2 * middle_x, order, maps)

    # Heights between the row tracks for the Metal2 via stacks, the TopMetal1 exits and the dummy ties
    vertical_tops = any(not horizontal(top) for top, _ in nets.values())
    vertical_bottoms = any(not horizontal(bottom) for _, bottom in nets.values())
    free_rows = {}
    for k in range(height):
        offsets = list(row_offsets[k].values())
        exit_y = _free(offsets, shape.exit_range)
        stack_y = _free(offsets, shape.slot_span // 2, exit_y if vertical_tops else None) if vertical_bottoms else 0
        tie_y = _free(offsets, shape.pitch_y // 2 - PAD_CLEAR)
        free_rows[ring + k] = (exit_y, stack_y, tie_y)

    # Column tracks
    column_channels = []
    for column in range(ring, ring + width):
        wires = {}
        for unit in (each for each in active if each.column == column):
            exit_y, stack_y, _ = free_rows[unit.row]
            for plate, net in zip(PLATES, nets[unit.role]):
                if horizontal(net):
                    continue
                y = unit.bbox.center().y + (exit_y if plate == "top" else stack_y)
                wires.setdefault(net, Wire(net, spine_at[net], spine_at[net])).add(y, plate, unit.role)
        column_channels.append(wires)
    column_offsets, column_tracks = arrange(column_channels, shape.pitch_x, shape.slot_span, h_roles,
                                            [(both, 2 * middle_y), (v_roles, None)], nets, 2 * middle_y, order, maps)
    tie_columns = {}
    for k in range(width):
        tie_x = _free(list(column_offsets[k].values()), shape.pitch_x // 2 - PAD_CLEAR)
        tie_columns[ring + k] = (max(-shape.exit_range, min(shape.exit_range, tie_x)), tie_x)
    tie_rows = {row: (max(-shape.exit_range, min(shape.exit_range, tie_y)), tie_y) for row, (_, _, tie_y) in free_rows.items()}

    # Join each active unit's plates to its tracks
    for unit in active:
        centre = unit.bbox.center()
        exit_y, stack_y, _ = free_rows[unit.row]
        rows_at = row_offsets[unit.row - ring]
        columns_at = column_offsets[unit.column - ring]
        top, bottom = nets[unit.role]
        x = island_x(unit)
        if horizontal(top):
            track = centre.y + rows_at[top]
            y = centre.y + max(-shape.exit_range, min(shape.exit_range, rows_at[top]))
            _exit(cell, plates[(unit.row, unit.column)], x, y)
            _stub(cell, "Metal4", x, y, track, vertical=True)
            route.via(cell, x, track, "Metal3", "Metal4")
        else:
            y = centre.y + exit_y
            slot = centre.x + columns_at[top]
            _exit(cell, plates[(unit.row, unit.column)], x, y)
            _stub(cell, "Metal4", y, x, slot, vertical=False)
            route.via(cell, slot, y, "Metal2", "Metal4")
        if horizontal(bottom):
            # A track beyond the plate's edge is reached on Metal4 from a stack inside it
            track = centre.y + rows_at[bottom]
            inside = centre.y + max(-shape.stack_range, min(shape.stack_range, rows_at[bottom]))
            route.via(cell, centre.x, inside, "Metal4", "Metal5")
            _stub(cell, "Metal4", centre.x, inside, track, vertical=True)
            route.via(cell, centre.x, track, "Metal3", "Metal4")
        else:
            route.via(cell, centre.x + columns_at[bottom], centre.y + stack_y, "Metal2", "Metal5")

    # Draw the tracks and join them to the spines
    ends = {}
    for k, wires in enumerate(row_channels):
        y_row = (ring + k) * shape.pitch_y + shape.body.height() // 2
        for net, wire in wires.items():
            y = y_row + row_offsets[k][net]
            route.hwire(cell, "Metal3", wire.low, wire.high, y, TRACK)
            route.via(cell, spine_at[net], y, "Metal3", "Metal4")
            ends.setdefault(net, []).append(y)
    for k, wires in enumerate(column_channels):
        x_column = (ring + k) * shape.pitch_x + shape.body.width() // 2
        for net, wire in wires.items():
            x = x_column + column_offsets[k][net]
            route.vwire(cell, "Metal2", x, wire.low, wire.high, TRACK)
            route.via(cell, x, spine_at[net], "Metal2", "Metal4")
            ends.setdefault(net, []).append(x)
    pins = {}
    for net, places in ends.items():
        low, high = min(places) - SPINE, max(places) + SPINE
        if horizontal(net):
            pins[net] = route.vwire(cell, "Metal4", spine_at[net], low, high, SPINE)
        else:
            pins[net] = route.hwire(cell, "Metal4", low, high, spine_at[net], SPINE)

    # Tie the dummies and draw the ring
    for unit in units:
        if unit.dummy:
            _tie(cell, unit, plates, ring, rows, columns, around, tie_rows, tie_columns)
    tap_ring = guard_ring(cell, around, "p")
    pins.update(tap_ring.pins)
    for net in tied:
        if net not in ends:
            raise ValueError(f"net {net} has no spine to tie to the ring")
        _join_ring(cell, pins[net], sides[net], around)

    bbox = db.Box(tap_ring.bbox)
    for net in ends:
        bbox += pins[net][1]
    tracks = {"rows": [row_tracks[k] for k in range(height)], "columns": [column_tracks[k] for k in range(width)]}
    return MimArray(bbox, pins, units, (shape.pitch_x, shape.pitch_y), tracks)


def _stub(cell, layer, fixed, start, end, vertical):
    """A wire from START to END at FIXED, at least STUB long so that it meets the minimum area."""
    low, high = min(start, end), max(start, end)
    grow = _ceil(max(0, STUB - (high - low)) // 2, tech.um(tech.GRID))
    if vertical:
        return route.vwire(cell, layer, fixed, low - grow, high + grow)
    return route.hwire(cell, layer, low - grow, high + grow, fixed)


def _exit(cell, unit, x, y):
    """Take a top plate out on TopMetal1 to a TopVia1 at (x, y) on a Metal5 island, and down to Metal4."""
    plate = unit.terminals[0][1]
    half = tech.rule("TM1.a") // 2
    reach = route.TOP_VIA // 2 + tech.rule("TV1.d")
    if x < plate.left:
        wire = db.Box(x - reach, y - half, plate.left + half, y + half)
    else:
        wire = db.Box(plate.right - half, y - half, x + reach, y + half)
    cell.box("TopMetal1", wire)
    cut = db.Box(x - route.TOP_VIA // 2, y - route.TOP_VIA // 2, x + route.TOP_VIA - route.TOP_VIA // 2,
                 y + route.TOP_VIA - route.TOP_VIA // 2)
    cell.box("TopVia1", cut)
    cell.box("Metal5", db.Box(x - ISLAND_HALF, y - ISLAND_HALF, x + ISLAND_HALF, y + ISLAND_HALF))
    route.via(cell, x, y, "Metal4", "Metal5")


def _outwards(unit, ring, rows, columns):
    """The direction (dx, dy) from a dummy towards the ring side it ties to."""
    if unit.column < ring:
        return (-1, 0)
    if unit.column >= columns - ring:
        return (1, 0)
    return (0, -1) if unit.row < ring else (0, 1)


def _tie(cell, unit, plates, ring, rows, columns, around, tie_rows, tie_columns):
    """Join both plates of a dummy to the ring, or to the next dummy outwards, which is tied in turn.

    TIE_ROWS and TIE_COLUMNS give, across each row or column, the offset of the TopMetal1 strap and
    that of the via stack down to the ring, which must keep clear of the tracks crossing the ring.
    """
    dx, dy = _outwards(unit, ring, rows, columns)
    placed = plates[(unit.row, unit.column)]
    neighbour = plates.get((unit.row + dy, unit.column + dx))
    centre = unit.bbox.center()
    if dx:
        strap, stack = (centre.y + offset for offset in tie_rows.get(unit.row, (0, 0)))
    else:
        strap, stack = (centre.x + offset for offset in tie_columns.get(unit.column, (0, 0)))

    # Work with x along the tie and y across it, then turn the boxes back
    turn = db.Trans.M45 if dy else db.Trans()
    step = dx or dy
    top, bottom = (box.transformed(turn) for _, box in placed.terminals)
    half = tech.rule("TM1.a") // 2
    if neighbour is not None:
        # Strap both plates across the gap to the dummy beyond
        other_top, other_bottom = (box.transformed(turn) for _, box in neighbour.terminals)
        near = (top.left + half, other_top.right - half) if step < 0 else (top.right - half, other_top.left + half)
        cell.box("TopMetal1", db.Box(min(near), strap - half, max(near), strap + half).transformed(turn))
        near = (bottom.left + half, other_bottom.right - half) if step < 0 else (bottom.right - half, other_bottom.left + half)
        cell.box("Metal5", db.Box(min(near), strap - TIE_WIDTH // 2, max(near), strap + TIE_WIDTH // 2).transformed(turn))
        return

    # TopVia1 just outside the bottom plate, on a Metal5 strap that runs to the ring band and along it to the stack
    side = around.transformed(turn)
    edge = bottom.left if step < 0 else bottom.right
    via = edge + step * TIE_VIA
    band = side.left - BAND // 2 if step < 0 else side.right + BAND // 2
    reach = route.TOP_VIA // 2 + tech.rule("TV1.d")
    plate_edge = top.left + half if step < 0 else top.right - half
    inner = edge - step * half
    boxes = [
        ("TopMetal1", db.Box(min(plate_edge, via - reach), strap - half, max(plate_edge, via + reach), strap + half)),
        ("Metal5", db.Box(min(inner, band), strap - TIE_WIDTH // 2, max(inner, band), strap + TIE_WIDTH // 2)),
        ("Metal5", db.Box(band - TIE_WIDTH // 2, min(strap, stack) - TIE_WIDTH // 2, band + TIE_WIDTH // 2,
                          max(strap, stack) + TIE_WIDTH // 2)),
        ("TopVia1", db.Box(via - route.TOP_VIA // 2, strap - route.TOP_VIA // 2, via + route.TOP_VIA - route.TOP_VIA // 2,
                           strap + route.TOP_VIA - route.TOP_VIA // 2)),
    ]
    for layer, box in boxes:
        cell.box(layer, box.transformed(turn))
    point = turn * db.Point(band, stack)
    route.via(cell, point.x, point.y, "Metal1", "Metal5")


def _join_ring(cell, pin, side, around):
    """Join a spine to the ring at both its ends, through the ring's corners, where no track crosses."""
    _, spine = pin
    corners_x = (around.left - BAND // 2, around.right + BAND // 2)
    corners_y = (around.bottom - BAND // 2, around.top + BAND // 2)
    if side in ("top", "bottom"):
        y = spine.center().y
        corner_y = corners_y[1] if side == "top" else corners_y[0]
        route.hwire(cell, "Metal4", corners_x[0], corners_x[1], y, spine.height())
        for x in corners_x:
            _stub(cell, "Metal4", x, y, corner_y, vertical=True)
            route.via(cell, x, corner_y, "Metal1", "Metal4")
    else:
        x = spine.center().x
        corner_x = corners_x[1] if side == "right" else corners_x[0]
        route.vwire(cell, "Metal4", x, corners_y[0], corners_y[1], spine.width())
        for y in corners_y:
            _stub(cell, "Metal4", y, x, corner_x, vertical=False)
            route.via(cell, corner_x, y, "Metal1", "Metal4")
