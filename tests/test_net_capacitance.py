# Net capacitance read from an extracted netlist
import pytest

from kinvec.analysis import AnalysisError
from kinvec.analysis.wiring import net_capacitance

NETLIST = """* made-up rc extraction
.subckt cell OUT_P OUT_N VSS
R0 OUT_P OUT_P__2 1.5
C0 OUT_P VSS 2.5f
C1 OUT_P__2 VSS 0.5f
C2 out_n OUT_P__2 1.25f
C3 OUT_N__7 VSS 3e-15
C4 OUT_P OUT_P__2 0.1f
C5 OUT_N VSS 2a
.ends
"""


def test_pieces_units_and_case():
    found = net_capacitance(NETLIST, ["OUT_P", "OUT_N"])
    print(found)
    # OUT_P: 2.5 + 0.5 + 1.25 + 0.1 (once, between its own pieces); OUT_N: 1.25 + 3 + 0.002
    assert found["OUT_P"] == pytest.approx(4.35)
    assert found["OUT_N"] == pytest.approx(4.252)


def test_unnamed_net_reads_zero():
    assert net_capacitance(NETLIST, ["IN_P"]) == {"IN_P": 0.0}


@pytest.mark.parametrize("line", ["C9 OUT_P VSS", "C9 OUT_P VSS 2x", "C9 OUT_P VSS f", "C9 OUT_P VSS 1.2.3f"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(AnalysisError, match="cannot read"):
        net_capacitance(NETLIST.replace(".ends", line + "\n.ends"), ["OUT_P"])
