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
LABEL_METALS = [*tech.METALS, "TopMetal1", "TopMetal2"]
LEG_ENDS = {"vertical": ("bottom", "top"), "horizontal": ("left", "right")}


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

    @property
    def family(self):
        return self.polarity

    @property
    def nets(self):
        return (self.gate, self.left, self.right)


@dataclass(eq=False)
class Leg:
    """One resistor leg: its body's box and its poly ends, the lower or left end first."""

    box: db.Box
    ends: list
    orientation: str = "vertical"
    nets: list = field(default_factory=list)
    dummy: bool = False
    family = "resistor"

    @property
    def device(self):
        return id(self)


@dataclass(eq=False)
class Mim:
    """One MIM capacitor: the box of its MIM layer, a point inside it and the nets of its two plates."""

    box: db.Box
    point: db.Point
    top: object = None
    bottom: object = None

    @property
    def nets(self):
        return (self.top, self.bottom)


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
    legs: int = 0
    mims: int = 0
    rings: int = 0
    arrays: int = 0
    misses: list = field(default_factory=list)
    detail: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)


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

    # find channels, resistor legs and MIMs
    channels = (activ & gatpoly).merged()
    legs = find_legs(gatpoly, flat("PolyRes"))
    mims = [Mim(polygon.bbox(), inner_point(polygon)) for polygon in flat("MIM").merged().each()]
    if channels.is_empty() and not legs and not mims:
        raise StructureError(f"{path}: no MOS finger (GatPoly over Activ), resistor leg or MIM in cell {top.name}")

    # sort the channels by polarity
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
    report.legs = len(legs)
    report.mims = len(mims)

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

    # judge dummies, resistor rows and arrays from the nets
    devices = [*fingers, *legs, *mims]
    tap_nets, label_nets = find_nets(layout, top, index, devices, {"nmos": ptap, "pmos": ntap}, labels)
    report.misses.extend(dummy_misses(fingers, top.name, dbu))
    report.misses.extend(resistor_misses(legs, devices, tap_nets, label_nets, top.name, dbu))
    for array in arrays:
        report.misses.extend(array_misses(array, devices, tap_nets, label_nets, top.name, dbu))
    report.arrays = len(arrays)
    report.detail = fingers
    report.resistors = legs
    report.capacitors = mims
    return report


def find_legs(gatpoly, polyres):
    """Resistor legs: each merged PolyRes body that poly touches, with the poly pieces at its ends.

    The body is found from PolyRes, but a leg needs poly beyond the body to count, so a marker
    alone makes no leg. The kit's rppd and rhigh draw GatPoly at the ends only, and GatPoly under
    the body is cut away here as well.
    """
    bodies = polyres.merged()
    pieces = (gatpoly - bodies).merged()
    legs = []
    for body in bodies.each():
        ends = list(pieces.interacting(db.Region(body)).each())
        if not ends:
            continue
        box = body.bbox()
        upright = any(end.bbox().top <= box.bottom or end.bbox().bottom >= box.top for end in ends)
        if upright:
            ends.sort(key=lambda end: (end.bbox().center().y, end.bbox().center().x))
        else:
            ends.sort(key=lambda end: (end.bbox().center().x, end.bbox().center().y))
        legs.append(Leg(box, ends, "vertical" if upright else "horizontal"))
    return legs


def find_nets(layout, top, index, devices, taps, labels=()):
    """Probe the nets of every finger, leg and MIM in DEVICES and mark the dummies among fingers and legs.

    Returns the tap nets of each polarity and the nets that carry one of LABELS, each a
    (metal name, point) in the top cell.
    """
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(name):
        return netlist.make_layer(index[name], name)

    # declare conductors
    activ = layer("Activ")
    gatpoly = layer("GatPoly")
    cont = layer("Cont")
    diffusion = activ - gatpoly
    netlist.register(diffusion, "diffusion")
    # Cut the resistor bodies out of the poly, so that the two ends of a leg stay two nets
    poly = gatpoly - layer("PolyRes")
    netlist.register(poly, "poly")
    metals = {name: layer(name) for name in LABEL_METALS}
    vias = {pair: layer(name) for pair, name in tech.VIAS.items()}

    # A TopVia1 or Vmim over the MIM lands on the top plate, never on the Metal5 plate below it
    mim = layer("MIM")
    top_via = layer("TopVia1")
    plate_via = (top_via + layer("Vmim")) & mim
    netlist.register(plate_via, "plate_via")
    metal_via = top_via - mim
    netlist.register(metal_via, "metal_via")

    # connect the stack
    for conductor in [diffusion, poly, cont, *metals.values(), *vias.values(), mim, plate_via, metal_via]:
        netlist.connect(conductor)
    netlist.connect(diffusion, cont)
    netlist.connect(poly, cont)
    netlist.connect(cont, metals["Metal1"])
    for (lower, upper), via in vias.items():
        netlist.connect(metals[lower], via)
        netlist.connect(via, metals[upper])
    netlist.connect(metals["Metal5"], metal_via)
    netlist.connect(metal_via, metals["TopMetal1"])
    netlist.connect(mim, plate_via)
    netlist.connect(plate_via, metals["TopMetal1"])
    top_via2 = layer("TopVia2")
    netlist.connect(top_via2)
    netlist.connect(metals["TopMetal1"], top_via2)
    netlist.connect(top_via2, metals["TopMetal2"])
    netlist.extract_netlist()

    def net_at(conductor, point):
        net = netlist.probe_net(conductor, point)
        return net.cluster_id if net is not None else None

    tap_nets = {}
    for polarity, region in taps.items():
        tap_nets[polarity] = {net_at(diffusion, inner_point(polygon)) for polygon in region.each()}
        tap_nets[polarity].discard(None)
    every_tap = tap_nets["nmos"] | tap_nets["pmos"]

    # probe every device
    offset = max(1, round(PROBE_OFFSET / layout.dbu))
    for number, device in enumerate(devices):
        if isinstance(device, Finger):
            probe_finger(device, number, offset, lambda point: net_at(poly, point), lambda point: net_at(diffusion, point))
            same = device.gate == device.left == device.right
            device.dummy = same and device.gate in tap_nets[device.polarity]
        elif isinstance(device, Leg):
            nets = [net_at(poly, inner_point(end)) for end in device.ends]
            device.nets = [("open end", number, k) if net is None else net for k, net in enumerate(nets)]
            device.dummy = len(device.nets) == 2 and all(net in every_tap for net in device.nets)
        else:
            device.top = net_at(mim, device.point)
            device.bottom = net_at(metals["Metal5"], device.point)
            if device.top is None:
                device.top = ("open top plate", number)
            if device.bottom is None:
                device.bottom = ("open bottom plate", number)

    label_nets = {net_at(metals[metal], point) for metal, point in labels}
    label_nets.discard(None)
    return tap_nets, label_nets


def probe_finger(finger, number, offset, gate_at, diffusion_at):
    """Probe the gate and both diffusions of a finger, trying vertical and then horizontal gates."""
    box = finger.box
    centre = box.center()
    finger.gate = gate_at(centre)
    sides = {
        "vertical": (db.Point(box.left - offset, centre.y), db.Point(box.right + offset, centre.y)),
        "horizontal": (db.Point(centre.x, box.bottom - offset), db.Point(centre.x, box.top + offset)),
    }
    for orientation, (before, after) in sides.items():
        finger.orientation = orientation
        finger.left = diffusion_at(before)
        finger.right = diffusion_at(after)
        if finger.left is not None or finger.right is not None:
            break

    # Give an unconnected terminal a name of its own so that it never matches another one
    if finger.gate is None:
        finger.gate = ("open gate", number)
    if finger.left is None:
        finger.left = ("open left", number)
    if finger.right is None:
        finger.right = ("open right", number)


def _span(element):
    """The finger's or leg's extent along its row and across it."""
    box = element.box
    if element.orientation == "vertical":
        return (box.left, box.right), (box.bottom, box.top)
    return (box.bottom, box.top), (box.left, box.right)


def rows_of(elements):
    """Group equal fingers or legs of one family and orientation whose spans across the row overlap by half or more."""
    groups = {}
    for element in elements:
        key = (element.family, element.orientation, element.box.width(), element.box.height())
        groups.setdefault(key, []).append(element)

    rows = []
    for group in groups.values():
        group.sort(key=lambda element: _span(element)[1][0])
        found = []
        for element in group:
            low, high = _span(element)[1]
            for row in found:
                first_low, first_high = _span(row[0])[1]
                if min(high, first_high) - max(low, first_low) >= (high - low) / 2:
                    row.append(element)
                    break
            else:
                found.append([element])
        rows.extend(found)
    return rows


def dummy_misses(elements, cell, dbu, kind="dummy", noun="finger"):
    """Every chain of a row that holds two or more devices must end in a dummy at both ends.

    A MOS device is its gate and diffusion nets, so the fingers of one device count once, while
    every leg of a resistor row counts as a device of its own.
    """
    misses = []
    gap = round(CHAIN_GAP / dbu)
    for row in rows_of(elements):
        row.sort(key=lambda element: _span(element)[0][0])

        # split the row into chains
        chains = [[row[0]]]
        for element in row[1:]:
            if _span(element)[0][0] - _span(chains[-1][-1])[0][1] > gap:
                chains.append([element])
            else:
                chains[-1].append(element)

        # check both ends of every matched group
        ends = ("left", "right") if row[0].orientation == "vertical" else ("bottom", "top")
        for chain in chains:
            devices = {element.device for element in chain if not element.dummy}
            if len(devices) < 2:
                continue
            for end, element in zip(ends, (chain[0], chain[-1])):
                if element.dummy:
                    continue
                x, y = centre_um(element.box, dbu)
                text = f"matched group of {len(chain)} {noun}s has no dummy at its {end} end ({noun} at x {x:.3f}, y {y:.3f})"
                misses.append(Miss(kind, cell, x, y, text))
    return misses


def anchors(devices, tap_nets, label_nets):
    """For every net, the devices on it, with "tap" and "label" for a tap or a port label."""
    found = {}
    for device in devices:
        for net in device.nets:
            found.setdefault(net, set()).add(id(device))
    for net in tap_nets["nmos"] | tap_nets["pmos"]:
        found.setdefault(net, set()).add("tap")
    for net in label_nets:
        found.setdefault(net, set()).add("label")
    return found


def resistor_misses(legs, devices, tap_nets, label_nets, cell, dbu):
    """Every leg needs two poly ends, neither of which floats, and every matched row of legs ends in dummy legs."""
    misses = []
    reach = anchors(devices, tap_nets, label_nets)
    for leg in legs:
        x, y = centre_um(leg.box, dbu)
        if len(leg.ends) != 2:
            misses.append(Miss("resistor", cell, x, y, f"leg has {len(leg.ends)} poly ends, not 2"))
            continue
        for end, net in zip(LEG_ENDS[leg.orientation], leg.nets):
            if not reach[net] - {id(leg)}:
                text = f"leg floats at its {end} end, which reaches no tap, port or other device"
                misses.append(Miss("resistor", cell, x, y, text))
    misses.extend(dummy_misses(legs, cell, dbu, "resistor", "leg"))
    return misses


def top_labels(layout, top):
    """The texts on metal pin and text layers of the top cell itself, as (metal name, point)."""
    found = []
    for metal in LABEL_METALS:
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


def classify(array, devices, tap_nets, label_nets):
    """Mark each unit active, tied (a dummy tied off) or loose (a dummy not tied off), from the nets of its devices."""
    owner = {}
    for number, unit in enumerate(array.units):
        for device in devices:
            if device.box.inside(unit.box):
                owner[id(device)] = number

    # A net is outside a unit when a device of another unit or of no unit, or a port label, is on it
    seen = {}
    for device in devices:
        for net in device.nets:
            seen.setdefault(net, set()).add(owner.get(id(device), -1))
    taps = tap_nets["nmos"] | tap_nets["pmos"]

    for number, unit in enumerate(array.units):
        own = [device for device in devices if owner.get(id(device)) == number]
        if not own:
            unit.state = "empty"
            continue

        def outside(net):
            return net in label_nets or bool(seen[net] - {number})

        # judge a finger by its gate, a leg or MIM by both its terminals
        def state(device):
            if isinstance(device, Finger):
                if device.gate not in taps and outside(device.gate):
                    return "active"
                tied = device.gate in tap_nets[device.polarity] and all(
                    net in taps or not outside(net) for net in (device.left, device.right)
                )
                return "tied" if tied else "loose"
            if any(net not in taps and outside(net) for net in device.nets):
                return "active"
            return "tied" if all(net in taps for net in device.nets) else "loose"

        states = {state(device) for device in own}
        if "active" in states:
            unit.state = "active"
        elif states == {"tied"}:
            unit.state = "tied"
        else:
            unit.state = "loose"


def array_misses(array, devices, tap_nets, label_nets, cell, dbu):
    """Every active unit needs a unit at all eight places around it, and every other unit must be tied off."""
    if any(unit.state == "off grid" for unit in array.units):
        box = db.Box()
        for unit in array.units:
            box += unit.box
        x, y = centre_um(box, dbu)
        text = f"{len(array.units)} units of {array.cell} in one cell do not sit on one grid"
        return [Miss("array", cell, x, y, text)]

    classify(array, devices, tap_nets, label_nets)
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
        description="Check tap rings around MOS fingers, end dummies of matched MOS and resistor rows, and unit arrays.",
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
                f"structure: {report.cell}: pass, {report.fingers} fingers, {report.rings} rings, "
                f"{report.legs} resistor legs, {report.mims} MIM units, {report.arrays} unit arrays",
                flush=True,
            )

    if broken:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
