# Structure check on synthetic layouts
import os
import subprocess
import sys
from pathlib import Path

import pytest

from kinvec.checks.structure import StructureError, check, inspect
from tests.cases import structure_cases as cases

ROOT = Path(__file__).resolve().parent.parent


def run(builder, folder):
    path, drawn = builder(folder)
    print(f"checking {path.name}")
    misses = check(path)
    for miss in misses:
        print(f"  {miss}")
    return misses, drawn


def kinds(misses):
    return sorted(miss.kind for miss in misses)


# passing layouts
@pytest.mark.parametrize("builder", [cases.good_nmos, cases.good_pmos, cases.lone, cases.one_device, cases.far_apart])
def test_pass(builder, tmp_path):
    misses, drawn = run(builder, tmp_path)
    assert misses == []


def test_good_counts(tmp_path):
    path, _ = cases.good_nmos(tmp_path)
    print(f"counting fingers and rings in {path.name}")
    report = inspect(path)
    assert report.cell == "good_nmos"
    assert report.fingers == 6
    assert report.rings == 1


# ring misses
@pytest.mark.parametrize("builder", [cases.no_ring, cases.gap_ring, cases.pmos_in_ptap, cases.nmos_in_ntap, cases.bare_ring])
def test_ring_miss(builder, tmp_path):
    misses, drawn = run(builder, tmp_path)
    rings = [miss for miss in misses if miss.kind == "ring"]
    assert len(rings) == 6
    expected = sorted((round(x, 3), round(y, 3)) for x, y in drawn[0].centres)
    assert sorted((round(miss.x, 3), round(miss.y, 3)) for miss in rings) == expected


def test_no_ring_loses_dummies(tmp_path):
    misses, _ = run(cases.no_ring, tmp_path)
    assert kinds(misses) == ["dummy"] * 2 + ["ring"] * 6


def test_gap_ring_keeps_dummies(tmp_path):
    misses, _ = run(cases.gap_ring, tmp_path)
    assert kinds(misses) == ["ring"] * 6


def test_half_implant(tmp_path):
    misses, drawn = run(cases.half_implant, tmp_path)
    assert kinds(misses) == ["ring"]
    assert "neither NMOS" in misses[0].text
    assert (misses[0].x, misses[0].y) == pytest.approx(drawn[0].centres[2])


# dummy misses
@pytest.mark.parametrize(
    "builder, end",
    [(cases.no_left_dummy, "left"), (cases.no_right_dummy, "right"), (cases.open_gate_dummy, "left")],
)
def test_dummy_miss(builder, end, tmp_path):
    misses, drawn = run(builder, tmp_path)
    assert kinds(misses) == ["dummy"]
    assert f"{end} end" in misses[0].text
    centres = drawn[0].centres
    x, y = centres[0] if end == "left" else centres[-1]
    assert (misses[0].x, misses[0].y) == pytest.approx((x, y))


def test_near_fingers_form_one_group(tmp_path):
    misses, _ = run(cases.near_apart, tmp_path)
    assert kinds(misses) == ["dummy", "dummy"]
    assert sorted(miss.text.split(" end")[0].split()[-1] for miss in misses) == ["left", "right"]


@pytest.mark.parametrize("builder, bare", [(cases.two_rows_upper_bare, 1), (cases.two_rows_lower_bare, 0)])
def test_two_rows(builder, bare, tmp_path):
    misses, drawn = run(builder, tmp_path)
    assert kinds(misses) == ["dummy"]
    bare_row = drawn[bare]
    assert misses[0].y == pytest.approx(bare_row.centres[0][1])
    other_row = drawn[1 - bare]
    assert misses[0].y != pytest.approx(other_row.centres[0][1])


def test_rotated_row(tmp_path):
    misses, _ = run(cases.rotated_bare, tmp_path)
    assert kinds(misses) == ["dummy"]
    assert "top end" in misses[0].text or "bottom end" in misses[0].text


def test_shifted_finger(tmp_path):
    misses, _ = run(cases.shifted_pair, tmp_path)
    assert kinds(misses) == ["dummy", "dummy"]


def test_dummy_on_wrong_tap(tmp_path):
    misses, _ = run(cases.dummy_on_ntap, tmp_path)
    assert kinds(misses) == ["dummy", "dummy"]


# unreadable input
@pytest.mark.parametrize("builder", [cases.no_top, cases.two_tops, cases.no_finger, cases.garbled])
def test_unreadable(builder, tmp_path):
    path = builder(tmp_path)
    print(f"expecting StructureError from {path.name}")
    with pytest.raises(StructureError) as error:
        check(path)
    print(f"  {error.value}")
    assert path.name in str(error.value)


def test_missing_file(tmp_path):
    path = tmp_path / "absent.gds"
    print(f"expecting StructureError from {path.name}")
    with pytest.raises(StructureError, match="absent.gds"):
        check(path)


# command line
def run_cli(*paths):
    command = [sys.executable, "-m", "kinvec.checks.structure", *map(str, paths)]
    print("running", " ".join(Path(part).name for part in command[3:]))
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr)
    return result


def test_cli_pass(tmp_path):
    good, _ = cases.good_nmos(tmp_path)
    result = run_cli(good)
    assert result.returncode == 0
    assert "structure: good_nmos: pass, 6 fingers, 1 rings" in result.stdout


def test_cli_miss(tmp_path):
    good, _ = cases.good_nmos(tmp_path)
    bad, _ = cases.no_right_dummy(tmp_path)
    result = run_cli(good, bad)
    assert result.returncode == 1
    assert "dummy miss" in result.stdout


def test_cli_error(tmp_path):
    good, _ = cases.good_nmos(tmp_path)
    bad, _ = cases.no_right_dummy(tmp_path)
    result = run_cli(good, bad, cases.garbled(tmp_path), tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "garbled.gds" in result.stderr
    assert "absent.gds" in result.stderr
    assert "pass" in result.stdout
