# MIM array probe
from kinvec import Cell
from kinvec.devices import Size
from kinvec.primitives.mim_array import mim_array

# Place the map given by klayout -rd, all top plates to the left and all bottom plates to the top
rows = pattern.split(",")  # noqa: F821 (set by klayout -rd)
roles = sorted(set("".join(rows)))
nets = {role: (f"TOP_{role}", f"BOT_{role}") for role in roles}
sides = {net: side for role in roles for net, side in ((f"TOP_{role}", "left"), (f"BOT_{role}", "top"))}
array = mim_array(Cell("probe"), Size("cap_cmim", 4.14, 4.14), rows, nets, sides)

# Report each role's centroid error
for role, error in array.centroid_errors().items():
    print(f"centroid {role} {error:.6f} um")
