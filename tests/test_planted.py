# Planted structure faults on the built cells
import pytest

from kinvec.checks.structure import check
from tests.conftest import apply_patch, copy_project, make


def build_cell(folder, patch, name):
    copy_project(folder)
    apply_patch(folder, patch)
    make(folder, "layout", f"CELLS={name}")
    return folder / "build" / "gds" / f"{name}.gds"


def build_vga_unit(folder, patch):
    return build_cell(folder, patch, "vga_unit")


def test_clean_cells_pass(clean_build):
    for name in ("guard_ring", "diffpair", "vga_unit", "unit_array", "resistor_quad", "mim_array", "ppf", "vga"):
        print(f"checking the clean {name}")
        assert check(clean_build / f"{name}.gds") == []


# The unit is one strip of eight fingers with a dummy finger at each end, in one ring
@pytest.mark.parametrize("patch, fingers", [("ring_removed.patch", 10), ("ring_gap.patch", 10)])
def test_ring_faults(tmp_path, patch, fingers):
    misses = check(build_vga_unit(tmp_path, patch))
    rings = [miss for miss in misses if miss.kind == "ring"]
    print(f"{patch}: {len(rings)} ring misses")
    assert len(rings) == fingers


# The diffpair primitive's end dummies, on the diffpair cell, the one cell drawn from it alone: one row
@pytest.mark.parametrize("patch, end", [("left_dummy_removed.patch", "left"), ("right_dummy_removed.patch", "right")])
def test_dummy_faults(tmp_path, patch, end):
    misses = check(build_cell(tmp_path, patch, "diffpair"))
    for miss in misses:
        print(f"  {miss}")
    assert [miss.kind for miss in misses] == ["dummy"]
    assert all(f"{end} end" in miss.text for miss in misses)


def test_make_check_fails_on_planted_copy(tmp_path):
    copy_project(tmp_path)
    apply_patch(tmp_path, "left_dummy_removed.patch")
    result = make(tmp_path, "check", "CELLS=diffpair", check=False)
    print(result.stdout[-1500:])
    assert result.returncode != 0
    assert "no dummy at its left end" in result.stdout


# The unit-array primitive's dummy ring, on the example array and on the VGA, whose unit ties its own dummies
@pytest.mark.parametrize("name", ["unit_array", "vga"])
@pytest.mark.parametrize("patch, text", [
    ("array_edge_dummy_removed.patch", "column 1, row 1 has no neighbour unit on its left side"),
    ("array_corner_dummy_removed.patch", "column 1, row 1 has no neighbour unit at its lower left corner"),
    ("array_dummy_floating.patch", "column 1, row 0 is a dummy that is not tied off"),
])
def test_array_faults(tmp_path, name, patch, text):
    misses = check(build_cell(tmp_path, patch, name))
    for miss in misses:
        print(f"  {miss}")
    # In the VGA a row of units is one strip, which a missing end unit also leaves without its end dummy
    kinds = {"array"} if name == "unit_array" else {"array", "dummy"}
    assert misses and all(miss.kind in kinds for miss in misses)
    assert any(text in miss.text for miss in misses)


@pytest.mark.parametrize("patch, text", [
    ("quad_dummy_removed.patch", "no dummy at its left end"),
    ("quad_dummy_floating.patch", "floats at its"),
])
def test_resistor_quad_faults(tmp_path, patch, text):
    misses = check(build_cell(tmp_path, patch, "resistor_quad"))
    for miss in misses:
        print(f"  {miss}")
    assert misses and all(miss.kind == "resistor" for miss in misses)
    assert any(text in miss.text for miss in misses)


# The MIM bank's ring on the PPF, which places its capacitors with it, and on the example cell
@pytest.mark.parametrize("patch, name", [("mim_bank_ring_unit_removed.patch", "ppf"), ("mim_bank_ring_unit_removed.patch", "mim_array")])
def test_mim_ring_unit_removed(tmp_path, patch, name):
    misses = check(build_cell(tmp_path, patch, name))
    for miss in misses:
        print(f"  {miss}")
    assert misses and all(miss.kind == "array" for miss in misses)
    assert any("has no neighbour unit on its bottom side" in miss.text for miss in misses)
