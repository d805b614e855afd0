# MIM array example cell
from kinvec import Cell
from kinvec.devices import Size
from kinvec.primitives.mim_array import mim_array
from kinvec.sizes import from_netlist

# The PPF's map, top row first: A to D are C1 to C4
PATTERN = ["BDCA", "ACDB", "CABD", "DBAC"]
CAPACITORS = {"A": "XC1", "B": "XC2", "C": "XC3", "D": "XC4"}

sizes = from_netlist(netlist)  # noqa: F821 (set by klayout -rd)
cell = Cell("mim_array")

# Take the unit from the capacitors, which must be of one size, each of as many units as the map gives it
units = {role: sum(line.count(role) for line in PATTERN) for role in CAPACITORS}
first = sizes[CAPACITORS["A"]]
for role, name in CAPACITORS.items():
    size = sizes[name]
    if (size.model, size.w, size.l) != (first.model, first.w, first.l):
        raise ValueError(f"{name} is not of the size of {CAPACITORS['A']}")
    if size.m != units[role]:
        raise ValueError(f"{name} has m={size.m}, the map gives it {units[role]} units")
dummies = 2 * (len(PATTERN) + len(PATTERN[0])) + 4
if sizes["XCD"].m != dummies:
    raise ValueError(f"XCD has m={sizes['XCD'].m}, the dummy ring holds {dummies} units")
unit = Size(first.model, first.w, first.l)

# Place and route the array, I branch nets on the left and Q branch nets on the right.
# The bottom plates of A and C keep spines of their own, mirror images of those of B and D,
# and these two spines join the ring, which is VSS.
nets = {"A": ("TOP_A", "BOT_A"), "B": ("TOP_B", "BOT_B"), "C": ("TOP_C", "BOT_C"), "D": ("TOP_D", "BOT_D")}
sides = {"TOP_A": "left", "TOP_C": "left", "TOP_D": "right", "TOP_B": "right",
         "BOT_A": "top", "BOT_B": "top", "BOT_D": "bottom", "BOT_C": "bottom"}
array = mim_array(cell, unit, PATTERN, nets, sides, tied=("BOT_A", "BOT_C"))
for role, error in array.centroid_errors().items():
    print(f"mim_array: the centroid of {role} lies {error:.3f} um from the middle of the array")
for kind in ("rows", "columns"):
    for k, tracks in enumerate(array.tracks[kind]):
        print(f"mim_array: {kind[:-1]} {k} tracks {tracks}")

# Label the ports
for net in ("TOP_A", "TOP_B", "TOP_C", "TOP_D", "BOT_B", "BOT_D"):
    cell.port(net, array.pin(net))
cell.port("VSS", array.pin("tap_bottom"))
cell.write(gds)  # noqa: F821
