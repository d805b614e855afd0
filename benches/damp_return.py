# DAMP trims before and after the joined trim return
import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kinvec import spice  # noqa: E402
from kinvec.analysis.damp import figures, read_gains  # noqa: E402

LOADS = ["bias", "quadrant_switch", "vga", "vga_unit", "summing_load"]
EXTRACTED = ["bias", "quadrant_switch", "vga", "summing_load"]
DEVICES = ["M1", "M2", "M3"]
SHOWN = ["gain_db", "trim_up_db", "trim_down_db", "step_max_db", "phase_turn_max_deg", "phase_turn_5ghz_deg"]


def schematic_at(revision):
    return subprocess.run(["git", "show", f"{revision}:xschem/damp.sch"], cwd=ROOT,
                          capture_output=True, text=True, check=True).stdout


def netlist_at(revision, folder):
    """The DAMP netlist of the schematic at REVISION, written by xschem in FOLDER.

    REVISION+OTHER takes the schematic of REVISION with the input pair and tail (M1, M2, M3)
    of OTHER, which parts the device change from the trim return.
    """
    folder.mkdir(parents=True, exist_ok=True)
    revision, _, devices = revision.partition("+")
    text = schematic_at(revision)
    if devices:
        sized = {name: line for line in schematic_at(devices).splitlines()
                 for name in DEVICES if f" {{name={name} " in line}
        if len(sized) != len(DEVICES):
            raise SystemExit(f"the DAMP at {devices} holds no line for some of {', '.join(DEVICES)}")
        lines = text.splitlines()
        for number, line in enumerate(lines):
            for name in DEVICES:
                if f" {{name={name} " in line:
                    lines[number] = sized[name]
        text = "\n".join(lines) + "\n"
    schematic = folder / "damp.sch"
    schematic.write_text(text)
    kit = spice.kit_path()
    environment = dict(os.environ, PDK=spice.KIT, XSCHEM_USER_LIBRARY_PATH=str(ROOT / "xschem"))
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(kit / "libs.tech" / "xschem" / "xschemrc"),
                    "--tcl", "set undo_type memory; set top_is_subckt 1", "-o", str(folder), str(schematic)],
                   cwd=folder, env=environment, capture_output=True, check=True)
    netlist = folder / "damp.spice"
    if not netlist.is_file() or "is missing" in netlist.read_text():
        raise SystemExit(f"xschem wrote no clean netlist of the DAMP at {revision}")
    return netlist


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("revisions", nargs="+")
    parser.add_argument("--points", default="typical:25,slow:125,fast:-40")
    parser.add_argument("--extracted", action="store_true",
                        help="loads from build/extracted, as signoff extract writes them")
    arguments = parser.parse_args()
    points = [(corner, int(temp)) for corner, temp in (point.split(":") for point in arguments.points.split(","))]
    loads = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in LOADS]
    if arguments.extracted:
        loads = [ROOT / "build" / "extracted" / f"{cell}.spice" for cell in EXTRACTED]
    for load in loads:
        if not load.is_file():
            raise SystemExit(f"{load} is missing")

    # run the bench on each revision's DAMP
    rows = []
    with tempfile.TemporaryDirectory() as scratch:
        scratch = Path(scratch)
        for revision in arguments.revisions:
            damp = netlist_at(revision, scratch / revision / "netlist")
            cells = scratch / revision / "cells.spice"
            cells.write_text("\n".join([damp.read_text()] + [load.read_text() for load in loads]))
            for corner, temp in points:
                folder = scratch / revision / f"{corner}_{temp}"
                spice.run_deck(ROOT / "benches" / "damp.sp", cells, folder, corner, temp)
                found = figures(read_gains(folder / "run.log"))
                rows.append([revision, f"{corner}, {temp} C"] + [f"{found[name]:.3f}" for name in SHOWN])

    # print one table row for each revision and point
    print("| commit | point | " + " | ".join(SHOWN) + " |")
    print("|---" * (len(SHOWN) + 2) + "|")
    for row in rows:
        print("| " + " | ".join(row) + " |")


if __name__ == "__main__":
    main()
