# Unit arrays in the structure check
import pytest

from kinvec.checks.structure import check, inspect, lattice
from tests.cases import array_cases as cases


def run(builder, folder):
    path = builder(folder)
    print(f"checking {path.name}")
    report = inspect(path)
    for miss in report.misses:
        print(f"  {miss}")
    return report


# grid reading

@pytest.mark.parametrize("values", [[0, 100, 200], [200, 0, 100], [200, 100, 0]])
def test_lattice_any_order(values):
    assert lattice(values, 100) == {0: 0, 100: 1, 200: 2}


def test_lattice_smallest_spacing_both_orders():
    print("a grid of 100 with a place left out keeps its pitch")
    assert lattice([0, 100, 300], 100) == {0: 0, 100: 1, 300: 3}
    assert lattice([300, 100, 0], 100) == {0: 0, 100: 1, 300: 3}


def test_lattice_needs_three_places():
    assert lattice([0, 100], 100) is None
    assert lattice([0, 100, 100, 0], 100) is None
    assert lattice([0, 100, 200], 100) is not None


def test_lattice_place_closer_than_half_a_unit():
    print("a unit moved 40 off its place on a grid of 100 is off the grid, not a grid of 40")
    assert lattice([0, 100, 200, 240], 100) == {}
    assert lattice([240, 200, 100, 0], 100) == {}
    assert lattice([0, 100, 200, 260], 100) == {}
    assert lattice([0, 50, 100], 100) == {0: 0, 50: 1, 100: 2}


def test_lattice_one_grid_step_off():
    print("one database unit off the grid is still on it, two are not")
    assert lattice([0, 100, 201], 100) == {0: 0, 100: 1, 201: 2}
    assert lattice([0, 100, 202], 100) == {}
    assert lattice([202, 100, 0], 100) == {}


# synthetic arrays

@pytest.mark.parametrize("builder, arrays", [(cases.good, 1), (cases.wide, 1), (cases.two_rows, 0)])
def test_clean_arrays_pass(builder, arrays, tmp_path):
    report = run(builder, tmp_path)
    assert report.misses == []
    assert report.arrays == arrays


@pytest.mark.parametrize("builder, side", [
    (cases.corner_missing, "at its upper right corner"),
    (cases.edge_missing, "on its left side"),
])
def test_missing_neighbour(builder, side, tmp_path):
    report = run(builder, tmp_path)
    assert [miss.kind for miss in report.misses] == ["array"]
    assert side in report.misses[0].text
    assert "column 1, row 1" in report.misses[0].text


@pytest.mark.parametrize("builder, place", [(cases.loose_dummy, "column 2, row 0"), (cases.signal_dummy, "column 0, row 2")])
def test_dummy_not_tied(builder, place, tmp_path):
    misses = check(builder(tmp_path))
    for miss in misses:
        print(f"  {miss}")
    assert len(misses) == 1
    assert place in misses[0].text and "not tied off" in misses[0].text


def test_unit_off_the_grid(tmp_path):
    misses = check(cases.shifted_unit(tmp_path))
    for miss in misses:
        print(f"  {miss}")
    assert [miss.kind for miss in misses] == ["array"]
    assert "do not sit on one grid" in misses[0].text
