# Checks inside the PPF's branch generator: the sizes it accepts, its strips' dummies and its straps
import klayout.db as db
import pytest

from kinvec import Cell
from kinvec.devices import Size
from layout.ppf_branch import CLAMPS, SHUNTS, SWITCHES, draw_strip, leg_sizes, strap_to

NMOS = "sg13_lv_nmos"


def schematic_sizes(**changed):
    """The sizes of the PPF schematic's branch devices, as the netlist gives them."""
    sizes = {}
    for k in range(1, 5):
        for half in "AB":
            sizes[f"XR{k}{half}"] = Size("rppd", 1.0, 3.2, 1, 4)
        sizes[f"XCM{k}"] = Size("cap_cmim", 3.0, 3.0)
        for bit in range(3):
            sizes[f"XRL{k}{bit}"] = Size("rppd", 0.5, 5.4, 1, 2 ** bit)
            sizes[f"XM{k}{bit}"] = Size(NMOS, 6.0, 0.13, 1, 2 ** bit)
            sizes[f"XMH{k}{bit}"] = Size(NMOS, 2.0, 0.13, 1, 2 ** bit)
            sizes[f"XMG{k}{bit}"] = Size(NMOS, 1.0, 0.13, 1, 2)
            sizes[f"XRG{k}{bit}"] = Size("rhigh", 0.5, 10.0, 1, 1)
            sizes[f"XMC{k}{bit}"] = Size(NMOS, [0.2, 0.37, 0.74][bit], 0.13, 1, 1)
    sizes.update(changed)
    return sizes


def test_schematic_sizes_accepted():
    found = leg_sizes(schematic_sizes())
    print(f"  switch {found['switch']}, shunt {found['shunt']}, leg {found['leg']}")
    assert found["switch"] == Size(NMOS, 6.0, 0.13, 1, 1)
    assert found["leg"] == Size("rppd", 0.5, 5.4, 1, 1)
    assert [size.w for size in found["caps"]] == [0.2, 0.37, 0.74]


def every(prefix, make):
    """The devices PREFIX of every branch and bit, each sized by MAKE(bit)."""
    return {f"{prefix}{k}{bit}": make(bit) for k in range(1, 5) for bit in range(3)}


@pytest.mark.parametrize("changed, text", [
    ({"XRL32": Size("rppd", 0.5, 5.5, 1, 4)}, "differ in size"),
    ({f"XRL{k}2": Size("rppd", 0.5, 5.4, 1, 2) for k in range(1, 5)}, "must be 4 units"),
    (every("XM", lambda bit: Size(NMOS, 6.0, 0.13, 2, 2 ** bit)), "single nmos fingers"),
    ({"XR2B": Size("rppd", 1.0, 3.3, 1, 4)}, "differ in size"),
    ({f"XMG{k}0": Size(NMOS, 1.0, 0.13, 1, 1) for k in range(1, 5)}, "must be 2 units"),
], ids=["one branch's leg longer", "bit 2 leg of two units", "switches of two fingers", "R1 halves unequal",
        "one clamp finger"])
def test_sizes_refused(changed, text):
    # every branch and every bit must be drawable from one strip
    with pytest.raises(ValueError, match=text):
        leg_sizes(schematic_sizes(**changed))


def test_missing_compensation_device_fails():
    sizes = schematic_sizes()
    del sizes["XMC31"]
    with pytest.raises(KeyError):
        leg_sizes(sizes)


def active_count(cell):
    return db.Region(cell.cell.begin_shapes_rec(cell.layer("Activ"))).merged().count()


@pytest.mark.parametrize("pattern, islands", [(SWITCHES, 2), (SHUNTS, 1), (CLAMPS, 0)], ids=["switches", "shunts", "clamps"])
def test_strip_dummies(pattern, islands):
    # an end on VSS takes its dummy finger on that stripe, any other end a dummy island of its own
    cell = Cell("strip")
    strip = draw_strip(cell, Size(NMOS, 2.0, 0.13), *pattern, 0)
    working = len(pattern[1])
    print(f"  {len(strip.gates)} fingers, {active_count(cell)} active areas")
    assert active_count(cell) == 1 + islands
    assert len(strip.gates) == working + 2
    assert strip.gates[0] == strip.gates[-1] == "VSS"
    assert [net for net in strip.gates if net != "VSS"] == pattern[1]
    for net, flank in zip(strip.gates, strip.flanks):
        if net == "VSS":
            assert strip.stripes[flank[2]] == "VSS"


def via2_count(cell):
    return db.Region(cell.cell.begin_shapes_rec(cell.layer("Via2"))).count()


@pytest.mark.parametrize("step, vias", [(600, 1), (1000, 2)], ids=["close strap joins", "far strap lands"])
def test_strap_landing(step, vias):
    # a second strap onto one bus lands a via of its own only when it stands clear of the first
    cell = Cell("straps")
    landed = {}
    strap_to(cell, 0, 0, 3000, landed)
    strap_to(cell, step, 0, 3000, landed)
    print(f"  {via2_count(cell)} Via2 cuts, landed {landed}")
    assert via2_count(cell) == vias
