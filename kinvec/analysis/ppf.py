# Polyphase filter centre and code spacing
import cmath
import math

from kinvec.analysis import AnalysisError
from kinvec.analysis.spice_data import read_complex

CODES = range(8)
SWEEP_START = 1.5e9
SWEEP_STOP = 20e9
SWEEP_POINTS = 401

# wrdata keeps nine significant digits, which scatters the steps read back by about 1e-8
SPACING_TOLERANCE = 1e-6


def log_sweep(start_hz, stop_hz, points):
    ratio = stop_hz / start_hz
    return [start_hz * ratio ** (index / (points - 1)) for index in range(points - 1)] + [stop_hz]


def image_rejection(v_i, v_q):
    wanted = abs(v_i - 1j * v_q)
    image = abs(v_i + 1j * v_q)
    if image == 0:
        if wanted == 0:
            raise AnalysisError("I and Q are both zero, so the image rejection is undefined")
        return math.inf
    return wanted / image


def check_sweep(freqs):
    if len(freqs) < SWEEP_POINTS:
        raise AnalysisError(f"sweep has {len(freqs)} points, at least {SWEEP_POINTS} are needed")
    if not all(math.isfinite(freq) and freq > 0 for freq in freqs):
        raise AnalysisError("sweep holds a frequency that is not a positive finite number")
    if freqs[0] > SWEEP_START:
        raise AnalysisError(f"sweep starts at {freqs[0]:g} Hz, above {SWEEP_START:g} Hz")
    if freqs[-1] < SWEEP_STOP:
        raise AnalysisError(f"sweep ends at {freqs[-1]:g} Hz, below {SWEEP_STOP:g} Hz")

    # compare every step with the mean step
    mean = (freqs[-1] / freqs[0]) ** (1 / (len(freqs) - 1))
    for index in range(len(freqs) - 1):
        step = freqs[index + 1] / freqs[index]
        if abs(step / mean - 1) > SPACING_TOLERANCE:
            raise AnalysisError(
                f"sweep is not log-spaced: step {step:.9g} at {freqs[index]:g} Hz against a mean of {mean:.9g}"
            )


def check_values(name, values):
    for index, value in enumerate(values):
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise AnalysisError(f"{name} holds {value} at point {index}")


def vertex(points):
    (x0, y0), (x1, y1), (x2, y2) = points
    near = (x1 - x0) * (y1 - y2)
    far = (x1 - x2) * (y1 - y0)
    if near == far:
        return x1
    return x1 - 0.5 * ((x1 - x0) * near - (x1 - x2) * far) / (near - far)


def refine(freqs, ratios, peak):
    # keep edge peaks and exact hits on the grid
    if peak in (0, len(freqs) - 1) or math.isinf(ratios[peak]):
        return freqs[peak]
    around = range(peak - 1, peak + 2)

    # skip the fit when a neighbour has no dB value
    if min(ratios[index] for index in around) <= 0:
        return freqs[peak]

    # fit the parabola in log frequency and dB
    points = [(math.log(freqs[index]), 20 * math.log10(ratios[index])) for index in around]
    x = min(max(vertex(points), points[0][0]), points[2][0])
    return math.exp(x)


def find_centre(freqs, v_i, v_q):
    if not len(freqs) == len(v_i) == len(v_q):
        raise AnalysisError(f"lengths differ: {len(freqs)} frequencies, {len(v_i)} I values, {len(v_q)} Q values")
    check_sweep(freqs)
    check_values("V_I", v_i)
    check_values("V_Q", v_q)

    ratios = [image_rejection(i, q) for i, q in zip(v_i, v_q)]
    peak = ratios.index(max(ratios))
    return refine(freqs, ratios, peak)


def summarise(centres):
    if len(centres) < 2:
        raise AnalysisError(f"a summary needs at least two centres, got {len(centres)}")
    for code, centre in enumerate(centres):
        if not (math.isfinite(centre) and centre > 0):
            raise AnalysisError(f"code {code} has centre {centre}, not a positive finite frequency")

    steps = [max(high / low, low / high) for low, high in zip(centres, centres[1:])]
    return {"centre_low": min(centres), "centre_high": max(centres), "step_ratio": max(steps),
            "on_off_ratio": centres[-1] / centres[0]}


def read_sweeps(folder, prefix):
    """(freqs, V_I, V_Q) of every code from the sweeps that a bench wrote as PREFIXi0, PREFIXq0 and so on."""
    found = []
    for code in CODES:
        freqs, v_i = read_complex(folder / f"{prefix}i{code}")
        freqs_q, v_q = read_complex(folder / f"{prefix}q{code}")
        if freqs != freqs_q:
            raise AnalysisError(f"code {code}: the I and Q sweeps have different frequencies")
        found.append((freqs, v_i, v_q))
    return found


def read_centres(folder, prefix):
    """Centre of every code from the I and Q sweeps that a bench wrote as PREFIXi0, PREFIXq0 and so on."""
    return [find_centre(*sweep) for sweep in read_sweeps(folder, prefix)]


def phase_error_at(freqs, v_i, v_q, freq):
    """I/Q phase error at FREQ, interpolated linearly in log frequency between the sweep points around it."""
    if not len(freqs) == len(v_i) == len(v_q):
        raise AnalysisError(f"lengths differ: {len(freqs)} frequencies, {len(v_i)} I values, {len(v_q)} Q values")
    if not (math.isfinite(freq) and freqs[0] <= freq <= freqs[-1]):
        raise AnalysisError(f"{freq:g} Hz lies outside the sweep from {freqs[0]:g} to {freqs[-1]:g} Hz")
    above = next(index for index, point in enumerate(freqs) if point >= freq)
    if freqs[above] == freq:
        return iq_phase_error(v_i[above], v_q[above])

    # unwrap the upper point against the lower one before interpolating
    low = iq_phase_error(v_i[above - 1], v_q[above - 1])
    high = iq_phase_error(v_i[above], v_q[above])
    high -= 360 * round((high - low) / 360)
    weight = math.log(freq / freqs[above - 1]) / math.log(freqs[above] / freqs[above - 1])
    return low + weight * (high - low)


def centre_phase_errors(sweeps):
    """Centre of every code and the I/Q phase error there, from read_sweeps."""
    found = []
    for freqs, v_i, v_q in sweeps:
        centre = find_centre(freqs, v_i, v_q)
        found.append((centre, phase_error_at(freqs, v_i, v_q, centre)))
    return found


def phase_figures(errors):
    """Every code's I/Q phase error at its centre, and the largest in magnitude."""
    if not errors:
        raise AnalysisError("no codes to take a phase error from")
    found = {f"iq_phase_error_code{code}_deg": error for code, error in enumerate(errors)}
    found["iq_phase_error_max_deg"] = max(abs(error) for error in errors)
    return found


def centre_figures(centres):
    """Figures that the centre benches print: every code's centre, the lowest, the highest and the largest step."""
    summary = summarise(centres)
    found = {f"centre_code{code}_ghz": centre / 1e9 for code, centre in enumerate(centres)}
    found["centre_low_ghz"] = summary["centre_low"] / 1e9
    found["centre_high_ghz"] = summary["centre_high"] / 1e9
    found["centre_step_ratio"] = summary["step_ratio"]
    return found


def iq_ratio(v_i, v_q):
    """Magnitude of V_Q over V_I in dB, and the phase by which Q leads I in degrees."""
    if v_i == 0 or v_q == 0:
        raise AnalysisError("an I or Q vector of zero has no ratio")
    ratio = v_q / v_i
    return 20 * math.log10(abs(ratio)), math.degrees(math.atan2(ratio.imag, ratio.real))


def wrap_deg(angle):
    return (angle + 180) % 360 - 180


def iq_phase_error(v_i, v_q):
    """Phase by which Q-only leads I-only, less 90 degrees."""
    if v_i == 0 or v_q == 0:
        raise AnalysisError("an I or Q vector of zero has no phase")
    return wrap_deg(math.degrees(cmath.phase(v_q / v_i)) - 90)


def nearest(values, target):
    """Index of the value nearest TARGET; the lower index wins a tie."""
    if not values:
        raise AnalysisError("no codes to choose from")
    for index, value in enumerate(values):
        if not math.isfinite(value):
            raise AnalysisError(f"code {index} has the value {value}")
    distances = [abs(value - target) for value in values]
    return distances.index(min(distances))


def pick_by_magnitude(ratios_db):
    return nearest(ratios_db, 0.0)


def pick_by_phase(phases_deg):
    return nearest(phases_deg, 90.0)
