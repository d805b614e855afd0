# MIM array primitive: map checks, centroids and the example cell's plates
import os
import subprocess

import klayout.db as db
import pytest

from kinvec import Cell, tech
from kinvec.devices import Size
from kinvec.primitives.mim_array import check_centroids, mim_array, mirror_roles
from kinvec.primitives.unit_array import parse_map
from tests.conftest import CASES, ROOT
from tests.plates import Plates

FILTER = ["BDCA", "ACDB", "CABD", "DBAC"]
UNIT_AREA = 4.14 * 4.14


def build(pattern):
    """Call the primitive outside klayout, where a map is judged before any PCell is asked for."""
    roles = sorted(set("".join(pattern)))
    nets = {role: (f"TOP_{role}", f"BOT_{role}") for role in roles}
    sides = {net: "left" for pair in nets.values() for net in pair}
    return mim_array(Cell("probe"), Size("cap_cmim", 4.14, 4.14), pattern, nets, sides)


def probe(pattern, folder):
    """Place PATTERN in klayout, with the kit's PCells, and read each role's centroid error in um."""
    environment = dict(os.environ, KINVEC_KIT=tech.KIT, KLAYOUT_PYTHONPATH=str(ROOT),
                       KLAYOUT_PATH=os.path.join(tech.check_kit(), "libs.tech", "klayout"))
    command = ["klayout", "-zz", "-r", str(CASES / "mim_array_probe.py"), "-rd", "pattern=" + ",".join(pattern)]
    print("running " + " ".join(command))
    result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    return {line.split()[1]: float(line.split()[2]) for line in result.stdout.splitlines() if line.startswith("centroid ")}


def test_filter_centroids_on_the_middle(tmp_path):
    errors = probe(FILTER, tmp_path)
    assert sorted(errors) == ["A", "B", "C", "D"]
    for role, error in errors.items():
        assert error <= 0.001, f"{role} lies {error} um off the middle"


def test_filter_map_mirrors():
    roles = parse_map(FILTER)
    check_centroids(roles, 4, 4)
    assert mirror_roles(roles, 4, 4, "v") == {"A": "B", "B": "A", "C": "D", "D": "C"}
    assert mirror_roles(roles, 4, 4, "h") == {"A": "C", "C": "A", "B": "D", "D": "B"}
    assert mirror_roles(parse_map(["AB", "BA", "AB"]), 3, 2, "h") == {"A": "A", "B": "B"}
    assert mirror_roles(parse_map(["AAB", "ABB"]), 2, 3, "v") is None


# One pair of units exchanged moves two centroids by half a pitch, across a row or along a column
@pytest.mark.parametrize("pattern", [["BDCA", "ACDB", "CABD", "DBCA"], ["BDCA", "ACDB", "CABD", "BDAC"],
                                     ["ADCB", "ACDB", "CABD", "DBAC"], ["BDCA", "CCDB", "AABD", "DBAC"]],
                         ids=["row end", "row start", "top row", "column"])
def test_off_centre_map_refused(pattern):
    with pytest.raises(ValueError, match="not common-centroid"):
        build(pattern)


@pytest.mark.parametrize("pattern", [[], [""], ["BDCA", "ACD"], ["AB", "B."]], ids=["empty", "blank row", "ragged", "dummy mark"])
def test_garbled_map_refused(pattern):
    with pytest.raises(ValueError):
        build(pattern)


# Top plates reach their spines on row tracks and bottom plates on column tracks
@pytest.mark.parametrize("net, side, message", [("BOT_A", "left", "BOT_A needs a top or bottom spine"),
                                                ("TOP_A", "top", "TOP_A needs a left or right spine")])
def test_spine_on_the_wrong_side_refused(net, side, message):
    nets = {role: (f"TOP_{role}", f"BOT_{role}") for role in "ABCD"}
    sides = {name: "left" if name.startswith("TOP") else "top" for pair in nets.values() for name in pair}
    sides[net] = side
    with pytest.raises(ValueError, match=message):
        mim_array(Cell("probe"), Size("cap_cmim", 4.14, 4.14), FILTER, nets, sides)


def plate_areas(path):
    """MIM area in um2 by the (top plate, bottom plate) nets that the port labels name."""
    plates = Plates(path, ("Metal1", "Metal4", "Metal5", "TopMetal1", "TopMetal2"))

    # Sum the MIM area under each pair of plate nets
    areas = {}
    mim = db.Region(plates.top.begin_shapes_rec(plates.layout.layer(*tech.LAYERS["MIM"]))).merged()
    for polygon in mim.each():
        pair = plates.at(polygon.bbox().center())
        areas[pair] = areas.get(pair, 0.0) + polygon.area() * plates.layout.dbu ** 2
    return areas


def test_example_plates_equal_per_capacitor(clean_build):
    areas = plate_areas(clean_build / "mim_array.gds")
    for plates, area in sorted(areas.items()):
        print(f"top {plates[0]}, bottom {plates[1]}: {area:.3f} um2")
    expected = {("VSS", "I_P"): 4, ("IN_P", "Q_P"): 4, ("VSS", "I_N"): 4, ("IN_N", "Q_N"): 4, ("VSS", "VSS"): 20}
    assert sorted(areas) == sorted(expected)
    for plates, units in expected.items():
        assert areas[plates] == pytest.approx(units * UNIT_AREA, abs=1e-6)
