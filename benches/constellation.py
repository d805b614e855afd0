# Constellation bench
import math
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import short_form  # noqa: E402
from kinvec.analysis import AnalysisError  # noqa: E402
from kinvec.analysis import constellation as analysis  # noqa: E402
from kinvec.spice import SimulationError, run_text  # noqa: E402

DECK = ROOT / "benches" / "constellation.sp"
LIMITS = ROOT / "signoff" / "phase_shifter.limits.toml"
MARKER = "* RUN TABLE\n"
COLUMNS = ("sign_i", "gain_i", "sign_q", "gain_q", "ppf", "trim_i", "trim_q")
POINT = re.compile(r"^point (\S+) (\S+) (\S+)$")
DEFAULT_GHZ = 5.0

# ngspice's compose refuses about a thousand values, so longer run lists go to several processes
CHUNK = 512


def limits(path=LIMITS):
    """The RMS phase and amplitude limits that every ring must meet."""
    try:
        rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text())["spec"]}
        return rows["rms_phase_error"]["max"], rows["rms_amplitude_error"]["max"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise AnalysisError(f"{path}: no RMS limits ({error})") from None


def frequency(environment=os.environ):
    text = environment.get("SIGNOFF_FREQ_GHZ", "")
    if not text:
        return DEFAULT_GHZ * 1e9
    try:
        value = float(text)
    except ValueError:
        raise AnalysisError(f"SIGNOFF_FREQ_GHZ is {text!r}, not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise AnalysisError(f"SIGNOFF_FREQ_GHZ is {text!r}, not a positive frequency")
    return value * 1e9


def deck_text(runs, freq_hz, header, netlist, options=()):
    """The deck for RUNS; OPTIONS are control lines, such as 'option klu', put ahead of the run table."""
    title, _, body = DECK.read_text().partition("\n")
    if body.count(MARKER) != 1:
        raise AnalysisError(f"{DECK} must hold the line {MARKER.strip()!r} once")
    table = list(options)
    table += [f"compose {column} values " + " ".join(str(run[index]) for run in runs)
              for index, column in enumerate(COLUMNS)]
    table.append(f"set freq = {freq_hz:.9g}")
    body = body.replace(MARKER, "\n".join(table) + "\n")
    return "\n".join([title, f".include {header}", f".include {netlist}", body])


def points(log, count):
    """Output vectors of runs 0 to COUNT - 1 from the 'point' lines of a log."""
    found = {}
    for line in log.splitlines():
        if not line.startswith("point"):
            continue
        match = POINT.match(line.strip())
        if not match:
            raise AnalysisError(f"garbled line {line.strip()!r}")
        try:
            run = int(match.group(1))
            value = complex(float(match.group(2)), float(match.group(3)))
        except ValueError:
            raise AnalysisError(f"garbled line {line.strip()!r}") from None
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise AnalysisError(f"run {run} gave {value}")
        if run in found:
            raise AnalysisError(f"run {run} is printed twice")
        found[run] = value
    missing = [run for run in range(count) if run not in found]
    extra = [run for run in found if not 0 <= run < count]
    if missing or extra:
        raise AnalysisError(f"runs missing from the log: {missing[:8]}; unexpected runs: {extra[:8]}")
    return [found[run] for run in range(count)]


class Bench:
    def __init__(self, folder, header, netlist, freq_hz, options=()):
        self.folder, self.header, self.netlist, self.freq_hz = Path(folder), header, netlist, freq_hz
        self.options = tuple(options)

    def simulate(self, stage, runs):
        print(f"running {len(runs)} {stage} runs at {self.freq_hz / 1e9:g} GHz in {self.folder}", file=sys.stderr)
        values = []
        for start in range(0, len(runs), CHUNK):
            chunk = runs[start:start + CHUNK]
            name = stage if len(runs) <= CHUNK else f"{stage}{start // CHUNK}"
            log = run_text(deck_text(chunk, self.freq_hz, self.header, self.netlist, self.options), self.folder, name)
            values += points(log, len(chunk))
        return values


def calibrate(simulate):
    """PPF code and trims from 16 PPF runs and 14 trim runs; no sign is changed."""
    middle = analysis.TRIM_MIDDLE

    # run every PPF code with one branch on, trims at code 4
    runs = [analysis.I_ONLY + (code, middle, middle) for code in analysis.PPF_CODES]
    runs += [analysis.Q_ONLY + (code, middle, middle) for code in analysis.PPF_CODES]
    values = simulate("ppf", runs)
    i_vectors, q_vectors = analysis.ppf_vectors(dict(enumerate(values[:8])), dict(enumerate(values[8:])))
    differences = analysis.code_differences(i_vectors, q_vectors)
    balance = analysis.balance_code(differences)

    # sweep each trim at the balance code; code 4 is the PPF run made there
    codes = [code for code in analysis.TRIM_CODES if code != middle]
    runs = [analysis.I_ONLY + (balance, trim, middle) for trim in codes]
    runs += [analysis.Q_ONLY + (balance, middle, trim) for trim in codes]
    values = simulate("trim", runs)
    trims_i = {middle: i_vectors[balance], **dict(zip(codes, values[:len(codes)]))}
    trims_q = {middle: q_vectors[balance], **dict(zip(codes, values[len(codes):]))}

    choice = analysis.choose(i_vectors, q_vectors, analysis.trim_vectors(trims_i, "TRIM_I"),
                             analysis.trim_vectors(trims_q, "TRIM_Q"), balance)
    choice.update(balance=balance, differences=differences)
    return choice


def measure(simulate, choice, states):
    """Run every state at the chosen setting; the two full-scale axis states confirm it."""
    if len(set(states)) != len(states):
        raise AnalysisError("the state list holds a state twice")
    for axis in (analysis.I_ONLY, analysis.Q_ONLY):
        if axis not in states:
            raise AnalysisError(f"the state list lacks the axis state {axis} that confirms the calibration")
    setting = (choice["ppf"], choice["trim_i"], choice["trim_q"])
    measured = dict(zip(states, simulate("states", [state + setting for state in states])))
    v_i, v_q = measured[analysis.I_ONLY], measured[analysis.Q_ONLY]
    confirmed = {
        "confirmed_error": analysis.iq_error(v_i, v_q),
        "confirmed_db": analysis.difference_db(v_i, v_q),
        "confirmed_phase_deg": analysis.iq_phase_error(v_i, v_q),
    }
    return confirmed, measured


def run(simulate, states, phase_limit, amplitude_limit):
    choice = calibrate(simulate)
    confirmed, measured = measure(simulate, choice, states)
    result = analysis.figures(measured, phase_limit, amplitude_limit)
    result.update(choice)
    result.update(confirmed)
    result["measured"] = measured
    return result


def report(result):
    lines = [
        f"balance_code = {result['balance']}",
        f"ppf_code = {result['ppf']}",
        f"trim_i_code = {result['trim_i']}",
        f"trim_q_code = {result['trim_q']}",
        f"predicted_iq_error = {result['predicted_error']:.5f}",
        f"confirmed_iq_error = {result['confirmed_error']:.5f}",
        f"predicted_difference_db = {result['predicted_db']:.4f}",
        f"confirmed_difference_db = {result['confirmed_db']:.4f}",
        f"predicted_iq_phase_error_deg = {result['predicted_phase_deg']:.4f}",
        f"confirmed_iq_phase_error_deg = {result['confirmed_phase_deg']:.4f}",
        f"common_rotation_deg = {result['rotation_deg']:.3f}",
        f"common_gain_db = {result['gain_db']:.3f}",
    ]
    for index, (phase, amplitude) in sorted(result["rings"].items()):
        lines.append(f"ring{index}_rms_phase_error_deg = {phase:.4f}")
        lines.append(f"ring{index}_rms_amplitude_error_db = {amplitude:.4f}")
    lines += [
        f"rms_phase_error_deg = {result['rms_phase_error_deg']:.4f}",
        f"rms_amplitude_error_db = {result['rms_amplitude_error_db']:.4f}",
        f"amplitude_range_db = {result['amplitude_range_db']}",
    ]
    return "\n".join(lines)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as name:
        print(f"constellation: {name} is not set", file=sys.stderr)
        return 1

    try:
        bench = Bench(folder, header, netlist, frequency())
        result = run(bench.simulate, short_form.read(), *limits())
    except (AnalysisError, SimulationError, ValueError) as error:
        print(f"constellation: {error}", file=sys.stderr)
        return 1
    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
