# Time of one op and one AC point on the extracted VGA
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kinvec import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["vga", "summing_load"]
TIME = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")
SCALE = {"": 1e15, "f": 1.0, "p": 1e3, "n": 1e6, "a": 1e-3}
VALUE = re.compile(r"^([0-9.eE+-]+?)([fpna]?)$")


def wiring(text, nets):
    """Extracted capacitance on each of NETS in fF, all pieces of a net together, from C lines."""
    found = dict.fromkeys(nets, 0.0)
    for line in text.splitlines():
        fields = line.split()
        if not line.startswith("C") or len(fields) < 4:
            continue
        match = VALUE.match(fields[3])
        if not match:
            raise SystemExit(f"vga_cost: cannot read the capacitor line {line!r}")
        value = float(match.group(1)) * SCALE[match.group(2)]
        for node in fields[1:3]:
            net = node.split("__")[0]
            if net in found:
                found[net] += value
    return found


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
    for net, value in wiring(parts[0].read_text(), ["OUT_P", "OUT_N", "vp", "vn"]).items():
        print(f"vga_cost: vga wiring on {net}: {value:.1f} fF", flush=True)
    unit = (ROOT / "build" / "extracted" / "vga_unit.spice").read_text()
    for net, value in wiring(unit, ["OUT_P", "OUT_N", "IN_P", "IN_N"]).items():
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
