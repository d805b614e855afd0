# Netlists from the schematics
from tests.conftest import apply_patch, copy_project, make


def test_own_symbols_found_and_m_dropped(tmp_path):
    copy_project(tmp_path)
    apply_patch(tmp_path, "own_instance_m.patch")
    make(tmp_path, "netlist", "CELLS=vga_pair")
    text = (tmp_path / "build" / "netlist" / "vga_pair.spice").read_text()
    instances = [line for line in text.splitlines() if line.startswith("x")]
    print(instances)
    assert [line.split()[0] for line in instances] == ["x1", "x2"]
    assert ".subckt vga_unit " in text

    # Show that xschem loses the m=2 of x1, which is why the check reads schematics
    assert not any("m=" in line.lower() for line in instances)


def test_missing_symbol_fails(tmp_path):
    copy_project(tmp_path)
    apply_patch(tmp_path, "missing_symbol.patch")
    result = make(tmp_path, "netlist", "CELLS=lost_unit", check=False)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "vga_unit_missing" in result.stdout
    assert not (tmp_path / "build" / "netlist" / "lost_unit.spice").exists()
