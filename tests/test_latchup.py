# Latch-up check (kit rule LU.b on every part of the diffusion)
import pytest

from kinvec.checks import latchup
from tests.cases.latchup_cases import Plan, strip_beside_tie
from tests.conftest import apply_patch, copy_project, make

REACH = 20.0


def misses(path):
    found = latchup.check(path)
    for miss in found:
        print(f"  {miss}")
    return found


def test_reach_is_the_kits():
    assert latchup.rule_reach() == REACH


# The strip's far end just inside and just past the reach of the tie's right edge at x = 0
@pytest.mark.parametrize("far_end, count", [(19.95, 0), (20.05, 1)])
def test_strip_at_the_limit(tmp_path, far_end, count):
    found = misses(strip_beside_tie(tmp_path, "strip", far_end))
    assert len(found) == count
    if found:
        assert found[0].area == pytest.approx(0.05, rel=0.05)


def test_beyond_area_against_hand_calculation(tmp_path):
    # Strip from x = 2 to 45 beside a tie whose right edge is at x = 0: x from 20 to 45 lies beyond
    # 20 um, 25 um by 1 um, centred at (32.5, 0.5)
    found = misses(strip_beside_tie(tmp_path, "strip", 45.0))
    assert len(found) == 1
    assert found[0].area == pytest.approx(25.0, rel=0.005)
    assert (found[0].x, found[0].y) == pytest.approx((32.5, 0.5), abs=0.01)


# Two ties, one within reach of the whole strip and one beyond it, in both orders: the nearer counts
@pytest.mark.parametrize("near", ["left", "right"])
def test_nearer_tie_counts(tmp_path, near):
    plan = Plan()
    plan.tie(-1.0, 0.0, 0.0, 1.0)
    plan.tie(60.0, 0.0, 61.0, 1.0)
    if near == "left":
        plan.diffusion(2.0, 0.0, 15.0, 1.0)
    else:
        plan.diffusion(45.0, 0.0, 58.0, 1.0)
    assert misses(plan.write(tmp_path, "two")) == []


def test_middle_beyond_both_ties(tmp_path):
    # A strip from x = 2 to 50 between ties at x = 0 and x = 60 is beyond both from x = 20 to 40
    plan = Plan()
    plan.tie(-1.0, 0.0, 0.0, 1.0)
    plan.tie(60.0, 0.0, 61.0, 1.0)
    plan.diffusion(2.0, 0.0, 50.0, 1.0)
    found = misses(plan.write(tmp_path, "middle"))
    assert len(found) == 1
    assert found[0].area == pytest.approx(20.0, rel=0.005)
    assert found[0].x == pytest.approx(30.0, abs=0.01)


def test_tie_without_contact_does_not_count(tmp_path):
    plan = Plan()
    plan.tie(-1.0, 0.0, 0.0, 1.0, contact=False)
    plan.diffusion(2.0, 0.0, 5.0, 1.0)
    found = misses(plan.write(tmp_path, "bare"))
    assert len(found) == 1
    assert found[0].area == pytest.approx(3.0, rel=0.005)


def test_diffusion_in_nwell_and_under_psd_is_not_read(tmp_path):
    plan = Plan()
    plan.rect("Activ", 0.0, 0.0, 50.0, 1.0)
    plan.rect("NWell", -1.0, -1.0, 51.0, 2.0)
    plan.rect("Activ", 0.0, 10.0, 50.0, 11.0)
    plan.rect("pSD", -0.1, 9.9, 50.1, 11.1)
    report = latchup.inspect(plan.write(tmp_path, "none"))
    assert report.diffusions == 0 and report.misses == []


# A contacted p+ diffusion whose metal reaches no supply still counts as a tie, because the check
# traces no nets (doc/misses.md)
@pytest.mark.xfail(strict=True, reason="a contacted tie whose metal goes nowhere counts as a tie")
def test_floating_tie_does_not_count(tmp_path):
    plan = Plan()
    plan.tie(-1.0, 0.0, 0.0, 1.0)
    plan.rect("Metal1", -1.0, -5.0, 0.0, 1.0)
    plan.diffusion(2.0, 0.0, 5.0, 1.0)
    assert len(misses(plan.write(tmp_path, "floating"))) == 1


def test_missing_file_fails(tmp_path):
    with pytest.raises(latchup.LatchupError, match="no such file"):
        latchup.check(tmp_path / "absent.gds")
    assert latchup.main([str(tmp_path / "absent.gds")]) == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a layout\n")
    with pytest.raises(latchup.LatchupError):
        latchup.check(path)
    assert latchup.main([str(path)]) == 2


def test_two_top_cells_fail(tmp_path):
    plan = Plan("first")
    plan.layout.create_cell("second")
    plan.tie(-1.0, 0.0, 0.0, 1.0)
    with pytest.raises(latchup.LatchupError, match="2 top cells"):
        latchup.check(plan.write(tmp_path, "two_tops"))


def test_other_database_unit_fails(tmp_path):
    plan = Plan()
    plan.layout.dbu = 0.005
    plan.diffusion(0.0, 0.0, 1.0, 1.0)
    with pytest.raises(latchup.LatchupError, match="database unit"):
        latchup.check(plan.write(tmp_path, "dbu"))


def test_other_kit_fails(tmp_path, monkeypatch):
    path = strip_beside_tie(tmp_path, "strip", 10.0)
    monkeypatch.setenv("KINVEC_KIT", "nokit")
    assert latchup.main([str(path)]) == 2


@pytest.mark.parametrize("table", ['{"drc_rules": {"LU_a": 20.0}}', '{"drc_rules": {"LU_b": "far"}}', "{garbled",
                                   '{"drc_rules": {"LU_b": 0}}'])
def test_rule_table_without_value_fails(tmp_path, monkeypatch, table):
    path = tmp_path.joinpath(*latchup.RULE_TABLE)
    path.parent.mkdir(parents=True)
    path.write_text(table)
    monkeypatch.setattr(latchup.tech, "check_kit", lambda: str(tmp_path))
    with pytest.raises(latchup.LatchupError, match="LU_b"):
        latchup.rule_reach()


def test_exit_codes(tmp_path):
    assert latchup.main([str(strip_beside_tie(tmp_path, "good", 10.0))]) == 0
    assert latchup.main([str(strip_beside_tie(tmp_path, "bad", 30.0))]) == 1


def test_clean_cells_pass(clean_build):
    for path in sorted(clean_build.glob("*.gds")):
        print(f"checking the clean {path.stem}")
        assert misses(path) == []


# The VGA without its tap bar. By hand: the array's ring has its hole from x = -0.6 to 51.78 and from
# y = -0.6 (the array's box, 51.18 by 58.29 um, with a 0.6 um margin), so the sides reach x = 19.4 to
# 31.78 and the bottom y = 19.4, and the top y = 38.89 (hole top 58.89). The lower active row's
# diffusion runs from y = 18.495 to 22.495 and the upper row's from 35.795 to 39.795, which leaves
# 12.38 by 3.095 um of each row beyond reach, 38.316 um2, centred at x = 25.59.
def test_vga_without_tap_bar(tmp_path):
    copy_project(tmp_path)
    apply_patch(tmp_path, "vga_tap_bar_removed.patch")
    make(tmp_path, "layout", "CELLS=vga")
    found = misses(tmp_path / "build" / "gds" / "vga.gds")
    assert len(found) == 2
    for miss, y in zip(found, (20.9475, 37.34)):
        assert miss.area == pytest.approx(12.38 * 3.095, rel=0.005)
        assert (miss.x, miss.y) == pytest.approx((25.59, y), abs=0.01)
    result = make(tmp_path, "check", "CELLS=vga", check=False)
    print(result.stdout[-1500:])
    assert result.returncode != 0
    assert "vga: LU.b miss at (25.590, 20.947)" in result.stdout
