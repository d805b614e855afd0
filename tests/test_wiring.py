# Wiring resistance read from an extracted netlist
import pytest

from kinvec.analysis import AnalysisError
from kinvec.analysis.wiring import access_resistance, main, parallel_resistance, report, shared_resistance, terminals_of

# OUT reaches X1 through 2 + 3 ohm, X2 through 4 || 4 and then 1 ohm, and X3 through a bridge
# (1 and 2 ohm on one side, 2 and 1 ohm on the other, 1 ohm across) of 7/5 ohm
NETLIST = """* made-up rc extraction
.subckt cell OUT VSS
+ OTHER
X1 OUT__t1 VSS cap_cmim l=4.14u
+ w=4.14u
X2 OUT__t2 VSS cap_cmim l=4.14u w=4.14u
X3 OUT__t3 VSS cap_cmim l=4.14u w=4.14u
X4 OTHER VSS cap_cmim l=4.14u w=4.14u
R1 OUT OUT__1 2
R2 OUT__1 OUT__t1 3000m
R3 OUT OUT__2 4
R4 OUT OUT__2 4.0
R5 OUT__2 OUT__t2 1
R6 OUT OUT__b 1
R7 OUT OUT__c 2
R8 OUT__b OUT__t3 2e0
R9 OUT__c OUT__t3 1
R10 OUT__b OUT__c 1
R11 OUT__t1 OUT__t3 1e12
R12 OTHER OTHER__1 5k
C1 OUT VSS 1f
.ends
"""
EXPECTED = {"OUT__t1": 5.0, "OUT__t2": 3.0, "OUT__t3": 1.4}


def test_series_parallel_and_bridge():
    found = access_resistance(NETLIST, "OUT")
    for node, access in sorted(found.items()):
        print(f"{node}: {access.ohms:.6f} ohm to {' '.join(access.devices)}")
    assert sorted(found) == sorted(EXPECTED)
    for node, ohms in EXPECTED.items():
        assert found[node].ohms == pytest.approx(ohms, rel=1e-9)
    assert found["OUT__t1"].devices == ("X1",)


def test_terminals_joined_in_parallel():
    value = parallel_resistance(NETLIST, "out", list(EXPECTED))
    print(f"all three terminals together: {value:.6f} ohm")
    assert value == pytest.approx(1 / (1 / 5 + 1 / 3 + 1 / 1.4), rel=1e-9)
    assert parallel_resistance(NETLIST, "OUT", ["OUT__t2"]) == pytest.approx(3.0, rel=1e-9)


# A 1 ohm trunk to two branches of 2 and 4 ohm: the terminals see 3 and 5 ohm and share 1 ohm
TRUNK = """* made-up rc extraction
X1 IN__a VSS cap_cmim
X2 IN__b VSS cap_cmim
R1 IN IN__m 1
R2 IN__m IN__a 2
R3 IN__m IN__b 4
"""


def test_equal_shares_and_trunk():
    print(f"disjoint branches: {shared_resistance(NETLIST, 'OUT', list(EXPECTED)):.6f} ohm")
    assert shared_resistance(NETLIST, "OUT", list(EXPECTED)) == pytest.approx((5 + 3 + 1.4) / 9, rel=1e-9)
    # (3 + 5 + 2 * 1) / 4 with equal shares, against 1 + 2 || 4 with the terminals joined
    assert shared_resistance(TRUNK, "IN", ["IN__a", "IN__b"]) == pytest.approx(2.5, rel=1e-9)
    assert parallel_resistance(TRUNK, "IN", ["IN__a", "IN__b"]) == pytest.approx(1 + 4 / 3, rel=1e-9)


def test_terminal_on_the_port_reads_zero():
    found = access_resistance(NETLIST, "OTHER")
    assert found == {"OTHER": (0.0, ("X4",))}


# A resistor just under the open limit joins a terminal; one at the limit is an open mesh
def test_open_limit():
    joined = NETLIST.replace("R11 OUT__t1 OUT__t3 1e12", "R11 OUT__t3 OUT__t4 9.99e11\nX5 OUT__t4 VSS cap_cmim")
    found = access_resistance(joined, "OUT")
    assert found["OUT__t4"].ohms == pytest.approx(1.4 + 9.99e11, rel=1e-9)
    with pytest.raises(AnalysisError, match="no wiring joins OUT__t4"):
        access_resistance(joined.replace("9.99e11", "1e12"), "OUT")


def test_missing_net_fails():
    with pytest.raises(AnalysisError, match="no piece named IN"):
        access_resistance(NETLIST, "IN")


@pytest.mark.parametrize("measure", [parallel_resistance, shared_resistance])
def test_unknown_terminal_fails(measure):
    with pytest.raises(AnalysisError, match="no terminal OUT__t9"):
        measure(NETLIST, "OUT", ["OUT__t1", "OUT__t9"])
    with pytest.raises(AnalysisError, match="none given"):
        measure(NETLIST, "OUT", [])


@pytest.mark.parametrize("line", ["R20 OUT OUT__1", "R20 OUT OUT__1 2x", "R20 OUT OUT__1 ohm", "R20 OUT OUT__1 1.2.3",
                                  "R20 OTHER OTHER__1 -3", "R20 OTHER OTHER__1 0"])
def test_garbled_resistor_fails(line):
    with pytest.raises(AnalysisError, match="resistor"):
        access_resistance(NETLIST.replace(".ends", line + "\n.ends"), "OUT")


def test_terminals_chosen_by_model_and_neighbour():
    text = NETLIST.replace("X3 OUT__t3 VSS cap_cmim", "X3 OUT__t3 OTHER__1 rppd")
    assert terminals_of(text, "OUT", model="cap_cmim") == ["OUT__t1", "OUT__t2"]
    assert terminals_of(text, "OUT", beside="OTHER") == ["OUT__t3"]
    with pytest.raises(AnalysisError, match="no terminal of the devices asked for"):
        terminals_of(text, "OUT", model="rhigh")


def test_command_line(tmp_path, capsys):
    path = tmp_path / "cell.spice"
    path.write_text(NETLIST)
    assert main([str(path), "OUT"]) == 0
    line = capsys.readouterr().out
    print(line)
    assert line.startswith("OUT: 3 terminals, worst 5.000 ohm (X1), joined 0.802 ohm, shared 1.044 ohm")

    # a missing file, a missing net and a garbled resistor fail
    assert main([str(tmp_path / "none.spice"), "OUT"]) == 1
    assert main([str(path), "IN"]) == 1
    path.write_text(NETLIST.replace("R5 OUT__2 OUT__t2 1", "R5 OUT__2 OUT__t2 one"))
    assert main([str(path), "OUT"]) == 1


# The worst terminal is found wherever it stands in the netlist
@pytest.mark.parametrize("first, second, worst", [(2, 4, "worst 5.000 ohm (X2)"), (4, 2, "worst 5.000 ohm (X1)")])
def test_worst_terminal_in_either_order(first, second, worst):
    text = TRUNK.replace("IN__a 2", f"IN__a {first}").replace("IN__b 4", f"IN__b {second}")
    line = report(text, "IN")
    print(line)
    assert worst in line
