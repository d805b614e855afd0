# Bias cell layout: ports, mirror rows and rings
import klayout.db as db
import pytest

from kinvec import tech
from kinvec.checks.structure import inspect
from kinvec.sizes import from_netlist
from kinvec.tech import um
from layout.bias import GROUPS
from tests.conftest import port_labels

# Gap between two rows in rings of their own, wider than any gap between fingers of one row
RING_APART = 2.5

PORTS = {"IBIAS": "Metal3", "VBG": "Metal3", "VBV": "Metal3", "VDD": "Metal1", "VSS": "Metal1"}


@pytest.fixture(scope="module")
def bias_gds(clean_build):
    return clean_build / "bias.gds"


def regions(path, *names):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    return [db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged() for name in names]


def test_ports_on_their_layers(bias_gds):
    found = port_labels(bias_gds)
    print(f"labels: {found}")
    assert found == {port: [metal] for port, metal in PORTS.items()}


def test_every_row_ends_in_dummies(bias_gds):
    # one row per group, keyed by polarity and finger height, in the order of GROUPS
    report = inspect(bias_gds)
    lines = {}
    for finger in report.detail:
        lines.setdefault((finger.polarity, finger.box.bottom, finger.box.height()), []).append(finger)

    # rows that stand side by side with their bottoms level lie in rings of their own, far apart
    rows = {}
    for key, fingers in lines.items():
        fingers.sort(key=lambda finger: finger.box.left)
        start = 0
        for k in range(1, len(fingers) + 1):
            if k == len(fingers) or fingers[k].box.left - fingers[k - 1].box.right > um(RING_APART):
                rows[(*key, fingers[start].box.left)] = fingers[start:k]
                start = k
    assert len(rows) == len(GROUPS)

    sizes = from_netlist(bias_gds.parent.parent / "netlist" / "bias.spice")
    wanted = sorted(sum(sizes[name].fingers for _, name, *_ in devices) for _, devices in GROUPS.values())
    working = []
    for key, fingers in rows.items():
        fingers.sort(key=lambda finger: finger.box.left)
        flags = [finger.dummy for finger in fingers]
        print(f"row {key}: {len(fingers)} fingers, dummies at {[k for k, flag in enumerate(flags) if flag]}")
        assert flags[0] and flags[-1]
        assert not any(flags[1:-1])
        working.append(len(fingers) - 2)
    assert sorted(working) == wanted


def test_one_ring_for_each_group(bias_gds):
    active, implant, well, poly = regions(bias_gds, "Activ", "pSD", "NWell", "GatPoly")
    ptap = ((active & implant) - well - poly).merged()
    ntap = ((active & well) - implant - poly).merged()
    p_rings = [polygon for polygon in ptap.each() if polygon.holes() == 1]
    n_rings = [polygon for polygon in ntap.each() if polygon.holes() == 1]
    print(f"{len(p_rings)} ptap rings, {len(n_rings)} ntap rings")
    assert len(n_rings) == sum(tap == "n" for tap, _ in GROUPS.values()) == 1
    assert len(p_rings) == sum(tap == "p" for tap, _ in GROUPS.values()) == 3
    assert inspect(bias_gds).rings == 4


def test_groups_draw_every_device_once(bias_gds):
    sizes = from_netlist(bias_gds.parent.parent / "netlist" / "bias.spice")
    drawn = [name for _, devices in GROUPS.values() for _, name, *_ in devices]
    print(f"drawn {sorted(drawn)}, netlist {sorted(sizes)}")
    assert sorted(drawn) == sorted(sizes)
