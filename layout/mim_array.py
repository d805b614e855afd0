# MIM bank example cell
from kinvec import Cell
from kinvec.devices import Size
from kinvec.primitives.mim_array import mim_bank
from kinvec.sizes import from_netlist

# The PPF's map, top row first: A to D are C1 to C4
PATTERN = ["BDCA", "ACDB", "CABD", "DBAC"]
CAPACITORS = {"A": "XC1", "B": "XC2", "C": "XC3", "D": "XC4"}

# Outputs on the bottom plates, one at each corner of the bank
NETS = {"A": ("VSS", "I_P"), "B": ("IN_P", "Q_P"), "C": ("VSS", "I_N"), "D": ("IN_N", "Q_N")}
ENDS = {"I_P": "top left", "Q_P": "top right", "I_N": "bottom left", "Q_N": "bottom right"}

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

# Place and route the bank
bank = mim_bank(cell, unit, PATTERN, NETS, ENDS)
for role, error in bank.centroid_errors().items():
    print(f"mim_array: the centroid of {role} lies {error:.3f} um from the middle of the bank")
for row, tracks in enumerate(bank.tracks["rows"]):
    print(f"mim_array: row {row} track lines from the top {tracks}")
print(f"mim_array: gap tracks from the bottom {bank.tracks['gaps']}")
print(f"mim_array: bank {bank.bbox.width() / 1000:.2f} x {bank.bbox.height() / 1000:.2f} um")

# Label the ports
for net in ("I_P", "I_N", "Q_P", "Q_N", "IN_P", "IN_N"):
    cell.port(net, bank.pin(net))
cell.port("VSS", bank.pin("tap_bottom"))
cell.write(gds)  # noqa: F821
