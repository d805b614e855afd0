# Own-subcircuit multiplicity check
import pytest

from kinvec.checks import multiplicity
from kinvec.checks.multiplicity import SchematicError, check
from tests.cases.multiplicity_cases import FAILING, GARBLED, HEADER, PASSING, PRIMITIVE, SYMBOL, TEMPLATE_M
from tests.conftest import ROOT, apply_patch, copy_project, make


def schematic(folder, body, header=HEADER):
    (folder / "unit.sym").write_text(SYMBOL)
    (folder / "res.sym").write_text(PRIMITIVE)
    path = folder / "top.sch"
    path.write_text(header + body)
    return path


def test_committed_schematics_pass():
    paths = sorted((ROOT / "xschem").glob("*.sch"))
    assert paths, "no committed schematic found"
    for path in paths:
        print(f"checking {path.name}")
        assert check(path) == []


@pytest.mark.parametrize("case", sorted(FAILING))
def test_m_on_own_instance_fails(tmp_path, case):
    body, name, value = FAILING[case]
    misses = check(schematic(tmp_path, body))
    for miss in misses:
        print(miss)
    assert [(miss.name, miss.value) for miss in misses] == [(name, value)]


def test_m_in_own_template_fails(tmp_path):
    path = schematic(tmp_path, PASSING["no_m"])
    (tmp_path / "unit.sym").write_text(TEMPLATE_M)
    misses = check(path)
    print(misses)
    assert [(miss.name, miss.value) for miss in misses] == [("x1", "2")]


def test_miss_names_its_line(tmp_path):
    misses = check(schematic(tmp_path, FAILING["after_kit_device"][0]))
    assert misses[0].line == HEADER.count("\n") + 2


@pytest.mark.parametrize("case", sorted(PASSING))
def test_clean_schematic_passes(tmp_path, case):
    assert check(schematic(tmp_path, PASSING[case])) == []


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_schematic_is_an_error(tmp_path, case):
    path = tmp_path / "top.sch"
    (tmp_path / "unit.sym").write_text(SYMBOL)
    path.write_text(GARBLED[case])
    with pytest.raises(SchematicError) as error:
        check(path)
    print(error.value)


def test_missing_schematic_is_an_error(tmp_path):
    with pytest.raises(SchematicError, match="No such file"):
        check(tmp_path / "absent.sch")


def test_garbled_own_symbol_is_an_error(tmp_path):
    path = schematic(tmp_path, PASSING["no_m"])
    (tmp_path / "unit.sym").write_text("K {type=subcircuit\n")
    with pytest.raises(SchematicError):
        check(path)


def test_exit_codes(tmp_path, capsys):
    clean = schematic(tmp_path, PASSING["no_m"])
    assert multiplicity.main([str(clean)]) == 0
    bad = tmp_path / "bad.sch"
    bad.write_text(HEADER + FAILING["m_two"][0])
    assert multiplicity.main([str(clean), str(bad)]) == 1
    assert multiplicity.main([str(bad), str(tmp_path / "absent.sch")]) == 2
    print(capsys.readouterr().out)


def test_planted_m_fails(tmp_path):
    copy_project(tmp_path)
    apply_patch(tmp_path, "own_instance_m.patch")
    misses = check(tmp_path / "xschem" / "vga_pair.sch")
    print("\n".join(str(miss) for miss in misses))
    assert [(miss.name, miss.value) for miss in misses] == [("x1", "2")]

    result = make(tmp_path, "check-schematics", check=False)
    print(result.stdout[-1500:])
    assert result.returncode != 0
    assert "vga_pair.sch" in result.stdout and "m=2" in result.stdout
