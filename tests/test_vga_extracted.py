# The VGA bench's solver on the extracted VGA
import subprocess

import pytest

from kinvec import spice
from kinvec.analysis import AnalysisError
from kinvec.analysis.wiring import net_capacitance
from tests.conftest import CASES, ROOT

CELLS = ["vga", "summing_load"]


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    command = ["signoff", "extract", "signoff/phase_shifter.toml", *CELLS]
    print("running " + " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout[-2000:], result.stderr[-2000:])
    assert result.returncode == 0, "signoff extract failed"

    # one netlist with the extracted cells and the bias cell's schematic
    folder = tmp_path_factory.mktemp("extracted")
    parts = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in CELLS] + [ROOT / "build" / "netlist" / "bias.spice"]
    for part in parts:
        assert part.is_file(), f"{part} is missing"
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(part.read_text() for part in parts))
    return netlist


def test_bench_options_agree_with_the_default_solver(extracted, tmp_path):
    options = [line for line in (ROOT / "benches" / "vga.sp").read_text().splitlines() if line.startswith("option")]
    assert any("klu" in line for line in options), "the vga bench no longer sets KLU"
    deck = tmp_path / "vga_solver.sp"
    deck.write_text((CASES / "vga_solver.sp").read_text().replace("\nOPTIONS\n", "\n" + "\n".join(options) + "\n"))
    log = spice.run_deck(deck, extracted, tmp_path / "run", "typical", 25)
    found = {name: values[0] for name, values in spice.figures(log).items()}
    default = complex(found["default_re"], found["default_im"])
    bench = complex(found["bench_re"], found["bench_im"])
    print(f"full-scale gain: default solver {default:.7g}, with {'; '.join(options)} {bench:.7g}")
    assert abs(default) > 0.1
    assert abs(bench - default) <= 1e-4 * abs(default)


# wiring capacitance as make vga-cost sums it, with kinvec.analysis.wiring

def test_wiring_sums_every_piece_of_a_net():
    text = "\n".join([
        "* two pieces of OUT_P and one of OUT_N",
        "Cw0 OUT_P__label1xt0 VSS__label2xt3 2e-15",
        "Cw1 OUT_P__label1xt7 OUT_N__a_10t1 1.5f",
        "Cw2 OUT_N VSS 0.5f",
        "X0 OUT_P VSS VSS VSS sg13_lv_nmos w=1u l=0.13u",
    ])
    found = net_capacitance(text, ["OUT_P", "OUT_N"])
    print(found)
    assert found["OUT_P"] == pytest.approx(3.5)
    assert found["OUT_N"] == pytest.approx(2.0)


def test_wiring_refuses_a_garbled_value():
    with pytest.raises(AnalysisError, match="cannot read"):
        net_capacitance("Cw0 OUT_P VSS 2x-15", ["OUT_P"])
