# Block stand-in with extracted cells
import argparse
import fcntl
import hashlib
import json
import math
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import constellation  # noqa: E402
import short_form  # noqa: E402
from kinvec import spice  # noqa: E402
from kinvec.analysis import AnalysisError  # noqa: E402

SCHEMATIC = ROOT / "build" / "netlist" / "phase_shifter.spice"
SIGNOFF_RUN = ROOT / "build" / "signoff" / "phase_shifter"
DECK = ROOT / "benches" / "standin.sp"
DOC = ROOT / "doc" / "standin.md"
CORNER, TEMP, FREQ_HZ = "typical", 25, 5e9
OPTIONS = ("option klu",)

STATES = ("I only", "Q only", "both")
STAGES = {
    "in": "block input",
    "ppf_i": "PPF output, I",
    "ppf_q": "PPF output, Q",
    "gate_i": "DAMP gates, I",
    "gate_q": "DAMP gates, Q",
    "damp_i": "DAMP output, I",
    "damp_q": "DAMP output, Q",
    "switch_i": "quadrant switch output, I",
    "switch_q": "quadrant switch output, Q",
    "out": "block output",
}
POINT = (
    ("rms_phase_error_deg", "RMS phase error (deg)", 4),
    ("rms_amplitude_error_db", "RMS amplitude error (dB)", 4),
    ("confirmed_error", "confirmed I/Q error", 5),
    ("confirmed_phase_deg", "confirmed I/Q phase error (deg)", 3),
    ("confirmed_db", "confirmed I/Q difference (dB)", 3),
    ("setting", "PPF code, TRIM_I, TRIM_Q", None),
)
AMPLITUDE = re.compile(r"^amplitude (\d+) (\w+) (\S+)$")
TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)$")


class StandinError(Exception):
    pass


def statements(text):
    """Lines with their continuation lines joined, as (first line index, last line index, text)."""
    found = []
    for index, line in enumerate(text.splitlines()):
        if line.startswith("+") and found:
            first, _, joined = found[-1]
            found[-1] = (first, index, joined + " " + line[1:])
        else:
            found.append((index, index, line))
    return found


def subcircuits(text, source):
    """{name: (first line, last line, ports)} of every .subckt block in TEXT, names in lower case."""
    found, open_block = {}, None
    for first, last, line in statements(text):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if open_block or len(fields) < 2:
                raise StandinError(f"{source}: line {first + 1}: cannot read {line.strip()!r}")
            ports = [field for field in fields[2:] if "=" not in field]
            open_block = (fields[1].lower(), first, ports)
        elif keyword == ".ends":
            if not open_block:
                raise StandinError(f"{source}: line {first + 1}: .ends without .subckt")
            name, start, ports = open_block
            if name in found:
                raise StandinError(f"{source}: subcircuit {name} is defined twice")
            found[name] = (start, last, ports)
            open_block = None
    if open_block:
        raise StandinError(f"{source}: subcircuit {open_block[0]} has no .ends")
    return found


def substitute(schematic, cell, extracted, source):
    """SCHEMATIC with the subcircuit CELL replaced by the one of that name in EXTRACTED, read from SOURCE."""
    cell = cell.lower()
    block = subcircuits(schematic, "the block's schematic netlist")
    if cell not in block:
        raise StandinError(f"the block's schematic netlist has no subcircuit {cell}")
    replacement = subcircuits(extracted, source)
    if cell not in replacement:
        raise StandinError(f"{source}: no subcircuit {cell}")

    # the ports must stand in the same order, since the block's instances connect by position
    ports = [port.lower() for port in block[cell][2]]
    found = [port.lower() for port in replacement[cell][2]]
    if found != ports:
        raise StandinError(f"{source}: subcircuit {cell} has the ports {' '.join(found)}, "
                           f"the schematic {' '.join(ports)}")

    lines = schematic.splitlines()
    start, end, _ = block[cell]
    first, last, _ = replacement[cell]
    body = extracted.splitlines()[first:last + 1]
    header = f"* {cell}: extraction from {source}"
    return "\n".join(lines[:start] + [header] + body + lines[end + 1:]) + "\n"


def standin_netlist(cells, extracted=SIGNOFF_RUN / "netlists", schematic=SCHEMATIC):
    """The block's schematic netlist with each of CELLS replaced by its extraction."""
    if not Path(schematic).is_file():
        raise StandinError(f"{schematic}: no such file; make builds it")
    text = Path(schematic).read_text()
    for cell in cells:
        path = Path(extracted) / f"{cell}.spice"
        if not path.is_file():
            raise StandinError(f"{path}: no extraction of {cell}; signoff run writes it for a laid-out cell")
        text = substitute(text, cell, path.read_text(), path)
    return text


def amplitudes(log):
    """{(state, stage): differential amplitude in V} from the 'amplitude' lines of a log."""
    found = {}
    for line in log.splitlines():
        if not line.startswith("amplitude"):
            continue
        match = AMPLITUDE.match(line.strip())
        if not match or int(match.group(1)) >= len(STATES) or match.group(2) not in STAGES:
            raise StandinError(f"garbled line {line.strip()!r}")
        try:
            value = float(match.group(3))
        except ValueError:
            raise StandinError(f"garbled line {line.strip()!r}") from None
        if not value == value or value <= 0 or value == float("inf"):
            raise StandinError(f"amplitude {value} in {line.strip()!r}")
        found[(STATES[int(match.group(1))], match.group(2))] = value
    missing = [(state, stage) for state in STATES for stage in STAGES if (state, stage) not in found]
    if missing:
        raise StandinError(f"no amplitude for {missing[:4]}")
    return found


def run_times(log):
    """Time of each timed run: the steps between the cumulative analysis times after the amplitudes."""
    marks = [float(match.group(1)) for match in map(TIME.match, (line.strip() for line in log.splitlines())) if match]
    if len(marks) != 4:
        raise StandinError(f"expected four time marks in the log, found {len(marks)}")
    return [later - earlier for earlier, later in zip(marks, marks[1:])]


def write_inputs(netlist_text, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text(netlist_text)
    header = folder / "header.spice"
    header.write_text(spice.header(CORNER, TEMP) + "\n")
    return header, netlist


def stage_amplitudes(netlist_text, folder):
    """Amplitude of every stage in every state, and the time of each of three runs, from one process."""
    header, netlist = write_inputs(netlist_text, folder)
    title, _, body = DECK.read_text().partition("\n")
    log = spice.run_text("\n".join([title, f".include {header}", f".include {netlist}", body]), folder, "amplitudes")
    return amplitudes(log), run_times(log)


def measure(name, netlist_text, folder):
    """Stage amplitudes, the least of three run times and one calibrated constellation point."""
    print(f"standin: {name}: amplitudes and run time in {folder}", flush=True)
    found, times = stage_amplitudes(netlist_text, folder)
    found = {"amplitudes": found, "run_s": min(times)}

    # one calibrated point through the constellation bench's own code
    print(f"standin: {name}: constellation point in {folder}", flush=True)
    header, netlist = write_inputs(netlist_text, folder)
    bench = constellation.Bench(folder, str(header), str(netlist), FREQ_HZ, OPTIONS)
    point = constellation.run(bench.simulate, short_form.read(), *constellation.limits())
    point["setting"] = f"{point['ppf']}, {point['trim_i']}, {point['trim_q']}"
    found["point"] = {key: point[key] for key, _, _ in POINT}
    print(f"standin: {name}: done", flush=True)
    return found


def shown(state, stage):
    """A single-branch state shows its own branch's stages, the block input and output."""
    other = {"I only": "_q", "Q only": "_i"}.get(state)
    return other is None or not stage.endswith(other)


def table(schematic, standin):
    """Markdown tables of the stand-in beside the schematic."""
    lines = ["| state | node | schematic (V) | stand-in (V) | change (dB) |", "|---|---|---|---|---|"]
    for state in STATES:
        for stage, label in STAGES.items():
            if not shown(state, stage):
                continue
            before = schematic["amplitudes"][(state, stage)]
            after = standin["amplitudes"][(state, stage)]
            lines.append(f"| {state} | {label} | {before:.4f} | {after:.4f} | {20 * math.log10(after / before):+.2f} |")
    lines += ["", "| figure | schematic | stand-in |", "|---|---|---|"]
    for key, label, digits in POINT:
        before, after = schematic["point"][key], standin["point"][key]
        if digits is None:
            lines.append(f"| {label} | {before} | {after} |")
        else:
            lines.append(f"| {label} | {before:.{digits}f} | {after:.{digits}f} |")
    lines.append(f"| one `ac` run, least of three (s) | {schematic['run_s']:.3f} | {standin['run_s']:.3f} |")
    return "\n".join(lines)


def source_run(cells, folder=SIGNOFF_RUN):
    """The sign-off run whose extractions are used; a layout changed since that run fails."""
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
        inputs, verdict = report["inputs"], report["verdict"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise StandinError(f"{path}: cannot read the last sign-off run's report ({error})") from None
    for cell in cells:
        name = f"build/gds/{cell}.gds"
        layout = ROOT / name
        if name not in inputs:
            raise StandinError(f"{path}: the sign-off run read no {name}")
        if not layout.is_file() or hashlib.sha256(layout.read_bytes()).hexdigest() != inputs[name]:
            raise StandinError(f"{layout} has changed since the sign-off run of {path}; run signoff again")
    written = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc)
    return f"`signoff run` whose report was written at {written:%Y-%m-%d %H:%M} UTC (verdict {verdict})"


def commit(root=ROOT):
    """The commit of the sources, marked dirty when a tracked file other than this study's report differs."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                              f":(exclude){DOC.relative_to(ROOT)}"], cwd=root, capture_output=True, text=True)
    if head.returncode != 0 or changed.returncode != 0:
        raise StandinError(f"git cannot name the commit: {(head.stderr + changed.stderr).strip()}")
    return head.stdout.strip() + ("-dirty" if changed.stdout.strip() else "")


def section(cells, text, made):
    title = "## " + (", ".join(sorted(cells)) + " extracted")
    return "\n".join([title, "", made, "", text, ""])


def write_doc(cells, text, made, path=DOC):
    """Put this cell list's section into the document, keeping the sections of other lists."""
    head = ["# Block stand-in", "",
            "Generated by `make standin` (`benches/standin.py`). Each section replaces the named cells in the "
            "block's schematic netlist by their extractions from a sign-off run and compares the block with its "
            f"schematic at the typical corner, {TEMP} C and {FREQ_HZ / 1e9:g} GHz, with KLU and one thread. The "
            "amplitudes are differential, for a 1 V open-circuit source of 100 ohm behind 8 pF per side, at PPF "
            "code 4 with both trims at code 4 and both signs positive, and the gains at 15 for a branch that is on. "
            "The constellation point is the constellation bench's calibration and short form.", ""]

    # hold a lock, since several studies can finish at once
    with open(Path(path).with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        sections = {}
        if Path(path).is_file():
            for block in Path(path).read_text().split("\n## ")[1:]:
                sections["## " + block.splitlines()[0].strip()] = "## " + block.rstrip("\n") + "\n"
        new = section(cells, text, made)
        sections[new.splitlines()[0]] = new
        Path(path).write_text("\n".join(head) + "\n" + "\n".join(sections[key] for key in sorted(sections)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/standin.py",
                                     description="The block with laid-out cells replaced by their extractions.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "standin")
    parser.add_argument("--no-doc", action="store_true", help="print the tables without writing doc/standin.md")
    arguments = parser.parse_args(argv)
    cells = sorted(set(cell.lower() for cell in arguments.cells))

    try:
        made = f"Made on commit {commit()} from the extractions of the {source_run(cells, SIGNOFF_RUN)}."
        netlist = standin_netlist(cells, SIGNOFF_RUN / "netlists", SCHEMATIC)
        schematic = SCHEMATIC.read_text()
        folder = arguments.folder / "_".join(cells)
        with ProcessPoolExecutor(max_workers=2) as pool:
            jobs = [pool.submit(measure, "schematic", schematic, folder / "schematic"),
                    pool.submit(measure, "stand-in", netlist, folder / "standin")]
            before, after = (job.result() for job in jobs)
    except (StandinError, AnalysisError, spice.SimulationError) as error:
        print(f"standin: {error}", file=sys.stderr)
        return 1

    text = table(before, after)
    print(made)
    print(text)
    if not arguments.no_doc:
        write_doc(cells, text, made)
        print(f"standin: wrote {DOC.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
