# VGA unit output admittance study deck
import pytest

from kinvec.spice import figures, run_deck
from tests.conftest import CASES, ROOT

DECK = ROOT / "benches" / "unit_admittance.sp"


def test_deck_against_known_network(tmp_path):
    print("the deck on 5 uS and 2.5 fF across the outputs, with 1 uS more while B is high")
    found = figures(run_deck(DECK, CASES / "unit_admittance_network.spice", tmp_path, "typical", 25))
    assert found["g_b_high_us"][0] == pytest.approx(6.0, rel=1e-3)
    assert found["g_b_low_us"][0] == pytest.approx(5.0, rel=1e-3)
    assert found["c_b_high_ff"][0] == pytest.approx(2.5, rel=1e-3)
    assert found["c_b_low_ff"][0] == pytest.approx(2.5, rel=1e-3)
    assert found["g_change_us"][0] == pytest.approx(1.0, rel=1e-3)
