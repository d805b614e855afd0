# PPF study: constant-phase against constant-amplitude connection
import argparse
import cmath
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "benches"))

from kinvec.analysis import AnalysisError  # noqa: E402
from kinvec.analysis.ppf import iq_ratio, pick_by_magnitude, pick_by_phase, summarise  # noqa: E402
from kinvec.analysis.spice_data import read_complex  # noqa: E402
from kinvec.spice import run_deck  # noqa: E402
from ppf_post import centres as find_centres  # noqa: E402

DECK = ROOT / "benches" / "ppf_study.sp"
TRIM_DECK = ROOT / "benches" / "trim_study.sp"
TRIM_FREQS = (4, 5, 6)
POINTS = [(corner, temp) for corner in ("typical", "slow", "fast") for temp in (-40, 25, 125)]
CODES = range(8)

# In the constant-amplitude connection the second input of each pair is driven
# too: the Q resistors and the I capacitors take IN_P or IN_N in place of VSS.
CONSTANT_AMPLITUDE = {
    "XR2": (0, "IN_P"), "XRL20": (0, "IN_P"), "XRL21": (0, "IN_P"), "XRL22": (0, "IN_P"),
    "XR4": (0, "IN_N"), "XRL40": (0, "IN_N"), "XRL41": (0, "IN_N"), "XRL42": (0, "IN_N"),
    "XC1": (1, "IN_N"), "XC3": (1, "IN_P"),
}


def constant_amplitude(netlist):
    """Rewire the ppf subcircuit of NETLIST from the constant-phase connection."""
    lines, inside, changed = [], False, set()
    for line in netlist.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "ppf"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0] in CONSTANT_AMPLITUDE:
            node, net = CONSTANT_AMPLITUDE[words[0]]
            if words[1 + node] != "VSS":
                raise AnalysisError(f"{words[0]} has {words[1 + node]} where VSS was expected")
            words[1 + node] = net
            line = " ".join(words)
            changed.add(words[0])
        lines.append(line)
    missing = sorted(set(CONSTANT_AMPLITUDE) - changed)
    if missing:
        raise AnalysisError(f"the ppf subcircuit lacks {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def measure(folder, connection):
    """Centres, 5 GHz ratios and phases of every code, and the calibration choice."""
    centres = find_centres(folder, "node_")
    ratios, phases = [], []
    for code in CODES:
        _, at5_i = read_complex(folder / f"at5_i{code}")
        _, at5_q = read_complex(folder / f"at5_q{code}")
        ratio_db, phase = iq_ratio(at5_i[0], at5_q[0])
        ratios.append(ratio_db)
        phases.append(phase)

    # constant phase: choose by magnitude; constant amplitude: choose by phase
    chosen = pick_by_magnitude(ratios) if connection == "constant_phase" else pick_by_phase(phases)
    return {"centres": centres, "ratios": ratios, "phases": phases, "chosen": chosen,
            "summary": summarise(centres)}


def run_point(task):
    connection, netlist, corner, temp, work = task
    folder = work / connection / f"{corner}_{temp}"
    run_deck(DECK, netlist, folder, corner, temp)
    return connection, corner, temp, measure(folder, connection)


def measure_trims(folder):
    """Gain and phase of every trim code against code 4, and the I/Q phase at code 4."""
    found = {}
    for branch in "iq":
        vectors = [read_complex(folder / f"trim_{branch}{code}")[1] for code in CODES]
        if any(len(vector) != len(TRIM_FREQS) for vector in vectors):
            raise AnalysisError(f"{folder}: a trim run does not hold {len(TRIM_FREQS)} points")
        found[branch] = [[vector[point] / vectors[4][point] for vector in vectors] for point in range(len(TRIM_FREQS))]
        found[branch + "_code4"] = vectors[4]
    return found


def trim_row(corner, temp, m):
    gains = [20 * math.log10(abs(value)) for value in m["i"][1]]
    steps = []
    for point in range(len(TRIM_FREQS)):
        phases = [math.degrees(cmath.phase(value)) for value in m["i"][point] + m["q"][point]]
        # largest phase change between adjacent codes 2 to 6, in either branch
        steps.append(max(abs(phases[offset + code + 1] - phases[offset + code])
                         for offset in (0, 8) for code in range(2, 6)))
    iq = [iq_ratio(i, q) for i, q in zip(m["i_code4"], m["q_code4"])]
    return (f"| {corner} {temp} C | {gains[0]:+.2f} | {gains[7]:+.2f} | "
            + " | ".join(f"{step:.2f}" for step in steps) + " | "
            + " | ".join(f"{ratio:+.2f} dB, {phase:.2f}" for ratio, phase in iq) + " |")


def run_trims(task):
    netlist, corner, temp, work = task
    folder = work / "trims" / f"{corner}_{temp}"
    run_deck(TRIM_DECK, netlist, folder, corner, temp)
    return corner, temp, measure_trims(folder)


def tables(results, trims):
    heading = "| point | " + " | ".join(f"code {code}" for code in CODES) + " |"
    rule = "|---" * (len(CODES) + 1) + "|"
    out = ["# PPF study tables", "",
           "Generated by `make ppf-study` (benches/ppf_study.py); do not edit by hand.", ""]
    for connection in ("constant_phase", "constant_amplitude"):
        rows = [r for r in results if r[0] == connection]
        name = connection.replace("_", "-")
        out += [f"## {name.capitalize()} connection", "", "Centre in GHz:", "", heading, rule]
        out += [f"| {c} {t} C | " + " | ".join(f"{f / 1e9:.3f}" for f in m["centres"]) + " |" for _, c, t, m in rows]
        out += ["", "I/Q magnitude ratio at 5 GHz in dB:", "", heading, rule]
        out += [f"| {c} {t} C | " + " | ".join(f"{v:+.2f}" for v in m["ratios"]) + " |" for _, c, t, m in rows]
        out += ["", "Phase of Q against I at 5 GHz in degrees:", "", heading, rule]
        out += [f"| {c} {t} C | " + " | ".join(f"{v:.2f}" for v in m["phases"]) + " |" for _, c, t, m in rows]
        out += ["", "Range, spacing and the residual after choosing the code:", "",
                "| point | low GHz | high GHz | high / low | largest step | chosen code | ratio left, dB | phase error, deg |",
                "|---|---|---|---|---|---|---|---|"]
        for _, corner, temp, m in rows:
            s, k = m["summary"], m["chosen"]
            out.append(f"| {corner} {temp} C | {s['centre_low'] / 1e9:.3f} | {s['centre_high'] / 1e9:.3f} | "
                       f"{s['centre_high'] / s['centre_low']:.3f} | {s['step_ratio']:.3f} | {k} | "
                       f"{m['ratios'][k]:+.2f} | {m['phases'][k] - 90:+.2f} |")
        out.append("")
    out += ["## DAMP trims at the block output", "",
            "TRIM_I stepped with the I branch alone, TRIM_Q with the Q branch alone, PPF code 4. "
            "Gain of trim codes 0 and 7 against code 4 at 5 GHz, the largest phase change per trim step "
            "between codes 2 and 6, and Q against I with both trims at code 4.", "",
            "| point | code 0, dB | code 7, dB | step at 4 GHz, deg | step at 5 GHz, deg | step at 6 GHz, deg "
            "| Q against I at 4 GHz | Q against I at 5 GHz | Q against I at 6 GHz |",
            "|---|---|---|---|---|---|---|---|---|"]
    out += [trim_row(corner, temp, m) for corner, temp, m in trims]
    out.append("")
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=ROOT / "build" / "netlist" / "phase_shifter.spice", type=Path)
    parser.add_argument("--work", default=ROOT / "build" / "ppf_study", type=Path)
    parser.add_argument("--out", default=ROOT / "doc" / "ppf_study_tables.md", type=Path)
    parser.add_argument("--jobs", default=max(1, (os.cpu_count() or 2) // 2), type=int)
    options = parser.parse_args()

    # write the constant-amplitude netlist beside the runs
    options.work.mkdir(parents=True, exist_ok=True)
    variant = options.work / "phase_shifter_constant_amplitude.spice"
    variant.write_text(constant_amplitude(options.netlist.read_text()))

    tasks = [(connection, netlist, corner, temp, options.work)
             for connection, netlist in (("constant_phase", options.netlist), ("constant_amplitude", variant))
             for corner, temp in POINTS]
    with ThreadPoolExecutor(options.jobs) as pool:
        results = list(pool.map(run_point, tasks))
        trims = list(pool.map(run_trims, [(options.netlist, corner, temp, options.work) for corner, temp in POINTS]))

    options.out.write_text(tables(results, trims))
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
