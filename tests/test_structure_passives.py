# Structure check on resistor rows and MIM arrays
import os
import subprocess
import sys

import pytest

from kinvec import tech
from kinvec.checks.structure import StructureError, check, inspect
from tests.cases.structure_cases import Sketch
from tests.conftest import CASES, ROOT


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Draw every case of tests/cases/passive_cases.py with the kit's PCells, in one KLayout run."""
    folder = tmp_path_factory.mktemp("passives")
    kit = os.path.join(os.environ["PDK_ROOT"], tech.KIT)
    environment = dict(
        os.environ,
        KINVEC_KIT=tech.KIT,
        KLAYOUT_PATH=os.path.join(kit, "libs.tech", "klayout"),
        KLAYOUT_PYTHONPATH=str(ROOT),
    )
    command = ["klayout", "-zz", "-r", str(CASES / "passive_cases.py"), "-rd", f"folder={folder}"]
    print("running " + " ".join(command))
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    print(result.stdout[-2000:], result.stderr[-2000:])
    assert result.returncode == 0, "KLayout could not draw the passive cases"
    return folder


def run(drawn, name):
    path = drawn / f"{name}.gds"
    print(f"checking {name}")
    report = inspect(path)
    for miss in report.misses:
        print(f"  {miss}")
    return report


def texts(report):
    return [miss.text for miss in report.misses]


# resistor rows
@pytest.mark.parametrize("name", ["res_good", "res_good_rhigh"])
def test_clean_resistor_row(drawn, name):
    report = run(drawn, name)
    assert report.misses == []
    assert (report.fingers, report.legs, report.mims, report.rings) == (0, 6, 0, 1)
    dummies = [leg.dummy for leg in sorted(report.resistors, key=lambda leg: leg.box.left)]
    assert dummies == [True, False, False, False, False, True]


def test_leg_ends_are_two_nets(drawn):
    report = run(drawn, "res_good")
    for leg in report.resistors:
        if not leg.dummy:
            assert len(set(leg.nets)) == 2, "the two ends of a working leg came out as one net"


@pytest.mark.parametrize("name, end", [("res_no_left_dummy", "left"), ("res_no_right_dummy", "right")])
def test_missing_end_leg(drawn, name, end):
    report = run(drawn, name)
    assert [miss.kind for miss in report.misses] == ["resistor"]
    assert f"no dummy at its {end} end" in report.misses[0].text
    legs = sorted(report.resistors, key=lambda leg: leg.box.left)
    x = (legs[0] if end == "left" else legs[-1]).box.center().x * tech.DBU
    assert report.misses[0].x == pytest.approx(x)


def test_rotated_resistor_row(drawn):
    report = run(drawn, "res_rotated_bare")
    assert [miss.kind for miss in report.misses] == ["resistor"]
    assert "no dummy at its top end" in report.misses[0].text
    assert all(leg.orientation == "horizontal" for leg in report.resistors)


@pytest.mark.parametrize("side, end", [("left", "top"), ("right", "bottom")])
def test_floating_dummy_leg(drawn, side, end):
    report = run(drawn, f"res_{side}_dummy_floating")
    assert [miss.kind for miss in report.misses] == ["resistor", "resistor"]
    floating = [miss for miss in report.misses if "floats" in miss.text]
    assert len(floating) == 1 and f"floats at its {end} end" in floating[0].text
    assert any(f"no dummy at its {side} end" in text for text in texts(report))
    xs = [leg.box.center().x * tech.DBU for leg in report.resistors]
    assert floating[0].x == pytest.approx(min(xs) if side == "left" else max(xs))


def test_legs_at_chain_gap_form_one_group(drawn):
    print("two legs 3 um apart form one matched group, 3.005 um apart two single legs")
    report = run(drawn, "res_gap_at_limit")
    assert sorted(text.split(" end")[0].split()[-1] for text in texts(report)) == ["left", "right"]
    assert run(drawn, "res_gap_past_limit").misses == []


# MIM arrays
def test_clean_mim_array(drawn):
    report = run(drawn, "mim_good")
    assert report.misses == []
    assert (report.fingers, report.legs, report.mims, report.arrays) == (0, 0, 9, 1)


def test_mim_ring_unit_removed(drawn):
    report = run(drawn, "mim_edge_missing")
    assert [miss.kind for miss in report.misses] == ["array"]
    assert "column 1, row 1 has no neighbour unit on its left side" in report.misses[0].text


def test_mim_dummy_floating(drawn):
    report = run(drawn, "mim_dummy_floating")
    assert [miss.kind for miss in report.misses] == ["array"]
    assert "column 2, row 0 is a dummy that is not tied off" in report.misses[0].text


def centre_unit(report):
    middle = sorted(report.capacitors, key=lambda mim: (mim.box.center().y, mim.box.center().x))[4]
    print(f"centre unit: top plate net {middle.top}, bottom plate net {middle.bottom}")
    return middle


def test_mim_plates_on_one_net(drawn):
    print("a TopVia1 beside the MIM joins the top plate to Metal5; the unit stays active")
    report = run(drawn, "mim_shorted_centre")
    assert report.misses == []
    middle = centre_unit(report)
    assert middle.top == middle.bottom


def test_top_via_over_mim_is_no_short(drawn):
    print("TopVia1 over the MIM lands on the top plate, so the two plates stay two nets")
    report = run(drawn, "mim_over_plate")
    assert report.misses == []
    middle = centre_unit(report)
    assert middle.top != middle.bottom
    dummies = [mim for mim in report.capacitors if mim is not middle]
    assert all(mim.top == mim.bottom for mim in dummies)


def test_cli_counts_passives(drawn):
    command = [sys.executable, "-m", "kinvec.checks.structure", str(drawn / "res_good.gds"), str(drawn / "mim_good.gds")]
    result = subprocess.run(command, cwd=ROOT, env=dict(os.environ, PYTHONPATH=str(ROOT)), capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert "res_good: pass, 0 fingers, 1 rings, 6 resistor legs, 0 MIM units" in result.stdout
    assert "mim_good: pass, 0 fingers, 1 rings, 0 resistor legs, 9 MIM units, 1 unit arrays" in result.stdout


# markers and unreadable input
def test_marker_alone_is_no_leg(tmp_path):
    sketch = Sketch("marker_only")
    sketch.rect("PolyRes", 0, 0, 0.5, 2.0)
    sketch.rect("Metal1", 0, -0.4, 0.5, -0.1)
    path = sketch.write(tmp_path, "marker_only")
    print("a PolyRes box with no poly at its ends is no resistor, so the layout holds no device")
    with pytest.raises(StructureError, match="marker_only.gds"):
        check(path)


def test_bare_leg_floats(tmp_path):
    sketch = Sketch("bare_leg")
    sketch.rect("PolyRes", 0, 0, 0.5, 2.0)
    sketch.rect("GatPoly", 0, -0.43, 0.5, 0.0)
    sketch.rect("GatPoly", 0, 2.0, 0.5, 2.43)
    path = sketch.write(tmp_path, "bare_leg")
    report = inspect(path)
    for miss in report.misses:
        print(f"  {miss}")
    assert report.legs == 1
    assert sorted(miss.text.split(" end")[0].split()[-1] for miss in report.misses) == ["bottom", "top"]


def test_poly_under_body_keeps_two_ends(tmp_path):
    sketch = Sketch("poly_through")
    sketch.rect("PolyRes", 0, 0, 0.5, 2.0)
    sketch.rect("GatPoly", 0, -0.43, 0.5, 2.43)
    for y in (-0.28, 2.28):
        sketch.square("Cont", 0.25, y, 0.16)
        sketch.rect("Metal1", 0.02, y - 0.15, 0.48, y + 0.15)
    path = sketch.write(tmp_path, "poly_through")
    print("GatPoly drawn from end to end under the body still gives a leg with two ends on two nets")
    report = inspect(path)
    assert report.legs == 1
    leg = report.resistors[0]
    print(f"  end nets {leg.nets}")
    assert len(leg.ends) == 2 and leg.nets[0] != leg.nets[1]


def test_garbled_passive_case_fails(drawn, tmp_path):
    path = tmp_path / "mim_good.gds"
    path.write_bytes((drawn / "mim_good.gds").read_bytes()[:-700])
    print(f"expecting StructureError from a cut copy of {path.name}")
    with pytest.raises(StructureError, match="mim_good.gds"):
        check(path)


# A leg end that reaches its port only on TopMetal2, as the PPF's bias resistors reach the bank's input spines
def stacked_leg(folder, name, top_via2):
    sketch = Sketch(name)
    sketch.rect("PolyRes", 0, 0, 0.5, 2.0)
    sketch.rect("GatPoly", 0, -0.43, 0.5, 0.0)
    sketch.rect("GatPoly", 0, 2.0, 0.5, 2.43)
    for y in (-0.28, 2.28):
        sketch.square("Cont", 0.25, y, 0.16)
        sketch.rect("Metal1", 0.02, y - 0.15, 0.48, y + 0.15)
    sketch.label("Metal1", 0.25, -0.28, "A")
    for metal in ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
        sketch.square(metal, 0.25, 2.28, 0.46)
    for via in ("Via1", "Via2", "Via3", "Via4", "TopVia1"):
        sketch.square(via, 0.25, 2.28, 0.19)
    if top_via2:
        sketch.square("TopVia2", 0.25, 2.28, 0.19)
    sketch.rect("TopMetal2", -1.0, 1.5, 6.0, 3.0)
    sketch.label("TopMetal2", 5.0, 2.28, "B")
    return inspect(sketch.write(folder, name))


def test_leg_reaches_port_on_topmetal2(tmp_path):
    report = stacked_leg(tmp_path, "leg_topmetal2", top_via2=True)
    for miss in report.misses:
        print(f"  {miss}")
    assert report.legs == 1
    assert report.misses == []


def test_leg_without_top_via2_floats(tmp_path):
    report = stacked_leg(tmp_path, "leg_no_top_via2", top_via2=False)
    for miss in report.misses:
        print(f"  {miss}")
    assert [miss.text.split(" end")[0].split()[-1] for miss in report.misses] == ["top"]
