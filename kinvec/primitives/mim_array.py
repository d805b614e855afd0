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


# Bank of own-drawn units with the outputs on the bottom plates and the inputs on TopMetal2 gap tracks
CORNERS = ("top left", "top right", "bottom left", "bottom right")
UNIT_PAD = tech.rule("TV2.a") + 2 * tech.rule("TV2.c")
VMIM = tech.rule("TV1.a")
TOP_VIA2 = tech.rule("TV2.a")
GAP_TRACK = tech.rule("TM2.a")
STUB = tech.rule("TM2.a")

# Output tracks, spines and input spines
OUTPUT_TRACK = tech.um(0.3)
OPEN_TRACK = tech.um(0.8)
GAP_CLEAR = tech.um(0.3)
OUTPUT_SPINE = tech.um(1.5)
OUTPUT_GAP = tech.um(1.0)
OUTPUT_END = tech.um(0.5)
INPUT_SPINE = tech.um(2.0)
INPUT_GAP = tech.um(1.0)

# Via pads: a single Via3 or Via4 cut is 9 ohm in the kit's extraction, and every ohm in series with a filter
# capacitor turns the I/Q phase, so each landing holds an array. A track ends in a pad inside its unit's plate
# and in one as tall as the spine is wide under the spine. A Metal4 link joins pads inside the two plates'
# corners through a leg in the gap between their columns.
PAD_INSET = tech.um(0.25)
PAD_LENGTH = tech.um(1.3)
PAD_HEIGHT = tech.um(1.1)
LINK_PAD = tech.um(1.0)
LINK_PAD_LENGTH = tech.um(2.0)
LINK_INSET = tech.um(0.2)
LINK_WIDTH = tech.um(0.6)
LINK_LEG = tech.um(0.6)
PAD_SPACE = tech.um(0.3)


def _bank_unit(cell, size):
    """One cmim unit drawn in a cell of its own, centred on its origin: MIM, Metal5 plate, Vmim and a small TopMetal1 pad."""
    name = f"cmim_unit_{size.w:g}x{size.l:g}".replace(".", "p")
    unit = cell.subcell(name)
    width, length = tech.um(size.w), tech.um(size.l)
    left, bottom = -(width // 2 // GRID * GRID), -(length // 2 // GRID * GRID)
    mim = db.Box(left, bottom, left + width, bottom + length)
    plate = mim.enlarged(tech.rule("MIM.c"), tech.rule("MIM.c"))
    via = db.Box(-VMIM // 2, -VMIM // 2, VMIM - VMIM // 2, VMIM - VMIM // 2)
    pad = db.Box(-UNIT_PAD // 2, -UNIT_PAD // 2, UNIT_PAD - UNIT_PAD // 2, UNIT_PAD - UNIT_PAD // 2)
    if not via.enlarged(tech.rule("MIM.d"), tech.rule("MIM.d")).inside(mim) or not pad.inside(mim):
        raise ValueError(f"a {size.w:g} x {size.l:g} um unit is too small for its Vmim and pad")
    for layer, box in (("MIM", mim), ("Metal5", plate), ("Vmim", via), ("TopMetal1", pad)):
        unit.box(layer, box)
    return unit, mim, plate, pad


def _check_bank_nets(roles, nets, ends, ground):
    used = set(roles.values())
    if set(nets) != used:
        raise ValueError(f"nets name roles {sorted(nets)}, the pattern holds {sorted(used)}")
    outputs = {pair[1] for pair in nets.values()}
    if set(ends) != outputs:
        raise ValueError(f"ends name nets {sorted(ends)}, the bottom plates are {sorted(outputs)}")
    if sorted(ends.values()) != sorted(CORNERS):
        raise ValueError(f"the outputs need one corner each of {', '.join(CORNERS)}")
    inputs = {pair[0] for pair in nets.values()} - {ground}
    if len(inputs) != 2 or inputs & outputs or ground in outputs:
        raise ValueError("top plates carry the ground or one of two inputs, which are not bottom plate nets")


def _partitions(names):
    """Every ordered split of NAMES into lines, each line a list of names."""
    if not names:
        yield []
        return
    first, rest = names[0], names[1:]
    for tail in _partitions(rest):
        for k in range(len(tail) + 1):
            yield tail[:k] + [[first]] + tail[k:]
        for k in range(len(tail)):
            yield tail[:k] + [[first] + tail[k]] + tail[k + 1:]


def _line_options(extents):
    """Ways to lay out the tracks of one row as lines from the top, where nets on one line never overlap."""
    for lines in _partitions(sorted(extents)):
        if all(_overlap(extents[a], extents[b]) == 0 for line in lines for a in line for b in line if a < b):
            yield lines


def _line_costs(lines, extents, offsets):
    """Overlap over distance for every net, summed over the pairs of nets on different lines."""
    costs = dict.fromkeys(extents, 0.0)
    for k, line in enumerate(lines):
        for m in range(k + 1, len(lines)):
            distance = abs(offsets[k] - offsets[m])
            for first in line:
                for second in lines[m]:
                    value = _overlap(extents[first], extents[second]) / distance
                    costs[first] += value
                    costs[second] += value
    return costs


def _track_lines(extents, swap, height, offsets_of):
    """Choose the lines of output tracks in every row, by row from the bottom, each a list of lines from the top.

    The upper rows are searched together. Their lines cost the overlap over the distance of every
    pair of nets on different lines, and BALANCE times the spread of that sum among the outputs.
    Each lower row takes its mirror image's lines turned over, with the P and N nets exchanged.
    """
    upper = [row for row in range(height) if 2 * row >= height]
    options = [list(_line_options(extents[row])) for row in upper]
    best = None
    for choice in itertools.product(*options):
        totals = dict.fromkeys(swap, 0.0)
        for row, lines in zip(upper, choice):
            for net, value in _line_costs(lines, extents[row], offsets_of(row, len(lines))).items():
                totals[net] += value
                totals[swap[net]] += value
        cost = sum(totals.values()) + BALANCE * (max(totals.values()) - min(totals.values()))
        if best is None or cost < best[0] - 1e-9:
            best = (cost, choice)
    lines = dict(zip(upper, best[1]))
    for row in upper:
        image = height - 1 - row
        if image != row:
            lines[image] = [[swap[net] for net in line] for line in reversed(lines[row])]
    return lines


def mim_bank(cell, size, pattern, nets, ends, ground="VSS", outer=None, layer="Metal3"):
    """Place own-drawn cmim units of SIZE by PATTERN in CELL in a ring of dummy units, with the outputs on the bottom plates.

    NETS maps each role to its (top plate, bottom plate) nets. Every bottom plate net is an output,
    and ENDS gives each its corner ('top left' ...). The outputs of the left corners leave on Metal5
    spines left of the ring and those of the right corners on the right, one spine column a side,
    the upper output's spine above the lower one's. Units of one output that touch at a corner are
    linked through it on Metal5, or on Metal4 where two links cross. One unit of each linked group,
    the one nearest the output's corner, drops through a via array to a track under its row that
    runs to the spine. A track that passes under other outputs' plates is narrow and on LAYER
    (Metal2 to Metal4), and any other is wider and on Metal4.
    Top plates on GROUND are strapped on TopMetal1 to the dummies, whose plates are tied to the
    p-tap ring. The other top plates are the two inputs: each rises through a TopVia2 to a TopMetal2
    stub and a track in the gap above or below its row. The gaps alternate between the inputs, OUTER
    (by default the input of the last role) taking the outermost, and the tracks end left of the
    ring on a TopMetal1 spine for OUTER and a TopMetal2 spine beyond it for the other.
    Returns a MimArray whose pins are the output ends and the input spines by net, and the ring
    sides. Its tracks hold the lines of output tracks of each row and the input of each gap.
    """
    roles = parse_map(pattern)
    if not roles:
        raise ValueError("a MIM bank needs at least one unit")
    height = max(row for row, _ in roles) + 1
    width = max(column for _, column in roles) + 1
    check_centroids(roles, height, width)
    _check_bank_nets(roles, nets, ends, ground)
    if size.kind != "cmim" or size.m != 1:
        raise ValueError("SIZE is one cmim unit (m=1)")
    if layer not in ("Metal2", "Metal3", "Metal4"):
        raise ValueError(f"output tracks under other plates run on Metal2, Metal3 or Metal4, not {layer}")
    inputs = list(dict.fromkeys(top for top, _ in nets.values() if top != ground))
    outer = outer or inputs[-1]
    if outer not in inputs:
        raise ValueError(f"{outer} is not an input")
    inner = next(net for net in inputs if net != outer)
    ring = 1
    rows, columns = height + 2 * ring, width + 2 * ring

    # Take the pitch from the TopMetal2 stubs and gap tracks
    unit, mim, plate, pad = _bank_unit(cell, size)
    stub_reach = STUB // 2
    pitch_y = max(2 * (stub_reach + tech.rule("TM2.b")) + GAP_TRACK, plate.height() + GAP_TRACK + 2 * GAP_CLEAR)
    pitch_y = _ceil(pitch_y, PITCH_GRID)
    pitch_x = _ceil(max(plate.width() + pitch_y - plate.height(), STUB + tech.rule("TM2.b")), PITCH_GRID)

    # Place the units
    units, plates = [], {}
    for row in range(rows):
        for column in range(columns):
            shift = db.Trans(column * pitch_x, row * pitch_y)
            cell.place(unit, trans=shift)
            role = roles.get((row - ring, column - ring), DUMMY)
            units.append(Placed(row, column, role, shift, mim.transformed(shift)))
            terminals = (("TopMetal1", pad.transformed(shift)), ("Metal5", plate.transformed(shift)))
            plates[(row, column)] = devices.Passive("cmim", size, mim.transformed(shift), plate.transformed(shift), terminals)
    active = [each for each in units if not each.dummy]
    middle_x = (columns - 1) * pitch_x // 2

    around = db.Box()
    for each in plates.values():
        around += each.terminals[1][1]
    around = around.enlarged(TIE_GAP, TIE_GAP)
    ring_outer = around.enlarged(BAND, BAND)

    # Spine column on each side
    spine_at = {"left": ring_outer.left - OUTPUT_GAP - OUTPUT_SPINE // 2,
                "right": ring_outer.right + OUTPUT_GAP + OUTPUT_SPINE // 2}

    def side_of(net):
        return ends[net].split()[1]

    # Link the units of each output that touch at a corner, and find the unit of each linked group nearest its side
    place_of = {(each.row - ring, each.column - ring): each for each in active}
    links, roots = [], []
    for net in ends:
        found, groups = _chains({place for place, each in place_of.items() if nets[each.role][1] == net})
        links += [(net, *link) for link in found]
        leftwards = side_of(net) == "left"
        upwards = ends[net].startswith("top")
        for members in groups:
            roots.append((net, min(members, key=lambda place: (place[1] if leftwards else -place[1],
                                                               -place[0] if upwards else place[0]))))
    _check_corners(links)

    # Find how far each track runs along its row, from its unit to its spine
    extents = {row: {} for row in range(height)}
    for net, (row, column) in roots:
        owned = plates[(row + ring, column + ring)].terminals[1][1]
        x = spine_at[side_of(net)]
        if side_of(net) == "left":
            wire = Wire(net, x - OUTPUT_SPINE // 2, owned.left + PAD_INSET + PAD_LENGTH)
        else:
            wire = Wire(net, owned.right - PAD_INSET - PAD_LENGTH, x + OUTPUT_SPINE // 2)
        known = extents[row].setdefault(net, wire)
        known.low, known.high = min(known.low, wire.low), max(known.high, wire.high)
    swap = {}
    for side in ("left", "right"):
        pair = [next(net for net in ends if ends[net] == f"{end} {side}") for end in ("top", "bottom")]
        swap.update({pair[0]: pair[1], pair[1]: pair[0]})

    # Spread the lines of a row as far apart as the link pads in its plates allow
    free = plate.height() // 2 - PAD_INSET - PAD_HEIGHT // 2
    blocked = plate.height() // 2 - LINK_INSET - LINK_PAD - PAD_SPACE - max(OUTPUT_TRACK, OPEN_TRACK) // 2
    pads_above = {row for _, row, _, _ in links}
    pads_below = {row + 1 for _, row, _, _ in links}

    def offsets_of(row, count):
        """Line offsets from the row's middle, from the top."""
        if count == 1:
            return [0]
        high = blocked if row in pads_above else free
        low = -(blocked if row in pads_below else free)
        return [_snap(high + (low - high) * k / (count - 1)) for k in range(count)]

    lines = _track_lines(extents, swap, height, offsets_of)

    # Draw the tracks
    passed = {row: [plates[(each.row, each.column)].terminals[1][1] for each in active if each.row - ring == row]
              for row in range(height)}
    own_plates = {net: [plates[(each.row, each.column)].terminals[1][1] for each in active if nets[each.role][1] == net]
                  for net in ends}
    landed = {net: [] for net in ends}
    for row, found in lines.items():
        offsets = offsets_of(row, len(found))
        for k, line in enumerate(found):
            y = (row + ring) * pitch_y + offsets[k]
            for net in line:
                wire = extents[row][net]
                # Only a track that passes under other outputs' plates keeps to LAYER and its narrow width
                under = any(_overlap(wire, Wire(net, box.left, box.right)) for box in passed[row] if box not in own_plates[net])
                metal, width = (layer, OUTPUT_TRACK) if under else ("Metal4", OPEN_TRACK)
                cell.box(metal, db.Box(wire.low, y - width // 2, wire.high, y + width // 2))
                x = spine_at[side_of(net)]
                landings = [db.Box(x - OUTPUT_SPINE // 2, y - OUTPUT_SPINE // 2, x + OUTPUT_SPINE // 2, y + OUTPUT_SPINE // 2)]
                for name, (line_row, column) in roots:
                    if name == net and line_row == row:
                        owned = plates[(row + ring, column + ring)].terminals[1][1]
                        start = owned.left + PAD_INSET if side_of(net) == "left" else owned.right - PAD_INSET - PAD_LENGTH
                        landings.append(db.Box(start, y - PAD_HEIGHT // 2, start + PAD_LENGTH, y + PAD_HEIGHT // 2))
                for landing in landings:
                    cell.box(metal, landing)
                    _drop(cell, landing, metal)
                landed[net].append(landings[0])

    # Draw the links, on Metal5 and on Metal4 where two cross
    clearance = (pitch_y - plate.height()) // 2
    for net, row, column, slope in links:
        corner = db.Point((column + ring) * pitch_x + pitch_x // 2, (row + ring) * pitch_y + pitch_y // 2)
        upper = (slope == "\\") == (row % 2 == 0)
        _link(cell, corner, slope, clearance, "Metal5" if upper else "Metal4")

    # Draw the spines, each from its farthest track to its end
    pins = {}
    top_end = max(box.top for boxes in landed.values() for box in boxes) + OUTPUT_END
    bottom_end = min(box.bottom for boxes in landed.values() for box in boxes) - OUTPUT_END
    for side in ("left", "right"):
        x = spine_at[side]
        upper = next(net for net in ends if ends[net] == "top " + side)
        lower = next(net for net in ends if ends[net] == "bottom " + side)
        high = db.Box(x - OUTPUT_SPINE // 2, min(box.bottom for box in landed[upper]), x + OUTPUT_SPINE // 2, top_end)
        low = db.Box(x - OUTPUT_SPINE // 2, bottom_end, x + OUTPUT_SPINE // 2, max(box.top for box in landed[lower]))
        if high.bottom - low.top < tech.rule("M5.b"):
            raise ValueError(f"the spines of {upper} and {lower} overlap: their tracks share rows")
        for net, box in ((upper, high), (lower, low)):
            cell.box("Metal5", box)
            end = box.top - OUTPUT_SPINE if net == upper else box.bottom
            pins[net] = ("Metal5", db.Box(box.left, end, box.right, end + OUTPUT_SPINE))

    # Strap the top plates on the ground to the dummies
    _strap_ground(cell, units, plates, nets, ground)

    # Bring the inputs up to TopMetal2 stubs and gap tracks
    gap_nets = {gap: outer if gap % 2 == 0 else inner for gap in range(height + 1)}
    left_edge = spine_at["left"] - OUTPUT_SPINE // 2
    outer_x = left_edge - INPUT_GAP - INPUT_SPINE // 2
    inner_x = outer_x - INPUT_SPINE // 2 - tech.rule("TM2.b") - INPUT_SPINE // 2
    right_end = 2 * middle_x - left_edge + INPUT_GAP
    gap_y = {gap: (gap + ring) * pitch_y - pitch_y // 2 for gap in gap_nets}
    for each in active:
        top = nets[each.role][0]
        if top == ground:
            continue
        row = each.row - ring
        gap = row if gap_nets[row] == top else row + 1
        centre = each.bbox.center()
        cut = db.Box(centre.x - TOP_VIA2 // 2, centre.y - TOP_VIA2 // 2, centre.x + TOP_VIA2 - TOP_VIA2 // 2,
                     centre.y + TOP_VIA2 - TOP_VIA2 // 2)
        cell.box("TopVia2", cut)
        end = gap_y[gap] + (GAP_TRACK // 2 if gap > row else -GAP_TRACK // 2)
        start = centre.y - stub_reach if gap > row else centre.y + stub_reach
        cell.box("TopMetal2", db.Box(centre.x - STUB // 2, min(start, end), centre.x + STUB // 2, max(start, end)))
    for gap, net in gap_nets.items():
        start = outer_x - INPUT_SPINE // 2 if net == outer else inner_x - INPUT_SPINE // 2
        track = cell.box("TopMetal2", db.Box(start, gap_y[gap] - GAP_TRACK // 2, right_end, gap_y[gap] + GAP_TRACK // 2))
        if net == outer:
            cut = db.Box(outer_x - TOP_VIA2 // 2, track.center().y - TOP_VIA2 // 2, outer_x + TOP_VIA2 - TOP_VIA2 // 2,
                         track.center().y + TOP_VIA2 - TOP_VIA2 // 2)
            cell.box("TopVia2", cut)
    for net, x, metal in ((outer, outer_x, "TopMetal1"), (inner, inner_x, "TopMetal2")):
        ys = [y for gap, y in gap_y.items() if gap_nets[gap] == net]
        spine = cell.box(metal, db.Box(x - INPUT_SPINE // 2, min(ys) - GAP_TRACK // 2, x + INPUT_SPINE // 2,
                                       max(ys) + GAP_TRACK // 2))
        pins[net] = (metal, spine)

    # Tie the dummies and draw the ring
    _tie_dummies(cell, units, plates, around)
    tap_ring = guard_ring(cell, around, "p")
    pins.update(tap_ring.pins)

    bbox = db.Box(tap_ring.bbox)
    for _, box in pins.values():
        bbox += box
    bbox += db.Box(right_end, bottom_end, right_end, top_end)
    chosen = {"rows": [lines[row] for row in range(height)], "gaps": [gap_nets[gap] for gap in range(height + 1)]}
    return MimArray(bbox, pins, units, (pitch_x, pitch_y), chosen)


def _drop(cell, box, layer):
    """Join Metal5 to LAYER through via arrays filling BOX, with pads of BOX on the metals between."""
    below = tech.METALS[tech.METALS.index(layer):]
    for lower, upper in zip(below, below[1:]):
        if upper != "Metal5":
            cell.box(upper, box)
        _fill(cell, tech.VIAS[(lower, upper)], box)


def _chains(places):
    """The links between PLACES that touch at a corner, and the groups of places that the links join.

    A link is (row, column, slope), the corner above and right of the place (row, column) and '/' or '\\'.
    """
    group = {place: place for place in places}

    def find(place):
        while group[place] != place:
            place = group[place]
        return place

    links = []
    for row, column in sorted(places):
        for step in (1, -1):
            other = (row + 1, column + step)
            if other in places:
                links.append((row, min(column, column + step), "/" if step > 0 else "\\"))
                group[find(other)] = find((row, column))
    groups = {}
    for place in places:
        groups.setdefault(find(place), []).append(place)
    return links, list(groups.values())


def _check_corners(links):
    """Refuse two links that run the same way through one corner, which would overlap."""
    found = {}
    for _, row, column, slope in links:
        found.setdefault((row, column), []).append(slope)
    for (row, column), slopes in found.items():
        if len(slopes) != len(set(slopes)):
            raise ValueError(f"two links run the same way through the corner above row {row}, column {column}")


def _link(cell, corner, slope, clearance, layer):
    """Join two plates that touch CORNER diagonally, CLEARANCE from it on either axis: a pad inside each plate along its
    edge, a stub from each pad, and a leg down the gap between their columns.

    A link rising to the right ('/') keeps its leg left of the corner and one falling ('\\') keeps it
    right, so the two links of a corner cross once at a stub's end, on their two layers.
    """
    half = LINK_WIDTH // 2
    leg = corner.x + (-LINK_LEG if slope == "/" else LINK_LEG)
    signs = [(1, 1), (-1, -1)] if slope == "/" else [(-1, 1), (1, -1)]
    near = clearance + LINK_INSET
    for sx, sy in signs:
        x1, x2 = corner.x + sx * near, corner.x + sx * (near + LINK_PAD_LENGTH)
        y1, y2 = corner.y + sy * near, corner.y + sy * (near + LINK_PAD)
        y = (y1 + y2) // 2
        if layer == "Metal5":
            # A Metal5 link is part of the plates it joins and needs no pads
            x1 = corner.x + sx * (clearance + LINK_WIDTH)
        else:
            pad = cell.box(layer, db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
            _drop(cell, pad, layer)
        cell.box(layer, db.Box(min(x1, leg) - half, y - half, max(x1, leg) + half, y + half))
    reach = near + LINK_PAD // 2
    cell.box(layer, db.Box(leg - half, corner.y - reach - half, leg + half, corner.y + reach + half))


def _strap_ground(cell, units, plates, nets, ground):
    """Join the TopMetal1 pad of every unit whose top plate is GROUND to a dummy, from unit to unit on straps.

    Each unit takes the neighbour nearest the dummies, preferring one above or below it, towards the
    nearer edge, so that the straps keep the map's mirror images.
    """
    roles = {(each.row, each.column): each.role for each in units}
    rows = max(row for row, _ in roles) + 1
    columns = max(column for _, column in roles) + 1
    grounded = {place for place, role in roles.items() if role == DUMMY or nets[role][0] == ground}
    reached = {place for place, role in roles.items() if role == DUMMY}
    half = tech.rule("TM1.a") // 2
    while True:
        found = {}
        for row, column in sorted(grounded - reached):
            vertical = (1, 0) if 2 * row >= rows - 1 else (-1, 0)
            horizontal = (0, 1) if 2 * column >= columns - 1 else (0, -1)
            steps = [vertical, horizontal, (-vertical[0], 0), (0, -horizontal[1])]
            for dy, dx in steps:
                if (row + dy, column + dx) in reached:
                    found[(row, column)] = (row + dy, column + dx)
                    break
        if not found:
            break
        for place, other in found.items():
            here = plates[place].terminals[0][1].center()
            there = plates[other].terminals[0][1].center()
            box = db.Box(min(here.x, there.x) - half, min(here.y, there.y) - half, max(here.x, there.x) + half,
                         max(here.y, there.y) + half)
            cell.box("TopMetal1", box)
        reached |= set(found)
    if grounded - reached:
        raise ValueError(f"top plates on {ground} at {sorted(grounded - reached)} have no path of ground units to a dummy")
