# Differential amplifier
import klayout.db as db

from kinvec import Cell, devices, route
from kinvec.devices import Size
from kinvec.primitives import diffpair
from kinvec.primitives.resistor_quad import resistor_quad, resistor_rows
from kinvec.sizes import from_netlist
from kinvec.tech import um
from layout import damp_trim
from layout.ppf import mos_group

# The tail at the bottom, then the trim row; above it the load resistors and the input pair turned
# over so that its drains face the trim row's output tracks; the coupling capacitors and the gate
# bias resistors on top, beside them the trim inverters and the return resistors.
BAND_GAP = um(1.5)
TOP_GAP = um(3.5)
CAP_GAP = um(3.2)
SIDE_GAP = um(1.2)
STACK = um(0.8)
SUPPLY = um(1.0)
INVERTERS = {"H": ("HALF", "HALF_N"), "0": ("TRIM0", "TRIM0_N"), "1": ("TRIM1", "TRIM1_N"), "2": ("TRIM2", "TRIM2_N")}


def put(cell, part, group, trans):
    """Place PART by TRANS and return its bounding box and pins in CELL's coordinates."""
    cell.place(part, trans=trans)
    pins = {name: (pin[0], pin[1].transformed(trans)) for name, pin in group.pins.items() if isinstance(pin, tuple)}
    return group.bbox.transformed(trans), pins


def unit_sizes(size, parts):
    return size.split(parts)


def column(cell, x, tracks, layer="Metal4"):
    """A LAYER column at X joining Metal3 TRACKS (each (layer, box)) with a via on each."""
    ys = [box.center().y for _, box in tracks]
    for _, box in tracks:
        if not box.left <= x <= box.right:
            raise ValueError(f"column at x {x} misses a track from {box.left} to {box.right}")
        route.via(cell, x, box.center().y, "Metal3", layer)
    route.vwire(cell, layer, x, min(ys), max(ys))


def snap(value):
    return value // um(0.01) * um(0.01)


def extend(cell, pin, x):
    """Lengthen a horizontal track PIN on its layer to reach X; returns the longer pin."""
    layer, box = pin
    longer = db.Box(min(box.left, x - um(0.3)), box.bottom, max(box.right, x + um(0.3)), box.top)
    cell.box(layer, longer)
    return layer, longer


def draw(cell, sizes):
    ports = {}

    # Trim row and its legs
    trim = cell.subcell("damp_trim")
    trim_pins = damp_trim.draw(trim, sizes)
    rings = [trim_pins.pop("ring"), trim_pins.pop("leg_ring")]
    box = trim.cell.bbox()
    trim_box, trim_pins = put(cell, trim, type(rings[0])(box, trim_pins), db.Trans())
    middle = trim_box.center().x

    # Input pair, turned over
    pair = cell.subcell("damp_pair")
    nets = {"a": {"gate": "GP", "drain": "OUT_N", "source": "TAIL"},
            "b": {"gate": "GN", "drain": "OUT_P", "source": "TAIL"}}
    group = diffpair(pair, sizes["XM1"], sizes["XM2"], pattern="ABBA", dummies=1, nets=nets, tap="p", tied=())
    low = trim_box.top + BAND_GAP
    trans = db.Trans(db.Trans.M0, db.Vector(middle - group.bbox.center().x, low + group.bbox.top))
    pair_box, pair_pins = put(cell, pair, group, trans)

    # Load resistors on the left
    load = cell.subcell("damp_load")
    group = resistor_quad(load, sizes["XR3"], {"A": ("VDD", "OUT_P"), "B": ("VDD", "OUT_N")}, pattern=("ABBA", "ABBA"))
    trans = db.Trans(pair_box.left - SIDE_GAP - group.bbox.right, low - group.bbox.bottom)
    load_box, load_pins = put(cell, load, group, trans)

    # Tail under the legs, in two matched rows of six units
    tail_boxes, tail_pins = [], []
    unit = sizes["XM3"].split(12)
    dummy = type(unit)(unit.model, unit.finger_width, unit.l)
    y = trim_box.bottom - BAND_GAP
    for number in range(2):
        part = cell.subcell(f"damp_tail{number}")
        units = [(dummy, None)] + [(unit, "t")] * 6 + [(dummy, None)]
        group = mos_group(part, units, {"t": {"gate": "VNB", "drain": "TAIL", "source": "VSS"}}, "p", supply="VSS")
        trans = db.Trans(middle - group.bbox.center().x, y - group.bbox.top)
        found_box, found = put(cell, part, group, trans)
        tail_boxes.append(found_box)
        tail_pins.append(found)
        y = found_box.bottom - BAND_GAP

    # Coupling capacitors on top, the gate bias resistors between them
    top = max(pair_box.top, load_box.top) + TOP_GAP
    bias = cell.subcell("damp_bias")
    group = resistor_rows(bias, sizes["XR1"], ["AB"], {"A": ("VBG", "GP"), "B": ("VBG", "GN")})
    trans = db.Trans(middle - group.bbox.center().x, top - group.bbox.bottom)
    bias_box, bias_pins = put(cell, bias, group, trans)
    caps = {}
    for name, side in (("XC1", -1), ("XC2", 1)):
        size = sizes[name]
        probe = devices.mim(Cell("probe"), size, 0, 0)
        width = probe.bbox.width()
        x = bias_box.left - CAP_GAP - width if side < 0 else bias_box.right + CAP_GAP
        caps[name] = devices.mim(cell, size, x - probe.bbox.left, top - probe.bbox.bottom)

    # Inverters left of the capacitors, return resistors right of them
    inverter_pins, inverter_boxes = {}, []
    y = top
    for name, device, supply, tap in (("n", "XMI{}N", "VSS", "p"), ("p", "XMI{}P", "VDD", "n")):
        part = cell.subcell(f"damp_inverters_{name}")
        units = [(sizes[device.format("0")], None)] + [(sizes[device.format(bit)], bit) for bit in INVERTERS]
        units += [(sizes[device.format("0")], None)]
        roles = {bit: {"gate": gate, "drain": drain, "source": supply} for bit, (gate, drain) in INVERTERS.items()}
        group = mos_group(part, units, roles, tap, supply=supply)
        left_cap = caps["XC1"].bbox
        trans = db.Trans(left_cap.left - SIDE_GAP - group.bbox.right, y - group.bbox.bottom)
        found_box, found = put(cell, part, group, trans)
        inverter_boxes.append(found_box)
        for net, pin in found.items():
            inverter_pins.setdefault(net, []).append(pin)
        y = found_box.top + um(2.5)
    ret = cell.subcell("damp_return")
    group = resistor_rows(ret, sizes["XR5"], ["AA"], {"A": ("RT", "VDD")})
    trans = db.Trans(caps["XC2"].bbox.right + SIDE_GAP - group.bbox.left, top - group.bbox.bottom)
    return_box, return_pins = put(cell, ret, group, trans)

    # Outputs: the pair's drains and the load's tracks down to the trim row's output tracks
    offset = um(2.0)
    for net, side in (("OUT_P", -1), ("OUT_N", 1)):
        half = trim_pins[net] if side < 0 else trim_pins[net + "_right"]
        column(cell, middle + side * offset, [pair_pins[net], half])
        column(cell, load_box.center().x + side * um(1.5), [load_pins[net], trim_pins[net]])
        ports[net] = trim_pins[net]

    # Gates: the pair's gate tracks up to the bias resistors' and on to the capacitors' top plates
    for net, side, cap in (("GP", -1, "XC1"), ("GN", 1, "XC2")):
        x = middle + side * um(1.5)
        column(cell, x, [pair_pins[net], bias_pins[net]])
        track = bias_pins[net][1]
        plate, outline = caps[cap].terminals[0][1], caps[cap].bbox
        reach = snap((outline.right + bias_box.left) // 2 if side < 0 else (bias_box.right + outline.left) // 2)
        end = track.left if side < 0 else track.right
        route.hwire(cell, "Metal3", end, reach, track.center().y, track.height())
        route.via(cell, reach, track.center().y, "Metal3", "Metal5")
        pad = route.top_via(cell, reach, track.center().y)[1]
        cell.box("TopMetal1", db.Box(min(pad.left, plate.right), pad.bottom, max(pad.right, plate.left), pad.top)
                 if side < 0 else db.Box(min(pad.left, plate.right), pad.bottom, max(pad.right, plate.left), pad.top))

    # Inputs on the capacitors' bottom plates
    ports["IN_P"] = caps["XC1"].terminals[1]
    ports["IN_N"] = caps["XC2"].terminals[1]
    ports["VBG"] = bias_pins["VBG"]

    # Tail: the pair's source track down through the trim row to the tail rows
    tail_x = middle + um(3.0)
    column(cell, tail_x, [pair_pins["TAIL"]] + [found["TAIL"] for found in tail_pins])
    column(cell, tail_boxes[0].left + um(3.0), [found["VNB"] for found in tail_pins])
    ports["VNB"] = tail_pins[-1]["VNB"]

    # Trim gates from the inverters' outputs, and the trim bits in
    for k, (bit, (gate, drain)) in enumerate(INVERTERS.items()):
        x = inverter_boxes[0].left + um(2.5) + k * um(1.0)
        column(cell, x, inverter_pins[drain] + [extend(cell, trim_pins[drain], x)])
        column(cell, inverter_boxes[0].right - um(1.5) - k * um(1.0), inverter_pins[gate])
        ports[gate] = inverter_pins[gate][0]

    # Return resistors to RT at the foot of the legs
    rt = trim_pins["RT"][1]
    x = rt.right - um(0.5)
    route.via(cell, x, rt.center().y, "Metal1", "Metal4")
    route.via(cell, x, return_pins["RT"][1].center().y, "Metal3", "Metal4")
    route.vwire(cell, "Metal4", x, rt.center().y, return_pins["RT"][1].center().y)
    route.hwire(cell, "Metal3", min(x, return_pins["RT"][1].left), max(x, return_pins["RT"][1].right),
                return_pins["RT"][1].center().y)
    # Supplies: VDD through the trim row's n-tap ring, VSS on a Metal5 rail between the upper bands
    # and a spine down the left side to the legs' p-tap ring
    ring = trim_pins["VDD"][1]
    upper = [box for box in (trim_box,)]
    n_top = rings[0].pins["tap_top"][1]
    n_left, n_right = rings[0].pins["tap_left"][1], rings[0].pins["tap_right"][1]
    x = trim_pins["gaps"][1].left
    route.via(cell, x, extend(cell, load_pins["VDD"], x)[1].center().y, "Metal3", "Metal4")
    route.via(cell, x, n_top.center().y, "Metal1", "Metal4", upright=True)
    route.vwire(cell, "Metal4", x, n_top.center().y, load_pins["VDD"][1].center().y)

    vdd_row = inverter_pins["tap_left"][1][1]
    x = snap(vdd_row.left - um(1.0))
    y = snap(n_left.center().y)
    route.hwire(cell, "Metal1", x, vdd_row.center().x, snap(vdd_row.center().y), um(0.6))
    route.via(cell, x, snap(vdd_row.center().y), "Metal1", "Metal4")
    route.vwire(cell, "Metal4", x, y, snap(vdd_row.center().y))
    route.hwire(cell, "Metal4", x, snap(n_left.center().x), y)
    route.via(cell, snap(n_left.center().x), y, "Metal1", "Metal4")

    track = return_pins["VDD"][1]
    x = snap(n_right.center().x)
    route.hwire(cell, "Metal3", track.right, x, track.center().y, track.height())
    route.via(cell, x, track.center().y, "Metal3", "Metal4")
    route.via(cell, x, snap(n_right.center().y), "Metal1", "Metal4")
    route.vwire(cell, "Metal4", x, snap(n_right.center().y), track.center().y)

    leg_left = rings[1].pins["tap_left"][1]
    spine_x = snap(leg_left.center().x)
    rail_y = top - TOP_GAP + BAND_GAP // 2 + SUPPLY // 2
    route.via(cell, spine_x, snap(leg_left.center().y), "Metal1", "Metal5")
    lowest = snap(leg_left.center().y)
    for found in tail_pins:
        band = found["tap_left"][1]
        y = snap(band.center().y)
        route.via(cell, snap(band.center().x), y, "Metal1", "Metal5")
        route.hwire(cell, "Metal5", snap(band.center().x), spine_x, y, SUPPLY)
        lowest = min(lowest, y)
    route.vwire(cell, "Metal5", spine_x, lowest - SUPPLY // 2, rail_y, SUPPLY)
    right_end = return_box.right
    left_end = min(spine_x, inverter_pins["tap_bottom"][0][1].left) - SUPPLY // 2
    route.hwire(cell, "Metal5", left_end, right_end, rail_y, SUPPLY)
    drops = [pair_pins["tap_top"] if pair_pins["tap_top"][1].top > pair_pins["tap_bottom"][1].top else pair_pins["tap_bottom"],
             load_pins["tap_top"], bias_pins["tap_bottom"], return_pins["tap_bottom"],
             inverter_pins["tap_bottom"][0]]
    for layer, band in drops:
        x, y = band.left + um(0.8), snap(band.center().y)
        route.via(cell, x, y, "Metal1", "Metal5")
        route.vwire(cell, "Metal5", x, y, rail_y)

    ports["VDD"] = trim_pins["VDD"]
    ports["VSS"] = trim_pins["VSS"]
    return ports


if __name__ == "__main__":
    sizes = from_netlist(netlist)  # noqa: F821 (set by klayout -rd)
    cell = Cell("damp")
    for name, pin in draw(cell, sizes).items():
        cell.port(name, pin)
    cell.write(gds)  # noqa: F821
