# Time of one op and one AC point on the extracted VGA
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kinvec import spice  # noqa: E402
from kinvec.analysis.wiring import net_capacitance  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["vga", "summing_load"]
TIME = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def main():
    # extract the VGA and its load, and add the bias cell's schematic
    print("vga_cost: signoff extract " + " ".join(CELLS) + " vga_unit", flush=True)
    subprocess.run(["signoff", "extract", "signoff/phase_shifter.toml", *CELLS, "vga_unit"], cwd=ROOT, check=True)
    folder = ROOT / "build" / "vga_cost"
    folder.mkdir(parents=True, exist_ok=True)
    parts = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in CELLS] + [ROOT / "build" / "netlist" / "bias.spice"]
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(part.read_text() for part in parts))

    # the same netlist with the wiring capacitors left out
    text = netlist.read_text()
    bare = folder / "bare.spice"
    bare.write_text("\n".join(line for line in text.splitlines() if not line.startswith("C")))
    for net, value in net_capacitance(parts[0].read_text(), ["OUT_P", "OUT_N", "vp", "vn"]).items():
        print(f"vga_cost: vga wiring on {net}: {value:.1f} fF", flush=True)
    unit = (ROOT / "build" / "extracted" / "vga_unit.spice").read_text()
    for net, value in net_capacitance(unit, ["OUT_P", "OUT_N", "IN_P", "IN_N"]).items():
        print(f"vga_cost: vga_unit wiring on {net}: {value:.2f} fF", flush=True)

    # run the deck with the default solver and with the vga bench's options, then without wiring
    deck = (ROOT / "benches" / "vga_cost.sp").read_text()
    options = "\n".join(line for line in (ROOT / "benches" / "vga.sp").read_text().splitlines() if line.startswith("option"))
    runs = (("default", "", netlist), ("bench_options", options, netlist), ("no_wiring_c", options, bare))
    for name, line, cells in runs:
        run = folder / name
        run.mkdir(exist_ok=True)
        (run / "deck.sp").write_text(deck.replace("SOLVER", line))
        log = spice.run_deck(run / "deck.sp", cells, run / "run", "typical", 25)
        marks = [float(value) for value in TIME.findall(log)]
        if len(marks) != 3:
            raise SystemExit(f"vga_cost: {name}: expected three time marks in the log, found {len(marks)}")
        gain = spice.figures(log)["gain_mag"][0]
        print(f"vga_cost: {name}: op {marks[1] - marks[0]:.2f} s, ac {marks[2] - marks[1]:.2f} s, "
              f"full-scale gain {gain:.6f}", flush=True)


if __name__ == "__main__":
    main()
