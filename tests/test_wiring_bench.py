# Wiring capacitance bench on extracted cells
import io
import subprocess
import sys
import tomllib
from contextlib import redirect_stderr, redirect_stdout

import pytest

from kinvec.analysis import AnalysisError
from kinvec.analysis.wiring import capacitance_split, net_capacitance, size, subcircuit
from tests.conftest import CASES, ROOT, printed

sys.path.insert(0, str(ROOT / "benches"))
import wiring as bench  # noqa: E402

SPEC = ROOT / "signoff" / "phase_shifter.toml"
REAL = CASES / "wiring_summing_load.spice"

# Signal nets as the extractions spell them (the VGA's gate nets are lower case)
NETS = {
    "vga": ["IN_P", "IN_N", "vp", "vn", "OUT_P", "OUT_N"],
    "ppf": ["IN_P", "IN_N", "I_P", "I_N", "Q_P", "Q_N"],
    "vga_unit": ["IN_P", "IN_N", "OUT_P", "OUT_N"],
    "quadrant_switch": ["IN_P", "IN_N", "OUT_P", "OUT_N"],
    "summing_load": ["OUT_P", "OUT_N"],
}
PAIRS = {
    "vga": [("IN_P", "IN_N"), ("vp", "vn"), ("OUT_P", "OUT_N")],
    "ppf": [("IN_P", "IN_N"), ("I_P", "I_N"), ("Q_P", "Q_N")],
    "vga_unit": [("IN_P", "IN_N"), ("OUT_P", "OUT_N")],
    "quadrant_switch": [("IN_P", "IN_N"), ("OUT_P", "OUT_N")],
    "summing_load": [("OUT_P", "OUT_N")],
}
GROUPS = {
    "vga": {"out": ["OUT_P", "OUT_N"], "in": ["IN_P", "IN_N"], "gate": ["vp", "vn"]},
    "ppf": {"outputs": ["I_P", "I_N", "Q_P", "Q_N"], "inputs": ["IN_P", "IN_N"]},
    "vga_unit": {"in": ["IN_P", "IN_N"], "out": ["OUT_P", "OUT_N"]},
    "quadrant_switch": {"signal": ["IN_P", "IN_N", "OUT_P", "OUT_N"]},
    "summing_load": {"out": ["OUT_P", "OUT_N"]},
}
OUTPUTS = ["I_P", "I_N", "Q_P", "Q_N"]

# Capacitors on OUT_P in wiring_summing_load.spice, in fF, by the net at their far end
REAL_OUT_P = {
    "supply": [0.21792, 1.19311],
    "out_n": [2.02761],
    "other": [0.04661, 0.00851, 0.00851, 0.04661, 0.04661, 0.00851, 0.00851, 0.04661],
}


@pytest.fixture(autouse=True)
def no_signoff_run(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)


def made_up(cell, sizes=None, lines=()):
    """A made-up extraction of CELL: one capacitor from each signal net to VSS, of 1 fF or SIZES[net], then LINES."""
    sizes = {net: 1.0 for net in NETS[cell]} | (sizes or {})
    body = [f"C{k} {net}__{k} VSS {value!r}f" for k, (net, value) in enumerate(sizes.items())]
    return "\n".join([f"* made-up rc extraction of {cell}", f".subckt {cell} {' '.join(NETS[cell])} VDD VSS",
                      *body, *lines, f".ends {cell}"]) + "\n"


def figures(cell, text, folder):
    """Run the bench in this process on TEXT as the extraction of CELL and return its figures."""
    path = folder / f"{cell}.spice"
    path.write_text(text)
    print(f"running benches/wiring.py {cell} {path}")
    output, errors = io.StringIO(), io.StringIO()
    with redirect_stdout(output), redirect_stderr(errors):
        code = bench.main([cell, str(path)])
    assert code == 0, errors.getvalue()
    return printed(output.getvalue())


def run_signoff(cell, netlist, folder):
    """Run the bench as signoff does, from the project root with the run's variables set."""
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt",
                   "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25",
                   "SIGNOFF_HEADER": str(folder / "header.spice")}
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)
    print(f"running {sys.executable} benches/wiring.py {cell} with SIGNOFF_NETLIST={netlist}")
    return subprocess.run([sys.executable, "benches/wiring.py", cell], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def judged(row):
    """The cell, figure and maximum of a spec row that a wiring bench feeds."""
    spec = tomllib.loads(SPEC.read_text())
    found = {entry["name"]: entry for entry in spec["spec"]}[row]
    name, figure = found["figure"].split(".")
    command = {entry["name"]: entry for entry in spec["bench"]}[name]
    assert command["command"] == f"python3 benches/wiring.py {command['cell']}"
    return command["cell"], figure, found["max"]


# Each row's made-up netlist, with its figure set to a given value
LIMIT_CASES = {
    "vga_wiring_out": lambda value: made_up("vga", {"OUT_N": value, "OUT_P": value - 1}),
    "vga_wiring_in": lambda value: made_up("vga", {"IN_P": value, "IN_N": value - 1}),
    "vga_wiring_gate": lambda value: made_up("vga", {"vn": value, "vp": value - 1}),
    "vga_wiring_balance": lambda value: made_up("vga", {"OUT_P": 20 * (1 + value / 200),
                                                        "OUT_N": 20 * (1 - value / 200)}),
    "ppf_wiring": lambda value: made_up("ppf", {"I_N": value, "Q_P": value - 1}),
    "ppf_wiring_balance": lambda value: made_up("ppf", {"Q_P": 1 + value}),
    "quadrant_wiring": lambda value: made_up("quadrant_switch", {"IN_N": value, "OUT_P": value - 1}),
    "quadrant_wiring_balance": lambda value: made_up("quadrant_switch", {"OUT_N": 5 * (1 + value / 200),
                                                                         "OUT_P": 5 * (1 - value / 200)}),
}


@pytest.mark.parametrize("above", [True, False], ids=["above", "below"])
@pytest.mark.parametrize("row", sorted(LIMIT_CASES))
def test_row_limits(row, above, tmp_path):
    cell, figure, limit = judged(row)
    value = limit + 0.01 if above else limit - 0.01
    print(f"{row}: {cell} with {figure} at {value:g} against max {limit:g}")
    found = figures(cell, LIMIT_CASES[row](value), tmp_path)
    assert found[figure] == pytest.approx(value, abs=1e-5)
    assert (found[figure] > limit) == above


def made_up_size(fingers, resistors, cell="vga"):
    """A made-up extraction of CELL with FINGERS MOS fingers (one NMOS of ng=2 and m=3, one PMOS, the rest one-finger NMOS lines) and RESISTORS wiring resistors."""
    lines = ["X0 OUT_P vp a VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=3"]
    lines += [f"X{k} OUT_N vn b{k} VSS sg13_lv_nmos w=4u l=0.13u" for k in range(1, fingers - 6)]
    lines += [f"R{k} a{k} b{k} 1.5" for k in range(resistors)]
    lines += ["X9999 VBV vp VSS rhigh l=10u w=0.5u b=0", "X9998 VDD c VDD VDD sg13_lv_pmos w=2u l=0.13u"]
    return made_up(cell, lines=lines)


@pytest.mark.parametrize("above", [True, False], ids=["above", "below"])
@pytest.mark.parametrize("row, figure", [("vga_size_fingers", "mos_fingers"), ("vga_size_resistors", "wiring_resistors"),
                                         ("quadrant_size_fingers", "mos_fingers")])
def test_size_row_limits(row, figure, above, tmp_path):
    cell, name, limit = judged(row)
    assert name == figure
    value = int(limit) + 1 if above else int(limit) - 1
    counts = {"mos_fingers": min(300, int(limit)), "wiring_resistors": 2000} | {figure: value}
    print(f"{row}: {counts} against max {limit}")
    found = figures(cell, made_up_size(counts["mos_fingers"], counts["wiring_resistors"], cell), tmp_path)
    assert found["mos_fingers"] == counts["mos_fingers"]
    assert found["wiring_resistors"] == counts["wiring_resistors"]
    assert (found[figure] > limit) == above


def test_size_of_the_real_summing_load():
    # ten R lines and ten rppd legs, which are the kit's resistors and no MOS
    assert size(REAL.read_text()) == (0, 10)


@pytest.mark.parametrize("line, message", [
    ("X1 a b c d sg13_lv_nmos w=4u l=0.13u ng=two", "cannot read ng or m"),
    ("X1 a b c d sg13_lv_nmos w=4u l=0.13u m=0", "cannot read ng or m"),
    ("X1 w=4u", "cannot read the instance"),
    ("R1 a b", "cannot read the resistor"),
    ("R1 a b 1.5x", "cannot read the resistor"),
])
def test_size_of_a_garbled_line_fails(line, message):
    with pytest.raises(AnalysisError, match=f"line 2: {message}"):
        size("* made up\n" + line + "\n")


@pytest.mark.parametrize("larger", ["P", "N"])
@pytest.mark.parametrize("cell, positive, negative",
                         [(cell, *pair) for cell, pairs in PAIRS.items() for pair in pairs])
def test_pair_balance_either_way(cell, positive, negative, larger, tmp_path):
    print(f"{cell}: {positive} against {negative}, {larger} larger")
    sizes = {positive: 1.1, negative: 1.0} if larger == "P" else {positive: 1.0, negative: 1.1}
    found = figures(cell, made_up(cell, sizes), tmp_path)
    expected = 100 * 0.1 / 1.05
    assert found[f"{positive.lower()}_{negative.lower()}_balance_pct"] == pytest.approx(expected, abs=1e-5)
    assert found["balance_pct"] == pytest.approx(expected, abs=1e-5)
    for first, second in PAIRS[cell]:
        if first != positive:
            assert found[f"{first.lower()}_{second.lower()}_balance_pct"] == 0


@pytest.mark.parametrize("cell, group, net",
                         [(cell, group, net) for cell, groups in GROUPS.items()
                          for group, nets in groups.items() for net in nets])
def test_group_takes_its_largest_net(cell, group, net, tmp_path):
    print(f"{cell}: {net} largest in group {group}")
    found = figures(cell, made_up(cell, {net: 2.5}), tmp_path)
    assert found[f"{group}_ff"] == pytest.approx(2.5, abs=1e-6)
    for other in GROUPS[cell]:
        if other != group:
            assert found[f"{other}_ff"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("high, low", [("I_P", "Q_N"), ("Q_N", "I_P"), ("I_N", "Q_P"), ("Q_P", "I_N")])
@pytest.mark.parametrize("spread", ["supply", "coupling_in_p", "coupling_in_n"])
def test_ppf_spreads_either_way(spread, high, low, tmp_path):
    print(f"ppf: {spread} spread with {high} highest and {low} lowest")

    # give each output 0.5 fF to node 0 and 1 fF to each input, then move one kind up on HIGH and down on LOW
    far = {"supply": "0", "coupling_in_p": "IN_P__9", "coupling_in_n": "IN_N__9"}
    lines = []
    for k, net in enumerate(OUTPUTS):
        for kind, node in far.items():
            value = 0.5 if kind == "supply" else 1.0
            if kind == spread:
                value += 0.25 if net == high else -0.1 if net == low else 0.0
            lines.append(f"C{kind}{k} {net}__{k} {node} {value!r}f")
    found = figures("ppf", made_up("ppf", lines=lines), tmp_path)

    for kind in far:
        assert found[f"{kind}_spread_ff"] == pytest.approx(0.35 if kind == spread else 0.0, abs=1e-6)
    assert found["balance_ff"] == pytest.approx(0.35, abs=1e-6)


def test_split_by_far_end():
    print(f"splitting the nets of cell Cell in {CASES / 'wiring_cells.spice'}")
    text = subcircuit((CASES / "wiring_cells.spice").read_text(), "cell")
    nets = ["OUT_P", "OUT_N", "VP", "VN"]
    found = capacitance_split(text, nets)
    expected = {
        "OUT_P": (4.85, 2.75, {"OUT_N": 1.5, "VP": 0.3, "VN": 0.0}, 0.3),
        "OUT_N": (4.75, 3.0, {"OUT_P": 1.5, "VP": 0.25, "VN": 0.0}, 0.0),
        "VP": (0.95, 0.0, {"OUT_P": 0.3, "OUT_N": 0.25, "VN": 0.0}, 0.4),
        "VN": (1.0, 1.0, {"OUT_P": 0.0, "OUT_N": 0.0, "VP": 0.0}, 0.0),
    }
    totals = net_capacitance(text, nets)
    for net, (total, supply, coupling, other) in expected.items():
        split = found[net]
        print(f"{net}: {split}")
        assert split.total == totals[net]
        assert split.total == pytest.approx(total, rel=1e-12)
        assert split.supply == pytest.approx(supply, rel=1e-12)
        assert split.coupling == pytest.approx(coupling, rel=1e-12)
        assert split.other == pytest.approx(other, rel=1e-12)
        assert split.supply + sum(split.coupling.values()) + split.other == pytest.approx(split.total, rel=1e-12)


def test_subcircuit_faults():
    print("looking for absent, doubled and unclosed subcircuits")
    text = (CASES / "wiring_cells.spice").read_text()
    assert subcircuit(text, "after").count("\n") == len(text.splitlines())
    with pytest.raises(AnalysisError, match="no subcircuit vga"):
        subcircuit(text, "vga")
    with pytest.raises(AnalysisError, match="subcircuit before is given 2 times"):
        subcircuit(text + text, "before")
    with pytest.raises(AnalysisError, match="subcircuit after on line 29 has no .ends"):
        subcircuit(text.replace(".ends after", ""), "after")
    with pytest.raises(AnalysisError, match="line 14: cannot read the capacitor"):
        capacitance_split(subcircuit(text.replace("C1 OUT_P VSS 2f", "C1 OUT_P VSS 2x"), "cell"), ["OUT_P"])


def test_real_summing_load_against_its_listed_capacitors(tmp_path):
    print(f"adding up the capacitors on OUT_P of {REAL} as listed in this test")
    found = figures("summing_load", REAL.read_text(), tmp_path)
    assert found["out_p_ff"] == pytest.approx(sum(sum(values) for values in REAL_OUT_P.values()), rel=1e-6)
    assert found["out_p_supply_ff"] == pytest.approx(sum(REAL_OUT_P["supply"]), rel=1e-6)
    assert found["out_p_to_out_n_ff"] == pytest.approx(sum(REAL_OUT_P["out_n"]), rel=1e-6)
    assert found["out_p_other_ff"] == pytest.approx(sum(REAL_OUT_P["other"]), rel=1e-6)
    for net in ("out_p", "out_n"):
        other = "out_n" if net == "out_p" else "out_p"
        parts = found[f"{net}_supply_ff"] + found[f"{net}_to_{other}_ff"] + found[f"{net}_other_ff"]
        assert parts == pytest.approx(found[f"{net}_ff"], abs=2e-6)


def test_run_as_signoff_does(tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    result = run_signoff("summing_load", REAL.relative_to(ROOT), tmp_path)
    print(result.stderr, end="")
    assert result.returncode == 0, result.stderr
    assert "wiring: reading summing_load" in result.stderr
    assert all(" = " in line for line in result.stdout.splitlines())
    assert (tmp_path / "wiring.txt").read_text() == result.stdout
    found = printed(result.stdout)
    assert found["out_p_ff"] == pytest.approx(3.65912, rel=1e-6)
    assert found["out_ff"] == pytest.approx(3.87967, rel=1e-6)
    assert "nan" not in result.stdout.lower()


def test_cell_among_others(tmp_path):
    print("summing_load after an include line and another cell with the same nets")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".include {tmp_path / 'header.spice'}\n" + made_up("vga_unit", {"OUT_P": 50.0})
                       + REAL.read_text())
    alone = figures("summing_load", REAL.read_text(), tmp_path)
    result = run_signoff("summing_load", netlist, tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout) == alone


@pytest.mark.parametrize("case, cell, netlist, message", [
    ("garbled capacitor", "vga", CASES / "wiring_garbled.spice", "line 8: cannot read the capacitor"),
    ("missing file", "vga", CASES / "wiring_absent.spice", "no such file"),
    ("unset SIGNOFF_NETLIST", "vga", None, "SIGNOFF_NETLIST is not set"),
    ("no subcircuit", "ppf", REAL, "no subcircuit ppf"),
    ("net with no capacitor", "vga", CASES / "wiring_no_capacitor.spice", "no capacitor on net VN"),
    ("unknown cell", "nocell", REAL, "unknown cell 'nocell'"),
])
def test_failures(case, cell, netlist, message, tmp_path):
    print(f"{case}: expecting {message!r}")
    result = run_signoff(cell, netlist, tmp_path)
    print(result.stderr, end="")
    assert result.returncode == 1
    assert message in result.stderr
    if netlist is not None and cell in NETS:
        assert str(netlist) in result.stderr
    assert result.stdout == ""
    assert not (tmp_path / "wiring.txt").exists()
