# DAMP generator: the trim row's order, the sizes it accepts and the drawn cell read back
import klayout.db as db
import pytest

from kinvec import tech
from kinvec.devices import Size
from layout.damp_trim import BITS, RIGHT, check_order, order, sizes_of
from tests.conftest import port_labels

PMOS = "sg13_lv_pmos"
SWAP = {"P": "N", "N": "P"}


def test_row_mirrors_into_the_other_side():
    units = order()
    print(f"  {''.join(bit + side for bit, side in units)}")
    assert [(bit, SWAP[side]) for bit, side in reversed(units)] == units
    check_order(units)


def test_every_bit_has_its_units():
    units = order()
    for bit, (*_, count) in BITS.items():
        for side in "PN":
            assert units.count((bit, side)) == count


@pytest.mark.parametrize("change, text", [
    (lambda units: units[:-1] + [("1", "N")], "units, not"),
    (lambda units: units[2:] + units[:2], "off the middle"),
], ids=["one unit of the wrong bit", "row turned by two units"])
def test_bad_order_refused(change, text):
    with pytest.raises(ValueError, match=text):
        check_order(change(order()))


def trim_sizes(**changed):
    found = {}
    for prefix, resistor, _, count in BITS.values():
        for side in "PN":
            for unit in range(count):
                found[f"{prefix}{side}{unit}"] = Size(PMOS, 11.0, 0.13, 2, 1)
                found[f"{resistor}{side}{unit}"] = Size("rppd", 0.5, 9.0, 1, 1)
    found.update(changed)
    return found


def test_schematic_sizes_accepted():
    finger, leg = sizes_of(trim_sizes())
    assert finger == Size(PMOS, 5.5, 0.13)
    assert leg == Size("rppd", 0.5, 9.0)


@pytest.mark.parametrize("changed, text", [
    ({"XMT2N7": Size(PMOS, 11.0, 0.13, 2, 2)}, "one unit of two fingers"),
    ({"XRT1P0": Size("rppd", 0.5, 9.5, 1, 1)}, "differ in size"),
    ({"XMT0P2": Size(PMOS, 11.0, 0.13, 2, 1), "XRT0P2": Size("rppd", 0.5, 9.0, 1, 1)}, "more than 2 units"),
], ids=["a unit of two", "one leg longer", "a third unit of bit 0"])
def test_sizes_refused(changed, text):
    with pytest.raises(ValueError, match=text):
        sizes_of(trim_sizes(**changed))


@pytest.fixture(scope="module")
def damp_gds(clean_build):
    return clean_build / "damp.gds"


def test_ports(damp_gds):
    found = port_labels(damp_gds)
    print(f"  ports {found}")
    layers = {"IN_P": "Metal5", "IN_N": "Metal5", "OUT_P": "Metal3", "OUT_N": "Metal3", "VBG": "Metal3",
              "VNB": "Metal3", "HALF": "Metal3", "TRIM0": "Metal3", "TRIM1": "Metal3", "TRIM2": "Metal3",
              "VDD": "Metal1", "VSS": "Metal1"}
    assert found == {port: [layer] for port, layer in layers.items()}


def test_fingers_within_budget(damp_gds):
    layout = db.Layout()
    layout.read(str(damp_gds))
    top = layout.top_cells()[0]
    activ = db.Region(top.begin_shapes_rec(layout.find_layer(*tech.LAYERS["Activ"])))
    poly = db.Region(top.begin_shapes_rec(layout.find_layer(*tech.LAYERS["GatPoly"])))
    fingers = (activ & poly).merged().count()
    print(f"  {fingers} fingers")
    assert fingers <= 200
