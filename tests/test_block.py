# Bias and supply of the block on its schematic netlist
import pytest

from kinvec.spice import figures, run_deck
from tests.conftest import ROOT

NETLIST = ROOT / "build" / "netlist" / "phase_shifter.spice"
DECK = ROOT / "benches" / "unit_current.sp"
POINTS = [("typical", 25), ("slow", -40), ("slow", 125), ("fast", -40), ("fast", 125)]


@pytest.fixture(scope="module")
def operating_points(tmp_path_factory):
    assert NETLIST.is_file(), f"{NETLIST} is missing; run make netlist first"
    found = {}
    for corner, temp in POINTS:
        folder = tmp_path_factory.mktemp(f"{corner}_{temp}")
        found[corner, temp] = {name: values[0] for name, values in figures(run_deck(DECK, NETLIST, folder, corner, temp)).items()}
        print(corner, temp, found[corner, temp])
    return found


# Listed miss: since the unit's devices are single 4 um fingers (and the replica's with them), the unit
# draws 1.158 times its replica's current at fast, 125 C (1.132 with four fingers of 1 um). The
# replica's switch drains into VBV, lower than the unit's output, so the replica's input device sees
# less drain voltage; the bias cell's redesign is open.
MIRROR_POINTS = [pytest.param(point, marks=pytest.mark.xfail(strict=True, reason="unit draws 1.158 times its replica at fast, 125 C"))
                 if point == ("fast", 125) else point for point in POINTS]


@pytest.mark.parametrize("point", MIRROR_POINTS)
def test_unit_follows_its_mirror(operating_points, point):
    print("a VGA unit draws its replica's current, within 15 %")
    assert 0.85 <= operating_points[point]["unit_ratio"] <= 1.15


@pytest.mark.parametrize("point", POINTS)
def test_dummy_tree_draws_the_unit_current(operating_points, point):
    values = operating_points[point]
    assert values["dummy_unit_ua"] == pytest.approx(values["unit_ua"], rel=1e-3)


@pytest.mark.parametrize("point", POINTS)
def test_off_unit_draws_nothing(operating_points, point):
    assert operating_points[point]["off_unit_ua"] < 0.1


@pytest.mark.parametrize("point", [("slow", -40), ("slow", 125)])
def test_switch_channel_at_slow(operating_points, point):
    print("the quadrant switch channels sit at 0.7 V or more at the slow corner")
    assert operating_points[point]["damp_cm"] >= 0.7


@pytest.mark.parametrize("point", POINTS)
def test_supply_against_hand_sum(operating_points, point):
    values = operating_points[point]
    # 30 active units, two DAMP tails, and the bias branches of 50, 75 and 125 uA
    hand = 30 * values["unit_ua"] / 1e3 + 2 * values["tail_ma"] + 0.25
    print(f"{point}: simulated {values['idd_ma']:.3f} mA, hand sum {hand:.3f} mA")
    assert values["idd_ma"] == pytest.approx(hand, rel=0.03)
