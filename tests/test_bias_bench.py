# Bias bench: the VGA unit's current against its replica
import pytest

from kinvec import spice
from kinvec.spice import SimulationError
from tests.conftest import ROOT
from tests.decks import cells

DECK = ROOT / "benches" / "bias.sp"
CELLS = ("bias", "vga_unit", "summing_load")

# The schematic's notes: the replica of one side of a unit carries 75 uA
REPLICA_UA = 75.0

# Device currents by name after the first operating point, which the schematic netlist allows
PROBES = """let m5_ua = 1e6 * @n.xbias.xm5.nsg13_lv_nmos[ids]
let m1_ua = 1e6 * (@n.xunit.xm1.nsg13_lv_nmos[ids] + @n.xunit.xm2.nsg13_lv_nmos[ids])
echo "m5_ua = $&m5_ua"
echo "m1_ua = $&m1_ua"
destroy all
"""


def probed_deck(folder):
    """The bench with the device probes after its first operating point."""
    text = DECK.read_text()
    first = text.index("destroy all\n")
    path = folder / "probed.sp"
    path.write_text(text[:first] + PROBES + text[first + len("destroy all\n"):])
    return path


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias")
    log = spice.run_deck(probed_deck(folder), cells(folder, *CELLS), folder / "run", "typical", 25)
    found = {name: values[0] for name, values in spice.figures(log).items()}
    print(f"typical, 25 C: {found}")
    return found


def test_replica_carries_its_75_ua(typical):
    print(f"replica {typical['replica_ua']:.2f} uA against {REPLICA_UA} uA in the schematic's notes")
    assert typical["replica_ua"] == pytest.approx(REPLICA_UA, rel=0.15)


def test_replica_current_against_its_device(typical):
    # the supply difference between the two operating points gives the replica's own current
    print(f"bench {typical['replica_ua']:.4f} uA, device M5 {typical['m5_ua']:.4f} uA")
    assert typical["replica_ua"] == pytest.approx(typical["m5_ua"], rel=1e-3)


def test_unit_current_against_its_devices(typical):
    print(f"bench {typical['unit_ua']:.4f} uA, input devices {typical['m1_ua']:.4f} uA")
    assert typical["unit_ua"] == pytest.approx(typical["m1_ua"], rel=1e-3)
    assert typical["unit_ratio"] == pytest.approx(typical["unit_ua"] / (2 * typical["replica_ua"]), rel=1e-4)


def test_missing_cell_fails(tmp_path):
    print("a run without the bias cell must fail")
    netlist = cells(tmp_path, *CELLS[1:])
    with pytest.raises(SimulationError):
        spice.run_deck(DECK, netlist, tmp_path / "run", "typical", 25)


@pytest.mark.parametrize("value", ["nan", "1.02x", "inf?"])
def test_garbled_ratio_fails(value):
    log = f"unit_ua = 165.4\nreplica_ua = 80.65\nunit_ratio = {value}\n"
    with pytest.raises(SimulationError):
        spice.figures(log)
