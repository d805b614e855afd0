# Summing load
import dataclasses

import klayout.db as db

from kinvec import Cell, devices, route
from kinvec.primitives import guard_ring
from kinvec.sizes import from_netlist
from kinvec.tech import um

PATTERN = "ABBAABBA"
PITCH = um(2.0)
TRACK_CLEAR = um(0.9)
TRACK_PITCH = um(0.7)
MARGIN = um(0.8)
OVERHANG = um(0.4)

sizes = from_netlist(netlist)
cell = Cell("summing_load")
sides = {"A": (sizes["XR1"], "OUT_P"), "B": (sizes["XR2"], "OUT_N")}
for letter, (size, net) in sides.items():
    if size.m != PATTERN.count(letter):
        raise ValueError(f"{net} has {size.m} legs but the pattern {PATTERN} gives it {PATTERN.count(letter)}")
if sizes["XR1"] != sizes["XR2"]:
    raise ValueError("the two loads must be of one size to be matched")

# Place the legs, a dummy at each end
leg = dataclasses.replace(sizes["XR1"], m=1)
letters = "D" + PATTERN + "D"
legs = [devices.resistor(cell, leg, i * PITCH, 0) for i in range(len(letters))]

# Lay out the tracks: VDD above the legs, the outputs below them
top = max(device.bbox.top for device in legs)
bottom = min(device.bbox.bottom for device in legs)
working = [device for device, letter in zip(legs, letters) if letter != "D"]
left, right = working[0].body.left - OVERHANG, working[-1].body.right + OVERHANG
track_y = {"VDD": top + TRACK_CLEAR, "OUT_P": bottom - TRACK_CLEAR, "OUT_N": bottom - TRACK_CLEAR - TRACK_PITCH}
tracks = {net: route.hwire(cell, "Metal3", left, right, y) for net, y in track_y.items()}

# Enclose the legs and tracks in a ptap ring on VSS
half = route.WIRE["Metal3"] // 2
inside = db.Box(legs[0].bbox.left - MARGIN, track_y["OUT_N"] - half - MARGIN,
                legs[-1].bbox.right + MARGIN, track_y["VDD"] + half + MARGIN)
ring = guard_ring(cell, inside, "p")

# Join each working leg: its upper end to VDD, its lower end to its output
for device, letter in zip(legs, letters):
    if letter == "D":
        continue
    lower, upper = (box for _, box in device.terminals)
    x = device.body.center().x
    for end, net in ((upper, "VDD"), (lower, sides[letter][1])):
        route.via(cell, x, end.center().y, "Metal1", "Metal2")
        route.vwire(cell, "Metal2", x, end.center().y, track_y[net])
        route.via(cell, x, track_y[net], "Metal2", "Metal3")

# Tie both ends of each dummy to the ring side next to it
for device in (legs[0], legs[-1]):
    reach = inside.left - um(0.3) if device is legs[0] else inside.right + um(0.3)
    for _, end in device.terminals:
        route.hwire(cell, "Metal1", reach, end.center().x, end.center().y, end.height())

# Label the ports
for net, track in tracks.items():
    cell.port(net, track)
cell.port("VSS", ring.pin("tap_left"))
cell.write(gds)
