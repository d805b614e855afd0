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


# bench decks

DECK_HEAD = "Bench title\nVDD vdd 0 1.2\n"


def deck(folder, body):
    (folder / "unit.sym").write_text(SYMBOL)
    (folder / "res.sym").write_text(PRIMITIVE)
    path = folder / "bench.sp"
    path.write_text(DECK_HEAD + body + ".end\n")
    return path


@pytest.mark.parametrize("body, value", [
    ("Xdut a b unit m=2\n", "2"),
    ("xdut a b unit M=1\n", "1"),
    ("Xdut a b\n+ unit m=4\n", "4"),
    ("Xdut a b unit w=1u\n+m=3\n", "3"),
    ("Xdut a b unit params: m=5\n", "5"),
    ("Xdut a b unit m = 7\n", "7"),
    (".subckt local a b\nR1 a b 1k\n.ends\nXdut a b local m=6\n", "6"),
])
def test_m_on_own_deck_instance_fails(tmp_path, body, value):
    misses = multiplicity.check_deck(deck(tmp_path, body), tmp_path)
    print(misses)
    assert [(miss.name.lower(), miss.value) for miss in misses] == [("xdut", value)]


@pytest.mark.parametrize("body", [
    "Xdut a b unit\n",
    "XR1 a b sub res w=1u m=4\n",
    "XM1 d g s b sg13_lv_nmos w=1u l=0.13u m=8\n",
    "* Xdut a b unit m=2\n",
    ".control\nlet m = 2\n.endc\n",
])
def test_deck_without_own_m_passes(tmp_path, body):
    assert multiplicity.check_deck(deck(tmp_path, body), tmp_path) == []


def test_committed_decks_pass():
    paths = sorted((ROOT / "benches").glob("*.sp"))
    assert paths, "no bench deck found"
    for path in paths:
        print(f"checking {path.name}")
        assert multiplicity.check_deck(path, ROOT / "xschem") == []


def test_instance_without_subcircuit_fails(tmp_path):
    with pytest.raises(SchematicError):
        multiplicity.check_deck(deck(tmp_path, "Xdut m=2\n"), tmp_path)


def test_leading_continuation_fails(tmp_path):
    path = tmp_path / "bench.sp"
    path.write_text("Bench title\n+ a b unit m=2\n.end\n")
    with pytest.raises(SchematicError):
        multiplicity.check_deck(path, tmp_path)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(SchematicError):
        multiplicity.check_deck(tmp_path / "none.sp", tmp_path)


@pytest.mark.xfail(strict=True, reason="listed miss: a subcircuit from an included file is not read")
def test_m_on_included_subcircuit_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt inc a b\nR1 a b 1k\n.ends\n")
    path = deck(tmp_path, ".include cells.spice\nXdut a b inc m=2\n")
    assert [miss.value for miss in multiplicity.check_deck(path, tmp_path)] == ["2"]
