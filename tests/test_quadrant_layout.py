# Quadrant switch generator: the finger order, the sizes it accepts and the drawn cell read back
import klayout.db as db
import pytest

from kinvec import tech
from kinvec.devices import Size
from layout.quadrant_switch import DEVICES, ISLANDS, check_centroids, draw, stripes_of
from tests.conftest import port_labels

PMOS = "sg13_lv_pmos"
SWAP_PN = {"IN_P": "IN_N", "IN_N": "IN_P", "OUT_P": "OUT_N", "OUT_N": "OUT_P"}
SWAP_STATE = {"OUT_P": "OUT_N", "OUT_N": "OUT_P", "SIGN": "SIGN_N", "SIGN_N": "SIGN"}


def test_islands_share_every_stripe():
    first, second = (stripes_of(island) for island in ISLANDS)
    print(f"  left {first[0]}\n  right {second[0]}")
    assert first[0] == ["OUT_P", "IN_P", "OUT_N", "IN_P", "OUT_P", "IN_N", "OUT_N", "IN_N", "OUT_P"]
    assert len(first[0]) == len(first[1]) + 1


def test_right_island_is_the_left_with_p_and_n_exchanged():
    first, second = (stripes_of(island) for island in ISLANDS)
    assert [SWAP_PN.get(net, net) for net in first[0]] == second[0]
    assert first[1] == second[1]


def test_row_mirrors_into_the_other_state():
    # mirrored about its middle, the row is itself with the straight and crossed pairs exchanged
    first, second = (stripes_of(island) for island in ISLANDS)
    stripes, gates = first[0] + second[0], first[1] + second[1]
    assert [SWAP_STATE.get(net, net) for net in reversed(stripes)] == stripes
    assert [SWAP_STATE[net] for net in reversed(gates)] == gates


def test_off_centre_order_refused():
    with pytest.raises(ValueError, match="centroid"):
        check_centroids(("ACCADBBD", "BDDBCACA"))


def test_order_without_shared_stripe_refused():
    # A (IN_P, OUT_P) then B (IN_N, OUT_N) share no net
    with pytest.raises(ValueError, match="shares no stripe"):
        stripes_of("AB")


def sizes(**changed):
    found = {name: Size(PMOS, 4.0, 0.13, 1, 4) for name, *_ in DEVICES.values()}
    found.update(changed)
    return found


@pytest.mark.parametrize("changed, text", [
    ({"XM3": Size(PMOS, 4.0, 0.13, 1, 3)}, "must be 4 units"),
    ({"XM4": Size(PMOS, 3.0, 0.13, 1, 4)}, "differs from XM1"),
    ({"XM1": Size(PMOS, 4.0, 0.13, 4, 4)}, "single pmos fingers"),
    ({"XM1": Size("sg13_lv_nmos", 4.0, 0.13, 1, 4)}, "single pmos fingers"),
], ids=["three units", "narrower crossed device", "four fingers a unit", "nmos"])
def test_sizes_refused(changed, text):
    with pytest.raises(ValueError, match=text):
        draw(None, sizes(**changed))


@pytest.fixture(scope="module")
def switch_gds(clean_build):
    layout = db.Layout()
    layout.read(str(clean_build / "quadrant_switch.gds"))
    return layout


def test_ports(clean_build):
    found = port_labels(clean_build / "quadrant_switch.gds")
    print(f"  ports {found}")
    assert found == {"IN_P": ["Metal3"], "IN_N": ["Metal3"], "OUT_P": ["Metal3"], "OUT_N": ["Metal3"],
                     "SIGN": ["Metal2"], "SIGN_N": ["Metal2"], "VDD": ["Metal1"]}


def test_fingers_and_area(switch_gds):
    top = switch_gds.top_cells()[0]
    layer = switch_gds.find_layer(*tech.LAYERS["Activ"])
    poly = switch_gds.find_layer(*tech.LAYERS["GatPoly"])
    channels = (db.Region(top.begin_shapes_rec(layer)) & db.Region(top.begin_shapes_rec(poly))).merged()
    area = top.bbox().width() * top.bbox().height() * switch_gds.dbu ** 2
    print(f"  {channels.count()} fingers, {area:.1f} um2")
    assert channels.count() == 20
    assert area < 3000


def test_active_is_mirror_symmetric(switch_gds):
    # the diffusion of the straight and crossed pairs stands mirror-imaged about the row's middle
    top = switch_gds.top_cells()[0]
    activ = db.Region(top.begin_shapes_rec(switch_gds.find_layer(*tech.LAYERS["Activ"]))).merged()
    poly = db.Region(top.begin_shapes_rec(switch_gds.find_layer(*tech.LAYERS["GatPoly"])))
    strip = activ.interacting(poly)
    box = strip.bbox()
    mirror = db.Trans(db.Trans.M90, db.Vector(box.left + box.right, 0))
    assert (strip ^ strip.transformed(mirror)).is_empty()
