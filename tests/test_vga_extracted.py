# The VGA bench's solver on the extracted VGA
import subprocess

import pytest

from kinvec import spice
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


def test_klu_agrees_with_the_default_solver(extracted, tmp_path):
    log = spice.run_deck(CASES / "vga_solver.sp", extracted, tmp_path, "typical", 25)
    found = {name: values[0] for name, values in spice.figures(log).items()}
    default = complex(found["default_re"], found["default_im"])
    klu = complex(found["klu_re"], found["klu_im"])
    print(f"full-scale gain: default solver {default:.7g}, KLU {klu:.7g}")
    assert abs(default) > 0.1
    assert abs(klu - default) <= 1e-5 * abs(default)
