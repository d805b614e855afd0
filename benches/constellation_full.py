# Full constellation sweep at every corner
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import constellation as bench  # noqa: E402
import short_form  # noqa: E402
from kinvec.analysis import AnalysisError  # noqa: E402
from kinvec.analysis import constellation as analysis  # noqa: E402
from kinvec.analysis.impedance import CODES as SHORT_CODES  # noqa: E402
from kinvec.analysis.impedance import label, read_zout, zout_change_pct  # noqa: E402
from kinvec.spice import figures, header, run_deck  # noqa: E402

NETLIST = ROOT / "build" / "netlist" / "phase_shifter.spice"
UNIT_NETLIST = ROOT / "build" / "netlist" / "vga_unit.spice"
IMPEDANCE_DECK = ROOT / "benches" / "impedance.sp"
ADMITTANCE_DECK = ROOT / "benches" / "unit_admittance.sp"
VGA_CODES = [(gain_i, gain_q) for gain_i in analysis.CODES for gain_q in analysis.CODES]
ADMITTANCE = ["unit_ua", "g_b_high_us", "c_b_high_ff", "g_b_low_us", "c_b_low_ff", "g_change_us", "c_change_ff"]
RUNS = ROOT / "build" / "constellation"
TABLES = ROOT / "doc" / "constellation_tables.md"
PLOT = ROOT / "doc" / "constellation.png"
POINTS = [(corner, temp) for corner in ("typical", "slow", "fast") for temp in (-40, 25, 125)]
PLOTTED = [("typical", 25), ("slow", 125), ("fast", -40)]


def every_state():
    return [(sign_i, gain_i, sign_q, gain_q) for sign_i in (0, 1) for gain_i in analysis.CODES
            for sign_q in (0, 1) for gain_q in analysis.CODES]


def sweep(point, netlist=NETLIST, freq_hz=5e9):
    corner, temp = point
    folder = RUNS / f"{corner}_{temp}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner, temp) + "\n")
    simulator = bench.Bench(folder, folder / "header.spice", netlist.resolve(), freq_hz)
    return bench.run(simulator.simulate, every_state(), *bench.limits())


def impedance_deck(codes):
    """The impedance bench with its code table replaced by CODES."""
    text = IMPEDANCE_DECK.read_text()
    for index, column in enumerate(("gain_i", "gain_q")):
        start = f"compose {column} values "
        lines = [line for line in text.splitlines() if line.startswith(start)]
        if len(lines) != 1:
            raise AnalysisError(f"{IMPEDANCE_DECK} must hold one line starting {start!r}")
        text = text.replace(lines[0], start + " ".join(str(code[index]) for code in codes))
    return text


def impedance(point, netlist=NETLIST):
    """Output impedance of every VGA code, and the change over all of them and over the short form."""
    corner, temp = point
    folder = RUNS / f"{corner}_{temp}" / "impedance"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "impedance.sp").write_text(impedance_deck(VGA_CODES))
    run_deck(folder / "impedance.sp", netlist, folder, corner, temp)
    found = read_zout(folder / "run.log", VGA_CODES)
    short = {label(*code): found[label(*code)] for code in SHORT_CODES}
    magnitudes = [abs(value) for value in found.values()]
    return {"all": zout_change_pct(found), "short": zout_change_pct(short),
            "low": min(magnitudes), "high": max(magnitudes)}


def admittance(point, netlist=UNIT_NETLIST):
    corner, temp = point
    folder = RUNS / f"{corner}_{temp}" / "unit_admittance"
    values = figures(run_deck(ADMITTANCE_DECK, netlist, folder, corner, temp))
    missing = [name for name in ADMITTANCE if len(values.get(name, [])) != 1]
    if missing:
        raise AnalysisError(f"{folder}: the admittance deck printed no single {', '.join(missing)}")
    return {name: values[name][0] for name in ADMITTANCE}


def summary(result):
    """Figures of the full sweep, and of its short-form subset for comparison."""
    measured = result["measured"]
    limits = bench.limits()
    short = analysis.figures({state: measured[state] for state in short_form.read()}, *limits)
    found = analysis.errors(measured)
    window = [state for state in found if analysis.in_window(state)]
    worst = max(window, key=lambda state: abs(analysis.wrap_deg(found[state][0] - result["rotation_deg"])))
    return {
        "setting": f"{result['ppf']}/{result['trim_i']}/{result['trim_q']}",
        "error": result["confirmed_error"],
        "confirmed": result["confirmed_db"],
        "iq_phase": result["confirmed_phase_deg"],
        "rms_phase": result["rms_phase_error_deg"],
        "rms_amplitude": result["rms_amplitude_error_db"],
        "range": result["amplitude_range_db"],
        "short_phase": short["rms_phase_error_deg"],
        "short_amplitude": short["rms_amplitude_error_db"],
        "step": analysis.mean_phase_step(measured),
        "worst_state": worst,
        "worst_phase": analysis.wrap_deg(found[worst][0] - result["rotation_deg"]),
    }


def plot(results, path=PLOT):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, len(PLOTTED), figsize=(4 * len(PLOTTED), 4.2))
    for axis, point in zip(axes, PLOTTED):
        result = results[point]
        scale = 10 ** (result["gain_db"] / 20) * math.e ** (1j * math.radians(result["rotation_deg"]))
        measured = [value / scale for value in result["measured"].values()]
        ideal = [analysis.ideal(state) for state in result["measured"]]

        # draw the lattice, the measured states and the window
        axis.plot([value.real for value in ideal], [value.imag for value in ideal], "+", color="0.7", markersize=4)
        axis.plot([value.real for value in measured], [value.imag for value in measured], ".", markersize=2)
        for radius in (15, 15 * 10 ** (-6 / 20)):
            angles = [math.radians(step) for step in range(361)]
            axis.plot([radius * math.cos(a) for a in angles], [radius * math.sin(a) for a in angles], "k:", linewidth=0.6)
        axis.set_aspect("equal")
        axis.set_title(f"{point[0]}, {point[1]} C: {result['rms_phase_error_deg']:.2f} deg, "
                       f"{result['rms_amplitude_error_db']:.3f} dB RMS", fontsize=9)
        axis.set_xlabel("I")
    axes[0].set_ylabel("Q")
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Description": "Generated by make constellation (benches/constellation_full.py)"})
    pyplot.close(figure)


def impedance_table(found):
    lines = [
        "",
        "## Output impedance",
        "",
        "Differential output impedance at 5 GHz with the input terminated, PPF and trims at code 4, "
        "for all 256 VGA codes (both signs low) and for the 18 codes of the signoff bench, from the same run.",
        "",
        "| corner | temp (C) | change, 256 codes (%) | change, 18 codes (%) | smallest abs(Z) (ohm) | largest abs(Z) (ohm) |",
        "|---|---|---|---|---|---|",
    ]
    for (corner, temp), values in found.items():
        lines.append(f"| {corner} | {temp} | {values['all']:.3f} | {values['short']:.3f} "
                     f"| {values['low']:.2f} | {values['high']:.2f} |")
    return lines


def admittance_table(found):
    lines = [
        "",
        "## VGA unit output admittance",
        "",
        "One `vga_unit` from the schematic at 5 GHz, its gates at AC ground and VB from a copy of the bias replica, "
        "with B high and with B low (`benches/unit_admittance.sp`). G is the differential conductance and C the "
        "differential capacitance.",
        "",
        "| corner | temp (C) | unit (uA) | G, B high (uS) | C, B high (fF) | G, B low (uS) | C, B low (fF) "
        "| G change (uS) | C change (fF) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for (corner, temp), values in found.items():
        lines.append(f"| {corner} | {temp} | " + " | ".join(f"{values[name]:.4g}" for name in ADMITTANCE) + " |")
    return lines


def tables(summaries):
    lines = [
        "# Full constellation sweep",
        "",
        "Generated by `make constellation` (benches/constellation_full.py) from the schematic netlist; "
        "run it again to change these tables.",
        "",
        "All 1024 states at 5 GHz after calibration. The RMS figures are over the 6 dB window (564 states, "
        "532 distinct points); the short-form columns take the 64 states of the signoff bench from the same runs. "
        "Setting is PPF code / TRIM_I / TRIM_Q, and the I/Q error, difference and phase error are those confirmed "
        "by the two full-scale axis states.",
        "",
        "| corner | temp (C) | setting | I/Q error | I/Q difference (dB) | I/Q phase error (deg) | RMS phase (deg) | RMS amplitude (dB) "
        "| range (dB) | short-form phase (deg) | short-form amplitude (dB) | mean step (deg) | worst state | its phase error (deg) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for (corner, temp), found in summaries.items():
        lines.append(
            f"| {corner} | {temp} | {found['setting']} | {found['error']:.4f} | {found['confirmed']:.4f} | {found['iq_phase']:.3f} "
            f"| {found['rms_phase']:.3f} | {found['rms_amplitude']:.4f} | {found['range']} "
            f"| {found['short_phase']:.3f} | {found['short_amplitude']:.4f} | {found['step']:.4f} "
            f"| {found['worst_state']} | {found['worst_phase']:.2f} |")
    return lines


def main():
    workers = int(os.environ.get("JOBS", os.cpu_count() or 1))
    print(f"sweeping 1024 states at {len(POINTS)} corner points with {workers} workers")
    with ProcessPoolExecutor(max_workers=workers) as pool:
        results = dict(zip(POINTS, pool.map(sweep, POINTS)))
        impedances = dict(zip(POINTS, pool.map(impedance, POINTS)))
        admittances = dict(zip(POINTS, pool.map(admittance, POINTS)))
    summaries = {point: summary(result) for point, result in results.items()}
    lines = tables(summaries) + impedance_table(impedances) + admittance_table(admittances)
    TABLES.write_text("\n".join(lines) + "\n")
    print(f"wrote {TABLES}")
    plot(results)
    print(f"wrote {PLOT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
