# MIM bank primitive: map and net checks, and the plates of the example cell read back
import pytest

from kinvec import Cell
from kinvec.devices import Size
from kinvec.primitives.mim_array import mim_bank
from kinvec.primitives.unit_array import parse_map
from tests.conftest import copy_project, make
from tests.plates import Plates

FILTER = ["BDCA", "ACDB", "CABD", "DBAC"]
NETS = {"A": ("VSS", "I_P"), "B": ("IN_P", "Q_P"), "C": ("VSS", "I_N"), "D": ("IN_N", "Q_N")}
ENDS = {"I_P": "top left", "Q_P": "top right", "I_N": "bottom left", "Q_N": "bottom right"}
UNIT = Size("cap_cmim", 4.14, 4.14)
LABELS = ["Metal1", "Metal5", "TopMetal1", "TopMetal2"]


def build(pattern, nets=NETS, ends=ENDS):
    """Call the primitive outside klayout, where a map and its nets are judged before anything is drawn."""
    return mim_bank(Cell("probe"), UNIT, pattern, nets, ends)


# One pair of units exchanged moves two centroids by half a pitch, across a row or along a column
@pytest.mark.parametrize("pattern", [["BDCA", "ACDB", "CABD", "DBCA"], ["ADCB", "ACDB", "CABD", "DBAC"],
                                     ["BDCA", "CCDB", "AABD", "DBAC"]], ids=["row end", "top row", "column"])
def test_off_centre_map_refused(pattern):
    with pytest.raises(ValueError, match="not common-centroid"):
        build(pattern)


def test_missing_corner_refused():
    ends = dict(ENDS, Q_N="top right")
    with pytest.raises(ValueError, match="one corner each"):
        build(FILTER, ends=ends)


def test_output_on_a_top_plate_refused():
    nets = dict(NETS, B=("I_P", "Q_P"))
    with pytest.raises(ValueError, match="top plates carry"):
        build(FILTER, nets=nets)


@pytest.fixture(scope="module")
def bank_gds(tmp_path_factory):
    folder = copy_project(tmp_path_factory.mktemp("bank"))
    make(folder, "layout", "CELLS=mim_array")
    return folder / "build" / "gds" / "mim_array.gds"


def plate_nets(path):
    """The unit cell's name and, for every placed unit, its centre and its (top plate, bottom plate) nets by port label."""
    plates = Plates(path, LABELS)
    cells = {plates.layout.cell(instance.cell_index).name for instance in plates.top.each_inst()}
    units = []
    for instance in plates.top.each_inst():
        centre = instance.bbox().center()
        units.append((centre, plates.at(centre)))
    return cells, units


def test_example_units_and_plates(bank_gds):
    cells, units = plate_nets(bank_gds)
    print(f"unit cells {sorted(cells)}, {len(units)} units")
    assert len(cells) == 1
    assert len(units) == 36

    # Place the map on the grid of unit centres, the dummy ring around it
    xs = sorted({centre.x for centre, _ in units})
    ys = sorted({centre.y for centre, _ in units})
    roles = parse_map(FILTER)
    for centre, plates in units:
        row, column = ys.index(centre.y) - 1, xs.index(centre.x) - 1
        role = roles.get((row, column))
        expected = NETS[role] if role else ("VSS", "VSS")
        print(f"row {row}, column {column}: top {plates[0]}, bottom {plates[1]}")
        assert plates == expected, f"the unit at row {row}, column {column} is {plates}, not {expected}"
