# Tap ring and dummy check
import argparse
import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

from kinvec import tech

CHAIN_GAP = 3.0
PROBE_OFFSET = 0.01
ARRAY_SIDE = 3


class StructureError(RuntimeError):
    pass


@dataclass
class Miss:
    kind: str
    cell: str
    x: float
    y: float
    text: str

    def __str__(self):
        return f"{self.kind} miss at ({self.x:.3f}, {self.y:.3f}): {self.text}"


@dataclass
class Finger:
    box: db.Box
    polarity: str
    gate: object = None
    left: object = None
    right: object = None
    dummy: bool = False
    orientation: str = "vertical"

    @property
    def device(self):
        return (self.gate, frozenset((self.left, self.right)))


@dataclass
class ArrayUnit:
    column: int
    row: int
    box: db.Box
    state: str = "empty"


@dataclass
class UnitArray:
    cell: str
    units: list

    def at(self, column, row):
        return next((unit for unit in self.units if (unit.column, unit.row) == (column, row)), None)


@dataclass
class Report:
    path: str
    cell: str
    fingers: int = 0
    rings: int = 0
    arrays: int = 0
    misses: list = field(default_factory=list)
    detail: list = field(default_factory=list)


def read_top(path):
    if not os.path.exists(path):
        raise StructureError(f"{path}: no such file")
    if not os.path.isfile(path):
        raise StructureError(f"{path}: not a file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise StructureError(f"{path}: not a readable layout ({error})") from None

    tops = layout.top_cells()
    if not tops:
        raise StructureError(f"{path}: layout has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise StructureError(f"{path}: layout has {len(tops)} top cells ({names}), expected one")

    return layout, tops[0]


def layer_index(layout, name):
    number, datatype = tech.LAYERS[name]
    return layout.layer(number, datatype)


def hole_region(taps):
    holes = db.Region()
    for polygon in taps.each():
        for hole in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(hole))))
    return holes


def inner_point(polygon):
    # Average the corners of one convex piece, because the box centre of a ring lies in its hole
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    x = sum(point.x for point in points) // len(points)
    y = sum(point.y for point in points) // len(points)
    return db.Point(x, y)


def centre_um(box, dbu):
    centre = box.center()
    return round(centre.x * dbu, 4), round(centre.y * dbu, 4)


def inspect(path):
    layout, top = read_top(path)
    dbu = layout.dbu
    index = {name: layer_index(layout, name) for name in tech.LAYERS}

    # Arrays and port labels come from the hierarchy, the rest from the flat layout
    arrays = find_arrays(layout, top)
    labels = top_labels(layout, top)
    top.flatten(-1, True)

    def flat(name):
        return db.Region(top.begin_shapes_rec(index[name]))

    activ = flat("Activ")
    gatpoly = flat("GatPoly")
    nwell = flat("NWell")
    psd = flat("pSD")

    # find channels and their polarity
    channels = (activ & gatpoly).merged()
    if channels.is_empty():
        raise StructureError(f"{path}: no MOS finger (GatPoly over Activ) in cell {top.name}")

    nmos = channels.not_overlapping(nwell).not_overlapping(psd)
    pmos = channels.inside(nwell).inside(psd)
    nmos_boxes = {polygon.bbox() for polygon in nmos.each()}
    pmos_boxes = {polygon.bbox() for polygon in pmos.each()}

    report = Report(path, top.name)
    fingers = []
    for polygon in channels.each():
        box = polygon.bbox()
        if box in nmos_boxes:
            fingers.append(Finger(box, "nmos"))
        elif box in pmos_boxes:
            fingers.append(Finger(box, "pmos"))
        else:
            x, y = centre_um(box, dbu)
            text = "finger is neither NMOS (clear of NWell and pSD) nor PMOS (inside both)"
            report.misses.append(Miss("ring", top.name, x, y, text))
    report.fingers = channels.count()

    # Merge tap regions; a tap with no contact on it ties nothing, so it counts as no ring
    contacts = flat("Cont")
    ptap = ((activ & psd) - nwell - gatpoly).merged().interacting(contacts)
    ntap = ((activ & nwell) - psd - gatpoly).merged().interacting(contacts)
    report.rings = sum(1 for polygon in ptap.each() if polygon.holes()) + sum(
        1 for polygon in ntap.each() if polygon.holes()
    )

    # check that each finger sits in a ring of the matching tap type
    enclosed = {
        "nmos": {polygon.bbox() for polygon in nmos.inside(hole_region(ptap)).each()},
        "pmos": {polygon.bbox() for polygon in pmos.inside(hole_region(ntap)).each()},
    }
    tap_names = {"nmos": "p-tap", "pmos": "n-tap"}
    for finger in fingers:
        if finger.box not in enclosed[finger.polarity]:
            x, y = centre_um(finger.box, dbu)
            text = f"{finger.polarity.upper()} finger lies in no {tap_names[finger.polarity]} ring"
            report.misses.append(Miss("ring", top.name, x, y, text))

    if fingers:
        tap_nets, label_nets = find_dummies(layout, top, index, fingers, {"nmos": ptap, "pmos": ntap}, labels)
        report.misses.extend(dummy_misses(fingers, top.name, dbu))
        for array in arrays:
            report.misses.extend(array_misses(array, fingers, tap_nets, label_nets, top.name, dbu))
    report.arrays = len(arrays)
    report.detail = fingers
    return report


def find_dummies(layout, top, index, fingers, taps, labels=()):
    """Mark each finger's nets and whether it is a dummy tied to a tap of its own type.

    Returns the tap nets of each polarity and the nets that carry one of LABELS, each a
    (metal name, point) in the top cell.
    """
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    # declare conductors
    activ = netlist.make_layer(index["Activ"], "Activ")
    gatpoly = netlist.make_layer(index["GatPoly"], "GatPoly")
    cont = netlist.make_layer(index["Cont"], "Cont")
    diffusion = activ - gatpoly
    netlist.register(diffusion, "diffusion")
    metals = [netlist.make_layer(index[name], name) for name in tech.METALS]
    vias = {pair: netlist.make_layer(index[name], name) for pair, name in tech.VIAS.items()}

    # connect the stack
    for layer in [diffusion, gatpoly, cont, *metals, *vias.values()]:
        netlist.connect(layer)
    netlist.connect(diffusion, cont)
    netlist.connect(gatpoly, cont)
    netlist.connect(cont, metals[0])
    for (lower, upper), via in vias.items():
        netlist.connect(metals[tech.METALS.index(lower)], via)
        netlist.connect(via, metals[tech.METALS.index(upper)])
    netlist.extract_netlist()

    def net_at(layer, point):
        net = netlist.probe_net(layer, point)
        return net.cluster_id if net is not None else None

    tap_nets = {}
    for polarity, region in taps.items():
        tap_nets[polarity] = {net_at(diffusion, inner_point(polygon)) for polygon in region.each()}
        tap_nets[polarity].discard(None)

    # probe gate and both diffusions of every finger
    offset = max(1, round(PROBE_OFFSET / layout.dbu))
    for number, finger in enumerate(fingers):
        box = finger.box
        centre = box.center()
        finger.gate = net_at(gatpoly, centre)
        sides = {
            "vertical": (db.Point(box.left - offset, centre.y), db.Point(box.right + offset, centre.y)),
            "horizontal": (db.Point(centre.x, box.bottom - offset), db.Point(centre.x, box.top + offset)),
        }
        for orientation, (before, after) in sides.items():
            finger.orientation = orientation
            finger.left = net_at(diffusion, before)
            finger.right = net_at(diffusion, after)
            if finger.left is not None or finger.right is not None:
                break

        # Give an unconnected terminal a name of its own so that it never matches another one
        if finger.gate is None:
            finger.gate = ("open gate", number)
        if finger.left is None:
            finger.left = ("open left", number)
        if finger.right is None:
            finger.right = ("open right", number)

        same = finger.gate == finger.left == finger.right
        finger.dummy = same and finger.gate in tap_nets[finger.polarity]

    label_nets = {net_at(metals[tech.METALS.index(metal)], point) for metal, point in labels}
    label_nets.discard(None)
    return tap_nets, label_nets


def _span(finger):
    """The finger's extent along its row and across it."""
    box = finger.box
    if finger.orientation == "vertical":
        return (box.left, box.right), (box.bottom, box.top)
    return (box.bottom, box.top), (box.left, box.right)


def rows_of(fingers):
    """Group equal fingers of one polarity and orientation whose spans across the row overlap by half or more."""
    groups = {}
    for finger in fingers:
        key = (finger.polarity, finger.orientation, finger.box.width(), finger.box.height())
        groups.setdefault(key, []).append(finger)

    rows = []
    for group in groups.values():
        group.sort(key=lambda finger: _span(finger)[1][0])
        found = []
        for finger in group:
            low, high = _span(finger)[1]
            for row in found:
                first_low, first_high = _span(row[0])[1]
                if min(high, first_high) - max(low, first_low) >= (high - low) / 2:
                    row.append(finger)
                    break
            else:
                found.append([finger])
        rows.extend(found)
    return rows


def dummy_misses(fingers, cell, dbu):
    misses = []
    gap = round(CHAIN_GAP / dbu)
    for row in rows_of(fingers):
        row.sort(key=lambda finger: _span(finger)[0][0])

        # split the row into chains
        chains = [[row[0]]]
        for finger in row[1:]:
            if _span(finger)[0][0] - _span(chains[-1][-1])[0][1] > gap:
                chains.append([finger])
            else:
                chains[-1].append(finger)

        # check both ends of every matched group
        ends = ("left", "right") if row[0].orientation == "vertical" else ("bottom", "top")
        for chain in chains:
            devices = {finger.device for finger in chain if not finger.dummy}
            if len(devices) < 2:
                continue
            for end, finger in zip(ends, (chain[0], chain[-1])):
                if finger.dummy:
                    continue
                x, y = centre_um(finger.box, dbu)
                text = f"matched group of {len(chain)} fingers has no dummy at its {end} end (finger at x {x:.3f}, y {y:.3f})"
                misses.append(Miss("dummy", cell, x, y, text))
    return misses


def top_labels(layout, top):
    """The texts on metal pin and text layers of the top cell itself, as (metal name, point)."""
    found = []
    for metal in tech.METALS:
        number = tech.LAYERS[metal][0]
        for datatype in (2, 25):
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in top.shapes(index).each(db.Shapes.STexts):
                found.append((metal, shape.text.trans.disp.to_p()))
    return found


def placements(layout, top):
    """Every transformation that brings each cell under TOP into the top cell's coordinates."""
    found = {top.cell_index(): [db.ICplxTrans()]}
    for index in layout.each_cell_top_down():
        if index not in found:
            continue
        for instance in layout.cell(index).each_inst():
            for trans in instance.cell_inst.each_cplx_trans():
                child = found.setdefault(instance.cell_index, [])
                child.extend(parent * trans for parent in found[index])
    return found


def lattice(values, size):
    """Integer steps of VALUES on their smallest spacing; None for fewer than three places, {} off one grid.

    Units of SIZE overlap by a shared side at most, so two places closer than half of it are one
    place with a unit moved off it.
    """
    distinct = sorted(set(values))
    if len(distinct) < ARRAY_SIDE:
        return None
    pitch = min(high - low for low, high in zip(distinct, distinct[1:]))
    if pitch < size / 2:
        return {}
    steps = {}
    for value in distinct:
        step, rest = divmod(value - distinct[0], pitch)
        if min(rest, pitch - rest) > 1:
            return {}
        steps[value] = step + (1 if rest > pitch // 2 else 0)
    return steps


def find_arrays(layout, top):
    """Unit arrays: instances of one cell in one parent on a grid of at least 3 x 3 places, in top coordinates."""
    where = placements(layout, top)
    arrays = []
    for index, transforms in where.items():
        parent = layout.cell(index)
        groups = {}
        for instance in parent.each_inst():
            for trans in instance.cell_inst.each_cplx_trans():
                box = layout.cell(instance.cell_index).bbox().transformed(trans)
                groups.setdefault(instance.cell_index, []).append(box)
        for child, boxes in groups.items():
            if len({(box.width(), box.height()) for box in boxes}) != 1:
                continue
            columns = lattice([box.center().x for box in boxes], boxes[0].width())
            rows = lattice([box.center().y for box in boxes], boxes[0].height())
            if columns is None or rows is None:
                continue
            for trans in transforms:
                # Units off one grid are kept, so that the check reports them instead of passing them by
                if not columns or not rows:
                    units = [ArrayUnit(0, 0, box.transformed(trans), "off grid") for box in boxes]
                else:
                    units = [ArrayUnit(columns[box.center().x], rows[box.center().y], box.transformed(trans)) for box in boxes]
                arrays.append(UnitArray(layout.cell(child).name, units))
    return arrays


NEIGHBOURS = {
    (-1, 0): "on its left side", (1, 0): "on its right side", (0, -1): "on its bottom side", (0, 1): "on its top side",
    (-1, -1): "at its lower left corner", (1, -1): "at its lower right corner",
    (-1, 1): "at its upper left corner", (1, 1): "at its upper right corner",
}


def classify(array, fingers, tap_nets, label_nets):
    """Mark each unit active, tied (a dummy tied off) or loose (a dummy not tied off), from its fingers' nets."""
    owner = {}
    for number, unit in enumerate(array.units):
        for finger in fingers:
            if finger.box.inside(unit.box):
                owner[id(finger)] = number

    # A net is outside a unit when a finger of another unit or of no unit, or a port label, is on it
    seen = {}
    for finger in fingers:
        for net in (finger.gate, finger.left, finger.right):
            seen.setdefault(net, set()).add(owner.get(id(finger), -1))
    taps = tap_nets["nmos"] | tap_nets["pmos"]

    for number, unit in enumerate(array.units):
        own = [finger for finger in fingers if owner.get(id(finger)) == number]
        if not own:
            unit.state = "empty"
            continue

        def outside(net):
            return net in label_nets or bool(seen[net] - {number})

        if any(finger.gate not in taps and outside(finger.gate) for finger in own):
            unit.state = "active"
        elif all(finger.gate in tap_nets[finger.polarity] for finger in own) and all(
            net in taps or not outside(net) for finger in own for net in (finger.left, finger.right)
        ):
            unit.state = "tied"
        else:
            unit.state = "loose"


def array_misses(array, fingers, tap_nets, label_nets, cell, dbu):
    """Every active unit needs a unit at all eight places around it, and every other unit must be tied off."""
    if any(unit.state == "off grid" for unit in array.units):
        box = db.Box()
        for unit in array.units:
            box += unit.box
        x, y = centre_um(box, dbu)
        text = f"{len(array.units)} units of {array.cell} in one cell do not sit on one grid"
        return [Miss("array", cell, x, y, text)]

    classify(array, fingers, tap_nets, label_nets)
    misses = []
    for unit in array.units:
        x, y = centre_um(unit.box, dbu)
        place = f"{array.cell} unit at column {unit.column}, row {unit.row}"
        if unit.state == "loose":
            misses.append(Miss("array", cell, x, y, f"{place} is a dummy that is not tied off"))
        if unit.state != "active":
            continue
        for (dx, dy), side in NEIGHBOURS.items():
            neighbour = array.at(unit.column + dx, unit.row + dy)
            if neighbour is None or neighbour.state == "empty":
                misses.append(Miss("array", cell, x, y, f"active {place} has no neighbour unit {side}"))
    return misses


def check(path):
    return inspect(path).misses


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m kinvec.checks.structure",
        description="Check that every MOS finger sits in a tap ring and every matched row ends in dummies.",
    )
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    arguments = parser.parse_args(argv)

    failed = False
    broken = False
    for path in arguments.files:
        print(f"structure: reading {path}", flush=True)
        try:
            report = inspect(path)
        except StructureError as error:
            print(f"structure: error: {error}", file=sys.stderr, flush=True)
            broken = True
            continue

        if report.misses:
            failed = True
            for miss in report.misses:
                print(f"structure: {report.cell}: {miss}", flush=True)
        else:
            print(
                f"structure: {report.cell}: pass, {report.fingers} fingers, {report.rings} rings, {report.arrays} unit arrays",
                flush=True,
            )

    if broken:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
