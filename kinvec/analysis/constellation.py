# Constellation calibration and figures
import cmath
import math

from kinvec.analysis import AnalysisError
from kinvec.analysis.ppf import iq_phase_error, nearest, wrap_deg

FULL_SCALE = 15
CODES = range(16)
PPF_CODES = range(8)
TRIM_CODES = range(8)
TRIM_MIDDLE = 4
WINDOW_DB = 6
RING_DB = 1
RINGS = 8

# predicted I/Q errors closer than this are a tie; 0.003 costs at most about 0.06 deg and 0.01 dB RMS
TIE_ERROR = 0.003

# a state is (SIGN_I, GAIN_I, SIGN_Q, GAIN_Q); SIGN low is positive
I_ONLY = (0, FULL_SCALE, 0, 0)
Q_ONLY = (0, 0, 0, FULL_SCALE)


def check_state(state):
    if len(state) != 4:
        raise AnalysisError(f"state {state} does not have four fields")
    sign_i, gain_i, sign_q, gain_q = state
    if sign_i not in (0, 1) or sign_q not in (0, 1):
        raise AnalysisError(f"state {state} has a sign that is not 0 or 1")
    if gain_i not in CODES or gain_q not in CODES:
        raise AnalysisError(f"state {state} has a gain outside 0 to 15")


def ideal(state):
    check_state(state)
    sign_i, gain_i, sign_q, gain_q = state
    return complex(-gain_i if sign_i else gain_i, -gain_q if sign_q else gain_q)


def depth_db(state):
    magnitude = abs(ideal(state))
    if magnitude == 0:
        return math.inf
    return -20 * math.log10(magnitude / FULL_SCALE)


def ring(state):
    """Ring index counted down from full scale, 0 for the first dB below it.

    States outside the full-scale circle, and the zero state, belong to no ring.
    """
    depth = depth_db(state)
    if math.isinf(depth) or depth < -1e-9:
        return None
    return int(max(depth, 0) // RING_DB)


def in_window(state):
    return ring(state) is not None and ring(state) < WINDOW_DB // RING_DB


def check_measured(measured):
    if not measured:
        raise AnalysisError("no measured states")
    for state, value in measured.items():
        check_state(state)
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise AnalysisError(f"state {state} was measured as {value}")
        if value == 0 and ideal(state) != 0:
            raise AnalysisError(f"state {state} was measured as zero, which has no phase")


def errors(measured):
    """Phase error in degrees and amplitude error in dB of every state with an ideal vector."""
    check_measured(measured)
    found = {}
    for state, value in measured.items():
        target = ideal(state)
        if target == 0:
            continue
        phase = wrap_deg(math.degrees(cmath.phase(value) - cmath.phase(target)))
        amplitude = 20 * math.log10(abs(value) / abs(target))
        found[state] = (phase, amplitude)
    return found


def common(found, states):
    """Circular mean of the phase errors and mean of the dB errors over STATES."""
    if not states:
        raise AnalysisError("no states in the window to take the common rotation and gain from")
    # errors spread evenly round the circle have no mean direction; any rotation then leaves them large
    total = sum(cmath.exp(1j * math.radians(found[state][0])) for state in states)
    rotation = math.degrees(cmath.phase(total))
    gain = sum(found[state][1] for state in states) / len(states)
    return rotation, gain


def rms(values):
    return math.sqrt(sum(value * value for value in values) / len(values))


def corrected(found, rotation, gain, states):
    phases = [wrap_deg(found[state][0] - rotation) for state in states]
    amplitudes = [found[state][1] - gain for state in states]
    return rms(phases), rms(amplitudes)


def amplitude_range(rings, phase_limit, amplitude_limit):
    """Depth in dB of the lowest ring down to which every ring meets both limits."""
    depth = 0
    for index in range(RINGS):
        if index not in rings:
            raise AnalysisError(f"ring {index} ({index}-{index + 1} dB below full scale) has no state")
        phase, amplitude = rings[index]
        if phase > phase_limit or amplitude > amplitude_limit:
            break
        depth = (index + 1) * RING_DB
    return depth


def figures(measured, phase_limit, amplitude_limit):
    """RMS errors over the window, per-ring RMS errors and the amplitude range of MEASURED."""
    found = errors(measured)
    window = [state for state in found if in_window(state)]
    rotation, gain = common(found, window)
    rms_phase, rms_amplitude = corrected(found, rotation, gain, window)

    # judge each ring alone, with the window's rotation and gain
    rings = {}
    for index in range(RINGS):
        members = [state for state in found if ring(state) == index]
        if members:
            rings[index] = corrected(found, rotation, gain, members)

    return {
        "rms_phase_error_deg": rms_phase,
        "rms_amplitude_error_db": rms_amplitude,
        "amplitude_range_db": amplitude_range(rings, phase_limit, amplitude_limit),
        "rotation_deg": rotation,
        "gain_db": gain,
        "window_states": len(window),
        "rings": rings,
    }


def mean_phase_step(measured):
    """Mean step between adjacent measured phases of the distinct window points, around the circle."""
    check_measured(measured)

    # keep one state per lattice point, the one with its signs low
    points = {}
    for state in sorted(measured):
        if in_window(state):
            points.setdefault(ideal(state), measured[state])
    if len(points) < 2:
        raise AnalysisError(f"{len(points)} distinct window points, at least two are needed")
    phases = sorted(math.degrees(cmath.phase(value)) % 360 for value in points.values())
    steps = [high - low for low, high in zip(phases, phases[1:])] + [phases[0] + 360 - phases[-1]]
    return sum(steps) / len(steps)


# calibration

def difference_db(v_i, v_q):
    """I-only over Q-only magnitude in dB."""
    if v_i == 0 or v_q == 0:
        raise AnalysisError("an I or Q vector of zero has no magnitude ratio")
    for value in (v_i, v_q):
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise AnalysisError(f"calibration vector {value} is not finite")
    return 20 * math.log10(abs(v_i) / abs(v_q))


def iq_error(v_i, v_q):
    """abs(V_Q / (j V_I) - 1), zero when Q leads I by 90 degrees at equal magnitude."""
    if v_i == 0:
        raise AnalysisError("an I vector of zero has no I/Q error")
    return abs(v_q / (1j * v_i) - 1)


def check_vector(value, run):
    """Refuse a zero or non-finite calibration vector, naming its run."""
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise AnalysisError(f"{run} was measured as {value}, which is not finite")
    if value == 0:
        raise AnalysisError(f"{run} was measured as zero")
    return value


def ppf_vectors(i_only, q_only):
    """I-only and Q-only vectors of the eight PPF codes, each checked."""
    vectors = []
    for name, runs in (("I-only", i_only), ("Q-only", q_only)):
        if sorted(runs) != list(PPF_CODES):
            raise AnalysisError(f"{name} runs cover PPF codes {sorted(runs)}, not 0 to 7")
        vectors.append([check_vector(runs[code], f"the {name} run at PPF code {code}") for code in PPF_CODES])
    return vectors


def code_differences(i_vectors, q_vectors):
    """I/Q difference in dB of each PPF code from the vectors that ppf_vectors gives."""
    return [difference_db(v_i, v_q) for v_i, v_q in zip(i_vectors, q_vectors)]


def balance_code(differences):
    """PPF code whose I/Q difference is nearest 0 dB; the lower code wins a tie."""
    return nearest(differences, 0.0)


def trim_vectors(runs, name):
    """One branch's vectors at trim codes 0 to 7, code 4 being the PPF run at the balance code."""
    missing = [code for code in TRIM_CODES if code not in runs]
    extra = [code for code in runs if code not in TRIM_CODES]
    if missing or extra:
        raise AnalysisError(f"{name} trim runs lack codes {missing} and hold codes {extra} beyond 0 to 7")
    return [check_vector(runs[code], f"the {name} run at trim code {code}") for code in TRIM_CODES]


def choose(i_vectors, q_vectors, trims_i, trims_q, balance):
    """PPF code, TRIM_I and TRIM_Q whose predicted I/Q error is smallest.

    Each trim scales its branch by T(trim) / T(4), measured at the balance code. Candidates
    within TIE_ERROR of the smallest tie, and a tie goes to the trims nearest code 4, then the
    balance code, then the lower TRIM_I, the lower PPF code and the lower TRIM_Q.
    """
    for name, values in (("I-only PPF", i_vectors), ("Q-only PPF", q_vectors),
                         ("TRIM_I", trims_i), ("TRIM_Q", trims_q)):
        if len(values) != 8:
            raise AnalysisError(f"{name} has {len(values)} vectors, 8 are needed")
        for code, value in enumerate(values):
            check_vector(value, f"the {name} run at code {code}")
    if balance not in PPF_CODES:
        raise AnalysisError(f"balance code {balance} is not a PPF code")

    # predict every setting from the complex runs
    candidates = []
    for code in PPF_CODES:
        for trim_i in TRIM_CODES:
            v_i = i_vectors[code] * trims_i[trim_i] / trims_i[TRIM_MIDDLE]
            for trim_q in TRIM_CODES:
                v_q = q_vectors[code] * trims_q[trim_q] / trims_q[TRIM_MIDDLE]
                candidates.append((iq_error(v_i, v_q), code, trim_i, trim_q, v_i, v_q))

    best = min(candidate[0] for candidate in candidates)
    tied = [candidate for candidate in candidates if candidate[0] <= best + TIE_ERROR]
    error, code, trim_i, trim_q, v_i, v_q = min(tied, key=lambda c: (
        abs(c[2] - TRIM_MIDDLE) + abs(c[3] - TRIM_MIDDLE), c[1] != balance, c[2], c[1], c[3]))
    return {"ppf": code, "trim_i": trim_i, "trim_q": trim_q, "predicted_error": error,
            "predicted_db": difference_db(v_i, v_q), "predicted_phase_deg": iq_phase_error(v_i, v_q)}
