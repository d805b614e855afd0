# MIM capacitor array with a dummy ring
import itertools
from dataclasses import dataclass, field

import klayout.db as db

from kinvec import devices, route, tech
from kinvec.primitives.guard_ring import BAND, guard_ring
from kinvec.primitives.unit_array import DUMMY, Array, Placed, parse_map

SIDES = ("left", "right", "top", "bottom")
PLATES = ("top", "bottom")
GRID = tech.um(tech.GRID)

# Metal5 island under the TopVia1 column of each top plate's TopMetal1 exit, and the Metal4 that
# takes it down to its track, widened to the whole gap where it meets the track
ISLAND_SPACE = tech.um(0.35)
ISLAND_WIDTH = tech.um(1.2)
LANDING_SPACE = tech.um(0.25)
PITCH_GRID = tech.um(0.05)

# Cuts of Via1 to Via4 and of TopVia1, the metal enclosure that every array keeps, and the space
# between the rows or the columns of an array of more than 3 x 3 cuts (Vn.b1)
CUT = tech.rule("V3.a")
CUT_PITCH = CUT + route.VIA_SPACE
CUT_MARGIN = tech.um(0.05)
ARRAY_SPACE = {layer: tech.um(0.3) for layer in ("Via1", "Via2", "Via3", "Via4")}
TOP_CUT = tech.rule("TV1.a")
TOP_PITCH = TOP_CUT + tech.rule("TV1.b")
TOP_MARGIN = tech.rule("TV1.d")

# Tracks under the units and spines outside the ring. Wide metal keeps more than Mn.e apart. The
# top plates' row tracks keep a little more, which adds 7% to their resistance and takes a quarter
# off their coupling to each other
TRACK_SPACE = tech.um(0.3)
ROW_SPACE = tech.um(0.5)
COLUMN_SPACE = tech.um(0.3)
MIN_TRACK = tech.um(0.5)
SPINE = tech.um(3.0)
SPINE_GAP = tech.um(1.0)
SPINE_SPACE = tech.um(3.0)

# Dummy ties: straps between dummies, TopVia1 and Metal5 strap from a corner dummy to the ring
TIE_GAP = tech.um(1.6)
TIE_VIA = tech.um(0.5)
TIE_WIDTH = tech.um(1.0)
RING_ARM = tech.um(3.0)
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

    def add(self, place, plate, role, reach=0):
        self.low, self.high = min(self.low, place - reach), max(self.high, place + reach)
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
    return round(value / GRID) * GRID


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


def track_width(span, count, space):
    """The width of each of COUNT tracks spread across SPAN, which keeps SPACE between them."""
    return (span // count - space - 2 * GRID) // (2 * GRID) * (2 * GRID)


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


def arrange(channels, pitch, span, space, within, across, nets, axis2, order, maps=()):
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
            if track_width(span, len(option), space) < MIN_TRACK:
                raise ValueError(f"{len(option)} tracks do not fit in a channel {span} dbu wide")
            offsets = _positions(len(option), span)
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


class _Geometry:
    """Pitch and offsets of one cmim unit, found from the placed PCell."""

    def __init__(self, unit):
        self.body = unit.body
        self.top = unit.terminals[0][1]
        self.bottom = unit.terminals[1][1]
        enclosure = self.body.left - self.bottom.left
        # TopVia1 column centre and TopMetal1 exit end, measured outwards from the MIM edge
        self.via = enclosure + ISLAND_SPACE + tech.rule("TV1.c") + TOP_CUT // 2
        self.reach = self.via + TOP_CUT // 2 + TOP_MARGIN
        inner = self.top.right - self.body.left
        self.pitch_x = _ceil(inner + tech.rule("TM1.b") + self.reach, PITCH_GRID)
        self.gap = self.pitch_x - self.bottom.width()
        self.pitch_y = self.bottom.height() + self.gap
        self.exit_height = self.pitch_y - tech.rule("TM1.b")
        self.island = min(ISLAND_WIDTH, self.gap - 2 * ISLAND_SPACE) // (2 * GRID) * (2 * GRID)
        if self.island < TOP_CUT + 2 * tech.rule("TV1.c"):
            raise ValueError("the gap between units holds no TopVia1 island")


def _check_layers(nets, sides):
    """Top plates run on row tracks and bottom plates on column tracks, so each needs a spine on a side of its own kind."""
    for top, bottom in nets.values():
        if sides[top] not in ("left", "right"):
            raise ValueError(f"top plate net {top} needs a left or right spine, not '{sides[top]}'")
        if sides[bottom] not in ("top", "bottom"):
            raise ValueError(f"bottom plate net {bottom} needs a top or bottom spine, not '{sides[bottom]}'")


def _fill(cell, layer, box, cut=CUT, pitch=CUT_PITCH, margin=CUT_MARGIN):
    """An array of square cuts on LAYER filling BOX, kept MARGIN inside it; returns the number of cuts.

    Via1 to Via4 arrays keep the wider space of an array (Vn.b1) between their rows or their columns,
    whichever gives more cuts.
    """
    inner = box.enlarged(-margin, -margin)
    options = [(pitch, pitch)]
    if layer in ARRAY_SPACE:
        wide = cut + ARRAY_SPACE[layer]
        options = [(pitch, wide), (wide, pitch)]
    best = None
    for pitches in options:
        counts = [(length - cut) // step + 1 if length >= cut else 0
                  for length, step in zip((inner.width(), inner.height()), pitches)]
        if best is None or counts[0] * counts[1] > best[1][0] * best[1][1]:
            best = (pitches, counts)
    pitches, counts = best
    if not all(counts):
        raise ValueError(f"no room for a {layer} cut in {box}")
    starts = [low + (length - (count - 1) * step - cut) // 2 // GRID * GRID
              for low, length, count, step in zip((inner.left, inner.bottom), (inner.width(), inner.height()), counts, pitches)]
    for column in range(counts[0]):
        for row in range(counts[1]):
            x, y = starts[0] + column * pitches[0], starts[1] + row * pitches[1]
            cell.box(layer, db.Box(x, y, x + cut, y + cut))
    return counts[0] * counts[1]


def _span(box, low, high, vertical):
    """BOX cut to LOW..HIGH along its length, which runs up when VERTICAL and across otherwise."""
    low, high = min(low, high), max(low, high)
    if vertical:
        return db.Box(box.left, low, box.right, high)
    return db.Box(low, box.bottom, high, box.top)


class _Spines:
    """Spine places by net: each net's side, the spines on that side in order, and their edges."""

    def __init__(self, sides, outer):
        self.sides = sides
        self.order = {side: [net for net in sides if sides[net] == side] for side in SIDES}
        self.at = {}
        for side, names in self.order.items():
            for k, net in enumerate(names):
                step = SPINE_GAP + SPINE // 2 + k * (SPINE + SPINE_SPACE)
                self.at[net] = {"left": outer.left - step, "right": outer.right + step,
                                "bottom": outer.bottom - step, "top": outer.top + step}[side]

    def direction(self, net):
        return -1 if self.sides[net] in ("left", "bottom") else 1

    def far(self, net):
        return self.at[net] + self.direction(net) * (SPINE // 2)

    def near(self, net):
        return self.at[net] - self.direction(net) * (SPINE // 2)

    def end(self, net):
        """Where a track of NET must stop on the layer of the spines: its own far edge, or short of a spine before its own."""
        first = self.order[self.sides[net]][0]
        if first == net:
            return self.far(net)
        return self.near(first) - self.direction(net) * TRACK_SPACE


def mim_array(cell, size, pattern, nets, sides, ring=1, tied=()):
    """Place cmim units of SIZE by PATTERN in CELL, with RING rows of dummy units around them, and route them.

    NETS maps each role to its (top plate, bottom plate) nets, SIDES each net to the side of its
    spine: 'left' or 'right' for top plates, 'top' or 'bottom' for bottom plates. Spines on one side
    run outwards in the order of SIDES. Each top plate leaves on TopMetal1 to a TopVia1 column in the
    gap beside it and reaches a Metal3 track under its row; each bottom plate drops through a Via4
    array to a Metal4 track under its column, which takes Metal3 as well outside the rows. Tracks
    share the width of a row or column between them and end under spines of Metal4, Metal5 and
    TopMetal1, joined by via arrays throughout. A p-tap ring surrounds the units; the dummies are strapped to
    each other and, at the corners, to the ring. The spines of the nets in TIED are joined to the
    ring at both ends, so that two roles can share the ring's net and still keep their own spines.
    Returns a MimArray whose pins are the Metal4 spines by net and the ring sides (tap_left ...).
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
    _check_layers(nets, sides)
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
    spines = _Spines(sides, around.enlarged(BAND, BAND))

    def leftwards(unit):
        return 2 * unit.column <= columns - 1

    def island(unit):
        """The Metal5 island under the TopVia1 column, in the gap on the side towards the nearer edge of the array."""
        bottom = plates[(unit.row, unit.column)].terminals[1][1]
        half = shape.exit_height // 2 - TOP_MARGIN + tech.rule("TV1.c")
        y = unit.bbox.center().y
        if leftwards(unit):
            return db.Box(bottom.left - ISLAND_SPACE - shape.island, y - half, bottom.left - ISLAND_SPACE, y + half)
        return db.Box(bottom.right + ISLAND_SPACE, y - half, bottom.right + ISLAND_SPACE + shape.island, y + half)

    def landing(unit):
        """The x range of the Metal4 that lands on the track, the whole gap but for its space to the plates."""
        bottom = plates[(unit.row, unit.column)].terminals[1][1]
        if leftwards(unit):
            return bottom.left - shape.gap + LANDING_SPACE, bottom.left - LANDING_SPACE
        return bottom.right + LANDING_SPACE, bottom.right + shape.gap - LANDING_SPACE

    # Row channels of top plates
    order = list(sides)
    row_channels = []
    for row in range(ring, ring + height):
        wires = {}
        for unit in (each for each in active if each.row == row):
            net = nets[unit.role][0]
            left, right = landing(unit)
            wires.setdefault(net, Wire(net, spines.far(net), spines.far(net))).add(
                (left + right) // 2, "top", unit.role, (right - left) // 2)
        row_channels.append(wires)
    v_roles = mirror_roles(roles, height, width, "v")
    h_roles = mirror_roles(roles, height, width, "h")
    both = {role: h_roles[v_roles[role]] for role in v_roles} if v_roles and h_roles else None
    maps = net_mirrors(nets, (v_roles, h_roles, both))
    # Rows below the middle take the tracks of the rows above turned over, by the half turn where the
    # pattern allows it: the two branches of each pair then couple alike, not only each branch with its mirror
    row_offsets, row_tracks = arrange(row_channels, shape.pitch_y, shape.pitch_y, ROW_SPACE, v_roles,
                                      [(both, 2 * middle_x), (h_roles, None)], nets, 2 * middle_x, order, maps)

    # Column channels of bottom plates, as wide as the plates
    column_span = shape.bottom.width() + COLUMN_SPACE
    column_channels = []
    for column in range(ring, ring + width):
        wires = {}
        for unit in (each for each in active if each.column == column):
            net = nets[unit.role][1]
            wires.setdefault(net, Wire(net, spines.far(net), spines.far(net))).add(
                unit.bbox.center().y, "bottom", unit.role, shape.bottom.height() // 2)
        column_channels.append(wires)
    column_offsets, column_tracks = arrange(column_channels, shape.pitch_x, column_span, COLUMN_SPACE, h_roles,
                                            [(both, 2 * middle_y), (v_roles, None)], nets, 2 * middle_y, order, maps)

    # Draw the tracks
    tracks = {}
    for k, wires in enumerate(row_channels):
        y_row = (ring + k) * shape.pitch_y + shape.body.height() // 2
        thickness = track_width(shape.pitch_y, len(row_tracks[k]), ROW_SPACE)
        for net, wire in wires.items():
            box = cell.box("Metal3", _track(wire, y_row + row_offsets[k][net], thickness, False))
            _fill(cell, "Via3", _span(box, spines.near(net), spines.far(net), False))
            tracks.setdefault(net, []).append(box)
    for k, wires in enumerate(column_channels):
        x_column = (ring + k) * shape.pitch_x + shape.body.width() // 2
        thickness = track_width(column_span, len(column_tracks[k]), COLUMN_SPACE)
        for net, wire in wires.items():
            box = _track(wire, x_column + column_offsets[k][net], thickness, True)
            if spines.direction(net) > 0:
                box = db.Box(box.left, box.bottom, box.right, spines.end(net))
            else:
                box = db.Box(box.left, spines.end(net), box.right, box.top)
            cell.box("Metal4", box)
            tracks.setdefault(net, []).append(box)

    # Join each top plate through its island, and each bottom plate through a Via4 array, to its track
    for unit in active:
        top, bottom = nets[unit.role]
        placed = plates[(unit.row, unit.column)]
        box = island(unit)
        _exit(cell, placed, shape, box, leftwards(unit))
        centre = unit.bbox.center()
        track = next(each for each in tracks[top] if 2 * abs(each.center().y - centre.y) < shape.pitch_y)
        # Metal4 under the island reaches down or up as far as the track
        lower = db.Box(box.left, min(box.bottom, track.bottom), box.right, max(box.top, track.top))
        cell.box("Metal4", lower)
        left, right = landing(unit)
        pad = cell.box("Metal4", db.Box(left, track.bottom, right, track.top))
        _fill(cell, "Via3", pad)
        track = next(each for each in tracks[bottom] if 2 * abs(each.center().x - centre.x) < shape.pitch_x)
        _fill(cell, "Via4", placed.terminals[1][1] & track)

    # Double each column track with Metal3 beyond the last row track, and run that on under to its spine
    rows_box = db.Box()
    for net, boxes in tracks.items():
        if spines.sides[net] in ("left", "right"):
            for box in boxes:
                rows_box += box
    for net, boxes in tracks.items():
        if spines.sides[net] in ("top", "bottom"):
            edge = rows_box.top + TRACK_SPACE if spines.direction(net) > 0 else rows_box.bottom - TRACK_SPACE
            _double(cell, boxes, edge, spines, net)

    # Draw the spines of Metal4, Metal5 and TopMetal1, stitched along their length
    pins = {}
    for net, boxes in tracks.items():
        vertical = spines.sides[net] in ("left", "right")
        low = min(box.bottom if vertical else box.left for box in boxes)
        high = max(box.top if vertical else box.right for box in boxes)
        grow = _ceil(max(0, SPINE - (high - low)) // 2, GRID)
        low, high = low - grow, high + grow
        at = spines.at[net]
        if vertical:
            spine = db.Box(at - SPINE // 2, low, at + SPINE // 2, high)
        else:
            spine = db.Box(low, at - SPINE // 2, high, at + SPINE // 2)
        for layer in ("Metal4", "Metal5", "TopMetal1"):
            cell.box(layer, spine)
        _fill(cell, "Via4", spine)
        _fill(cell, "TopVia1", spine, TOP_CUT, TOP_PITCH, TOP_MARGIN)
        pins[net] = ("Metal4", spine)

    # Tie the dummies and draw the ring
    _tie_dummies(cell, units, plates, around)
    tap_ring = guard_ring(cell, around, "p")
    pins.update(tap_ring.pins)
    # Column tracks stay within the plates, which leaves the gaps between columns free above and below
    # the ring. Row tracks fill their rows, so a left or right spine has no such gaps
    gaps = [(plates[(0, column)].terminals[1][1].right, plates[(0, column + 1)].terminals[1][1].left)
            for column in range(columns - 1)]
    for net in tied:
        if net not in tracks:
            raise ValueError(f"net {net} has no spine to tie to the ring")
        _join_ring(cell, pins[net], sides[net], around, gaps if sides[net] in ("top", "bottom") else ())

    bbox = db.Box(tap_ring.bbox)
    for net in tracks:
        bbox += pins[net][1]
    chosen = {"rows": [row_tracks[k] for k in range(height)], "columns": [column_tracks[k] for k in range(width)]}
    return MimArray(bbox, pins, units, (shape.pitch_x, shape.pitch_y), chosen)


def _track(wire, at, thickness, vertical):
    """The box of WIRE's track at AT across its channel."""
    half = thickness // 2
    if vertical:
        return db.Box(at - half, wire.low, at + half, wire.high)
    return db.Box(wire.low, at - half, wire.high, at + half)


def _double(cell, boxes, edge, spines, net):
    """Put Metal3 under NET's column tracks from EDGE to the far side of its spine, joined to the Metal4 and to the spine.

    The Metal4 track stops short of any spine before its own, which the Metal3 passes under.
    """
    end, far = spines.end(net), spines.far(net)
    for box in boxes:
        cell.box("Metal3", _span(box, edge, far, True))
        _fill(cell, "Via3", _span(box, edge, end, True))
        if end != far:
            _fill(cell, "Via3", _span(box, spines.near(net), far, True))


def _exit(cell, unit, shape, island, leftwards):
    """Take a top plate out on TopMetal1 to a TopVia1 column over ISLAND, and down through it to Metal4.

    The exit is taller than the plate, and it crosses the MIM's edges rather than ending on its
    corners, which MIM.e would count as a space of zero.
    """
    body, plate = unit.body, unit.terminals[0][1]
    half = tech.rule("TM1.a") // 2
    low, high = body.center().y - shape.exit_height // 2, body.center().y + shape.exit_height // 2
    if leftwards:
        via = body.left - shape.via
        wire = db.Box(body.left - shape.reach, low, plate.left + half, high)
    else:
        via = body.right + shape.via
        wire = db.Box(plate.right - half, low, body.right + shape.reach, high)
    cell.box("TopMetal1", wire)
    column = db.Box(via - TOP_CUT // 2, low + TOP_MARGIN, via + TOP_CUT - TOP_CUT // 2, high - TOP_MARGIN)
    _fill(cell, "TopVia1", column, TOP_CUT, TOP_PITCH, 0)
    cell.box("Metal5", island)
    _fill(cell, "Via4", island)


def _tie_dummies(cell, units, plates, around):
    """Strap both plates of every dummy to each dummy beside it, and each corner dummy out to the ring on both sides."""
    dummies = {(unit.row, unit.column) for unit in units if unit.dummy}
    half = tech.rule("TM1.a") // 2
    for row, column in sorted(dummies):
        for dy, dx in ((0, 1), (1, 0)):
            if (row + dy, column + dx) not in dummies:
                continue
            here, there = plates[(row, column)], plates[(row + dy, column + dx)]
            # Work with x along the strap and y across it, then turn the boxes back
            turn = db.Trans.M45 if dy else db.Trans()
            (_, top), (_, bottom) = [(layer, box.transformed(turn)) for layer, box in here.terminals]
            (_, other_top), (_, other_bottom) = [(layer, box.transformed(turn)) for layer, box in there.terminals]
            y = top.center().y
            cell.box("TopMetal1", db.Box(top.right - half, y - half, other_top.left + half, y + half).transformed(turn))
            cell.box("Metal5", db.Box(bottom.right - half, y - TIE_WIDTH // 2, other_bottom.left + half,
                                      y + TIE_WIDTH // 2).transformed(turn))

    rows = max(row for row, _ in dummies) + 1
    columns = max(column for _, column in dummies) + 1
    for row, column in ((0, 0), (0, columns - 1), (rows - 1, 0), (rows - 1, columns - 1)):
        for step in ((-1 if column == 0 else 1, 0), (0, -1 if row == 0 else 1)):
            _tie(cell, plates[(row, column)], step, around)


def _tie(cell, unit, step, around):
    """Join both plates of a dummy to the ring side in the direction STEP: (dx, dy)."""
    dx, dy = step
    # Work with x along the tie and y across it, then turn the boxes back
    turn = db.Trans.M45 if dy else db.Trans()
    step = dx or dy
    top, bottom = (box.transformed(turn) for _, box in unit.terminals)
    side = around.transformed(turn)
    half = tech.rule("TM1.a") // 2
    strap = top.center().y

    # TopVia1 just outside the bottom plate, on a Metal5 strap that runs to the ring band and a via stack there
    edge = bottom.left if step < 0 else bottom.right
    via = edge + step * TIE_VIA
    band = side.left - BAND // 2 if step < 0 else side.right + BAND // 2
    reach = TOP_CUT // 2 + TOP_MARGIN
    plate_edge = top.left + half if step < 0 else top.right - half
    inner = edge - step * half
    stack = db.Box(band - BAND // 2, strap - TIE_WIDTH // 2, band + BAND // 2, strap + TIE_WIDTH // 2)
    boxes = [
        ("TopMetal1", db.Box(min(plate_edge, via - reach), strap - half, max(plate_edge, via + reach), strap + half)),
        ("Metal5", db.Box(min(inner, band - BAND // 2), strap - TIE_WIDTH // 2, max(inner, band + BAND // 2),
                          strap + TIE_WIDTH // 2)),
        ("TopVia1", db.Box(via - TOP_CUT // 2, strap - TOP_CUT // 2, via + TOP_CUT - TOP_CUT // 2,
                           strap + TOP_CUT - TOP_CUT // 2)),
        ("Metal2", stack),
        ("Metal3", stack),
        ("Metal4", stack),
    ]
    for layer, box in boxes:
        cell.box(layer, box.transformed(turn))
    for layer in ("Via1", "Via2", "Via3", "Via4"):
        _fill(cell, layer, stack.transformed(turn))


def _join_ring(cell, pin, side, around, gaps=()):
    """Join a spine to the ring through via arrays along the ring near its corners, and up through GAPS.

    GAPS are the stretches along the ring side, between columns of plates, where no track crosses;
    Metal2 and Metal3 rise there from the ring to the spine.
    """
    _, spine = pin
    vertical = side in ("left", "right")
    # Work as for a top or bottom spine, with a left or right one turned over the diagonal
    turn = db.Trans.M45 if vertical else db.Trans()
    spine = spine.transformed(turn)
    ring = around.transformed(turn)
    outwards = side in ("top", "right")
    band = (ring.top, ring.top + BAND) if outwards else (ring.bottom - BAND, ring.bottom)
    y = spine.center().y
    bar = cell.box("Metal4", db.Box(ring.left - BAND, spine.bottom, ring.right + BAND, spine.top).transformed(turn))
    for left in (ring.left - BAND, ring.right + BAND - RING_ARM):
        arm = db.Box(left, band[0], left + RING_ARM, band[1])
        for layer in ("Metal2", "Metal3"):
            cell.box(layer, arm.transformed(turn))
        cell.box("Metal4", db.Box(left, min(band[0], y), left + RING_ARM, max(band[1], y)).transformed(turn))
        for layer in ("Via1", "Via2", "Via3"):
            _fill(cell, layer, arm.transformed(turn))

    for low, high in gaps:
        riser = db.Box(low + TRACK_SPACE, min(band[0], spine.bottom), high - TRACK_SPACE, max(band[1], spine.top))
        for layer in ("Metal2", "Metal3"):
            cell.box(layer, riser.transformed(turn))
        _fill(cell, "Via1", db.Box(riser.left, band[0], riser.right, band[1]).transformed(turn))
        _fill(cell, "Via2", riser.transformed(turn))
        _fill(cell, "Via3", riser.transformed(turn) & bar)
