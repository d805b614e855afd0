# Corner runner for studies outside signoff
import pytest

from kinvec import spice
from kinvec.spice import SimulationError
from tests.conftest import CASES


def test_figures_are_collected():
    print("two values of one figure and one of another")
    log = "Circuit: divider\nidd_ma = 7.1\nnoise line\nidd_ma = 7.3\ncentre_low_ghz = 4.32\n"
    assert spice.figures(log) == {"idd_ma": [7.1, 7.3], "centre_low_ghz": [4.32]}


@pytest.mark.parametrize("line", ["idd_ma = seven", "idd_ma = nan"])
def test_garbled_figure_fails(line):
    with pytest.raises(SimulationError):
        spice.figures(f"idd_ma = 7.1\n{line}\n")


def test_header_names_the_corner_models():
    slow = spice.header("slow", 125)
    assert "mos_ss" in slow and "res_wcs" in slow and "cap_wcs" in slow
    assert ".temp 125" in slow and ".param vdd=1.08" in slow
    assert "mos_sf" in spice.header("sf", -40)


def test_unknown_corner_fails():
    with pytest.raises(SimulationError, match="unknown corner"):
        spice.header("slowest", 25)


def test_missing_kit_fails():
    with pytest.raises(SimulationError, match="nokit"):
        spice.header("typical", 25, kit="nokit")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SimulationError, match="no such file"):
        spice.run_deck(CASES / "divider.sp", tmp_path / "none.spice", tmp_path / "run", "typical", 25)


@pytest.mark.parametrize("corner, vdd", [("typical", 1.2), ("fast", 1.32), ("slow", 1.08)])
def test_divider_against_hand_value(tmp_path, corner, vdd):
    print(f"an rppd divider of two equal resistors gives vdd / 2 = {vdd / 2} V at {corner}")
    log = spice.run_deck(CASES / "divider.sp", CASES / "divider_cells.spice", tmp_path, corner, 25)
    assert spice.figures(log)["v_mid"] == [pytest.approx(vdd / 2, rel=1e-4)]


def test_ngspice_error_fails(tmp_path):
    print("a deck that asks for an unknown vector must fail")
    with pytest.raises(SimulationError):
        spice.run_deck(CASES / "divider_error.sp", CASES / "divider_cells.spice", tmp_path, "typical", 25)
