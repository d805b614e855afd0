# Resistor rows and the symmetric resistor quad
import klayout.db as db

from kinvec import devices, route, tech
from kinvec.cell import Group
from kinvec.devices import Size
from kinvec.primitives.guard_ring import guard_ring
from kinvec.primitives.row import TRACK_PITCH, drop

LEG_GAP = tech.um(0.8)
TRACK_CLEAR = tech.um(0.8)
MARGIN = tech.um(0.8)
OVERHANG = tech.um(0.4)
DUMMY = "."
STRONG_WIRE = tech.um(0.6)
PAD_GROWTH = tech.um(0.45)


def leg_of(size):
    """One leg (m=1) of a resistor that the schematic gives with m parallel legs."""
    if size.kind not in devices.RESISTORS:
        raise ValueError(f"{size.model} is not a resistor")
    return Size(size.model, size.w, size.l, 1, 1, size.b)


def centroid_offset(rows):
    """Largest distance, in leg pitches, of a role's centroid from the centroid of all legs."""
    places = [(column, row) for row, line in enumerate(rows) for column, role in enumerate(line)]
    if not places or any(len(line) != len(rows[0]) for line in rows):
        raise ValueError("a leg map needs rows of one length")
    centre = [sum(axis) / len(places) for axis in zip(*places)]
    worst = 0.0
    for role in {role for line in rows for role in line}:
        own = [(column, row) for row, line in enumerate(rows) for column, letter in enumerate(line) if letter == role]
        middle = [sum(axis) / len(own) for axis in zip(*own)]
        worst = max(worst, ((middle[0] - centre[0]) ** 2 + (middle[1] - centre[1]) ** 2) ** 0.5)
    return worst


def resistor_rows(cell, size, rows, nets, dummies=1, tap="p", widths=None, pitch=TRACK_PITCH):
    """Legs of SIZE in ROWS of role letters (bottom row first), DUMMIES tied legs at each row end, in a tap ring.

    NETS maps each role to its (lower end, upper end) nets. A row given as (letters, True) is
    turned over: its legs take the upper net at the lower end. Each row's lower-end nets run on
    Metal3 tracks below it and its upper-end nets on tracks above it, and two rows share the
    tracks between them by net name. A net with tracks in more than one place is joined by Metal4
    just inside both ends of its tracks, so the caller's Metal4 must keep clear of those. WIDTHS gives wider tracks for
    nets whose wiring resistance counts; a leg end reaches such a track through via arrays.
    PITCH spaces the tracks, wider for nets whose coupling counts.
    """
    widths = widths or {}
    if dummies < 1:
        raise ValueError("a matched row needs a dummy leg at each end")
    leg = leg_of(size)
    parsed = [(line, False) if isinstance(line, str) else tuple(line) for line in rows]
    for line, _ in parsed:
        if not line or DUMMY in line:
            raise ValueError(f"row '{line}' must name at least one leg and no dummy; dummies are added at the ends")
        missing = set(line) - set(nets)
        if missing:
            raise ValueError(f"roles {sorted(missing)} have no nets")

    # Two legs of one column drop to the tracks between their rows at the same x, so they must end on one net there
    for number, ((line, flipped), (after, turned)) in enumerate(zip(parsed, parsed[1:])):
        for column, (lower, upper) in enumerate(zip(line, after)):
            below_end = nets[lower][0 if flipped else 1]
            above_end = nets[upper][1 if turned else 0]
            if below_end != above_end:
                raise ValueError(f"column {column} of rows {number} and {number + 1} would join {below_end} and "
                                 f"{above_end} between the rows; give the column one role")

    # Tracks below each row, between rows, and above the last one
    def ends(line, flipped):
        lower = [nets[role][1 if flipped else 0] for role in line]
        upper = [nets[role][0 if flipped else 1] for role in line]
        return list(dict.fromkeys(lower)), list(dict.fromkeys(upper))

    levels = [ends(*parsed[0])[0]]
    for (line, flipped), after in zip(parsed, parsed[1:] + [None]):
        above = ends(line, flipped)[1]
        if after is not None:
            above = list(dict.fromkeys(above + ends(*after)[0]))
        levels.append(above)

    # Place the legs row by row, upwards
    placed = []
    track_y = []
    y = 0
    leg_pitch = None
    for number, (line, flipped) in enumerate(parsed):
        x = 0
        row = []
        for role in [None] * dummies + list(line) + [None] * dummies:
            part = devices.resistor(cell, leg, x, y)
            if leg_pitch is None:
                leg_pitch = part.bbox.width() + LEG_GAP
            row.append((part, role, flipped))
            x += leg_pitch
        low_pad = row[0][0].terminals[0][1].center().y
        high_pad = row[0][0].terminals[1][1].center().y
        if number == 0:
            track_y.append([low_pad - TRACK_CLEAR - k * pitch for k in range(len(levels[0]))])
        ys = [high_pad + TRACK_CLEAR + k * pitch for k in range(len(levels[number + 1]))]
        track_y.append(ys)
        placed.append(row)
        if ys:
            y = ys[-1] + TRACK_CLEAR + (row[0][0].body.bottom - low_pad)
        else:
            y = high_pad + TRACK_CLEAR + (row[0][0].body.bottom - low_pad)

    # Box that the ring holds
    first, last = placed[0][0][0].bbox, placed[0][-1][0].bbox
    lowest = min(track_y[0], default=placed[0][0][0].bbox.bottom) - route.WIRE["Metal3"]
    highest = max(track_y[-1], default=placed[-1][0][0].bbox.top) + route.WIRE["Metal3"]
    inside = db.Box(first.left - MARGIN, min(lowest, placed[0][0][0].bbox.bottom) - MARGIN,
                    last.right + MARGIN, max(highest, placed[-1][0][0].bbox.top) + MARGIN)

    # Draw the tracks
    left, right = first.left - OVERHANG, last.right + OVERHANG
    tracks = {}
    for level, ys in zip(levels, track_y):
        for net, track in zip(level, ys):
            tracks.setdefault(net, []).append(route.hwire(cell, "Metal3", left, right, track, widths.get(net)))

    # Join the legs to their tracks, and tie the dummies to the nearest ring side
    middle = (first.left + last.right) // 2
    for number, row in enumerate(placed):
        below = dict(zip(levels[number], track_y[number]))
        above = dict(zip(levels[number + 1], track_y[number + 1]))
        for part, role, flipped in row:
            (_, lower), (_, upper) = part.terminals
            if role is None:
                reach = inside.left - tech.um(0.3) if part.bbox.center().x < middle else inside.right + tech.um(0.3)
                for pad in (lower, upper):
                    route.hwire(cell, "Metal1", pad.center().x, reach, pad.center().y, pad.height())
                continue
            lower_net, upper_net = nets[role][::-1] if flipped else nets[role]
            x = lower.center().x
            for pad, net, level in ((lower, lower_net, below), (upper, upper_net, above)):
                if net in widths:
                    _strong_drop(cell, x, pad, level[net])
                else:
                    drop(cell, x, pad.center().y, level[net])

    # Join the tracks of a net that runs in more than one place
    joins = [-(right - left) // 2 + tech.um(0.3), (right - left) // 2 - tech.um(0.3)]
    for net, wires in tracks.items():
        if len(wires) < 2:
            continue
        ys = [box.center().y for _, box in wires]
        for offset in joins:
            for track in ys:
                route.via(cell, middle + offset, track, "Metal3", "Metal4")
            route.vwire(cell, "Metal4", middle + offset, min(ys), max(ys))

    ring = guard_ring(cell, inside, tap)
    pins = {net: wires[0] for net, wires in tracks.items()}
    pins.update(ring.pins)
    group = Group(ring.bbox, pins)
    group.tracks = tracks
    return group


def _strong_drop(cell, x, pad, track):
    """Take a Metal1 leg end to the Metal3 track at height TRACK with little resistance.

    The leg end's Metal1 is lengthened towards the track to hold two rows of Via1 cuts, as many
    across as the end holds, and it meets the track through a 2 x 2 Via2 array on a wider Metal2 wire.
    """
    y = pad.center().y
    sign = 1 if track > y else -1
    edge = pad.top if sign > 0 else pad.bottom
    cell.box("Metal1", db.Box(pad.left, min(edge, edge + sign * PAD_GROWTH), pad.right, max(edge, edge + sign * PAD_GROWTH)))
    y += sign * PAD_GROWTH // 2
    cuts = max(1, (pad.width() - 2 * route.PAD + route.VIA_SPACE) // (route.VIA + route.VIA_SPACE))
    route.via(cell, x, y, "Metal1", "Metal2", columns=cuts, rows=2)
    route.vwire(cell, "Metal2", x, y, track, STRONG_WIRE)
    route.via(cell, x, track, "Metal2", "Metal3", columns=2, rows=2)


def resistor_quad(cell, size, nets, pattern=("AA", "AA"), dummies=1, tap="p", widths=None):
    """Two rows of legs, the upper row turned over, so that the legs lie symmetric about the quad's centre.

    PATTERN gives the roles of the legs, bottom row first; the default is the four legs of one
    resistor. NETS maps each role to its (first, second) nets: the first net runs on the outer
    tracks, the second on the tracks between the rows.
    """
    if len(pattern) != 2:
        raise ValueError("a quad has two rows")
    offset = centroid_offset(pattern)
    if offset > 1e-9:
        raise ValueError(f"pattern {list(pattern)} is not common-centroid (a role lies {offset:.3f} pitches off)")
    return resistor_rows(cell, size, [(pattern[0], False), (pattern[1], True)], nets, dummies, tap, widths=widths)
