# DAMP gain, trim range and trim steps
import cmath
import math

from kinvec.analysis import AnalysisError, read_tagged

TRIM_CODES = list(range(8))
HALVES = [0, 1]
FREQUENCIES_GHZ = [4, 5, 6]
EDGES_GHZ = [4, 6]
GAIN_GHZ = 5
REFERENCE = 4
TAG = "damp_gain"
CODES = [(code, half, ghz) for half in HALVES for code in TRIM_CODES for ghz in FREQUENCIES_GHZ]

# Every trim leg and the half-step leg add load conductance, so the gain falls as the code
# rises. Code 0 is the top of the range and code 7 its bottom. The half-step leg is half of
# TRIM0's leg, so the sixteen settings in order of rising conductance interleave the halves.
TOP = 0
BOTTOM = 7
SETTINGS = [(code, half) for code in TRIM_CODES for half in HALVES]


def label(code):
    trim, half, ghz = code
    return f"{trim} with HALF {half} at {ghz} GHz"


def finite(value):
    return math.isfinite(value.real) and math.isfinite(value.imag)


def gain_db(value):
    if value == 0:
        raise AnalysisError("a gain of zero has no value in dB")
    return 20 * math.log10(abs(value))


def check_gains(results):
    for code, value in results.items():
        try:
            value = complex(value)
        except (TypeError, ValueError):
            raise AnalysisError(f"code {label(code)}: {value!r} is not a gain") from None
        if not finite(value) or value == 0:
            raise AnalysisError(f"code {label(code)}: gain {value} is zero or not finite")


def steps(results, ghz):
    """Gain drop in dB and phase turn in degrees of each step between adjacent settings."""
    found = []
    for lower, upper in zip(SETTINGS, SETTINGS[1:]):
        before, after = results[(*lower, ghz)], results[(*upper, ghz)]
        drop = gain_db(before) - gain_db(after)
        turn = math.degrees(cmath.phase(after / before))
        found.append((drop, turn))
    return found


def figures(results):
    """The judged figures and each frequency's from {(code, half, ghz): gain}.

    Each gain is the differential output over the source's open-circuit voltage.
    """
    check_gains(results)
    found = {}

    # read the gain at the calibration code, HALF low
    found["gain_db"] = gain_db(results[REFERENCE, 0, GAIN_GHZ])
    for ghz in FREQUENCIES_GHZ:
        found[f"gain_{ghz}ghz_db"] = gain_db(results[REFERENCE, 0, ghz])

    # take the range above and below the calibration code, each half on its own
    ups, downs = [], []
    for ghz in FREQUENCIES_GHZ:
        up, down = [], []
        for half in HALVES:
            reference = gain_db(results[REFERENCE, half, ghz])
            up.append(gain_db(results[TOP, half, ghz]) - reference)
            down.append(gain_db(results[BOTTOM, half, ghz]) - reference)
        found[f"trim_up_{ghz}ghz_db"] = min(up)
        found[f"trim_down_{ghz}ghz_db"] = max(down)
        ups.append(min(up))
        downs.append(max(down))
    found["trim_up_db"] = min(ups)
    found["trim_down_db"] = max(downs)

    # take the steps between adjacent settings
    largest_steps, least_drops, turns = [], [], {}
    for ghz in FREQUENCIES_GHZ:
        drops, angles = zip(*steps(results, ghz))
        found[f"step_max_{ghz}ghz_db"] = max(abs(drop) for drop in drops)
        found[f"step_min_{ghz}ghz_db"] = min(drops)
        found[f"phase_turn_{ghz}ghz_deg"] = max(abs(angle) for angle in angles)
        largest_steps.append(found[f"step_max_{ghz}ghz_db"])
        least_drops.append(found[f"step_min_{ghz}ghz_db"])
        turns[ghz] = found[f"phase_turn_{ghz}ghz_deg"]
    found["step_max_db"] = max(largest_steps)
    found["step_min_db"] = min(least_drops)
    found["phase_turn_max_deg"] = max(turns[ghz] for ghz in EDGES_GHZ)
    return found


def parse_line(path, number, line):
    fields = line.split()
    where = f"{path}:{number}"
    if len(fields) != 6:
        raise AnalysisError(f"{where}: expected '{TAG} CODE HALF GHZ RE IM', got {line.strip()!r}")
    try:
        code = int(fields[1])
        half = int(fields[2])
        ghz = float(fields[3])
        gain = complex(float(fields[4]), float(fields[5]))
    except ValueError:
        raise AnalysisError(f"{where}: not a code, a half, a frequency and a gain in {line.strip()!r}") from None
    if not finite(gain):
        raise AnalysisError(f"{where}: NaN or infinite value in {line.strip()!r}")

    # Refuse a frequency off the bench's points rather than round it onto one.
    if not math.isfinite(ghz) or abs(ghz - round(ghz)) > 1e-6:
        raise AnalysisError(f"{where}: {fields[3]} GHz is not one of the bench's frequencies")
    return (code, half, round(ghz)), gain


def read_gains(path):
    """{(code, half, ghz): gain} from the bench's 'damp_gain' lines, every setting at 4, 5 and 6 GHz."""
    return read_tagged(path, TAG, parse_line, CODES, "gain", name=label)
