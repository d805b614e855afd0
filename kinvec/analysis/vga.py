# VGA gain steps and output impedance
import math

from kinvec.analysis import AnalysisError, read_tagged
from kinvec.analysis.impedance import check_passive, zout_change_pct

CODES = list(range(16))
TAG = "vga_code"


def finite(value):
    return math.isfinite(value.real) and math.isfinite(value.imag)


def gain_steps(gains):
    """Each step |G(k)| - |G(k-1)| over the ideal step (|G(15)| - |G(0)|) / 15, for k = 1 to 15."""
    magnitudes = []
    for code, value in enumerate(gains):
        try:
            value = complex(value)
        except (TypeError, ValueError):
            raise AnalysisError(f"code {code}: {value!r} is not a gain") from None
        if not finite(value):
            raise AnalysisError(f"code {code}: gain {value} is not finite")
        magnitudes.append(abs(value))
    if len(magnitudes) != len(CODES):
        raise AnalysisError(f"the gain steps need {len(CODES)} codes, got {len(magnitudes)}")

    # Refuse a full scale at or below code 0, because it would turn the sign of every ratio.
    ideal = (magnitudes[-1] - magnitudes[0]) / (len(magnitudes) - 1)
    if ideal <= 0:
        raise AnalysisError(f"|G(15)| = {magnitudes[-1]:g} is not above |G(0)| = {magnitudes[0]:g}")
    return [(high - low) / ideal for low, high in zip(magnitudes, magnitudes[1:])]


def gain_db(value):
    if value == 0:
        raise AnalysisError("a gain of zero has no value in dB")
    return 20 * math.log10(abs(value))


def figures(results):
    """The judged figures from {code: (gain, impedance)}, with each code's gain in dB."""
    steps = gain_steps([results[code][0] for code in CODES])
    found = {f"gain_code{code}_db": gain_db(results[code][0]) for code in CODES}
    found["gain_step_min"] = min(steps)
    found["gain_step_max"] = max(steps)
    found["zout_change_pct"] = zout_change_pct([results[code][1] for code in CODES])
    return found


def parse_line(path, number, line):
    fields = line.split()
    where = f"{path}:{number}"
    if len(fields) != 6:
        raise AnalysisError(f"{where}: expected '{TAG} CODE G_RE G_IM Z_RE Z_IM', got {line.strip()!r}")
    try:
        code = int(fields[1])
        gain = complex(float(fields[2]), float(fields[3]))
        impedance = complex(float(fields[4]), float(fields[5]))
    except ValueError:
        raise AnalysisError(f"{where}: not a code, a gain and an impedance in {line.strip()!r}") from None
    if not (finite(gain) and finite(impedance)):
        raise AnalysisError(f"{where}: NaN or infinite value in {line.strip()!r}")

    check_passive(where, impedance)
    return code, (gain, impedance)


def read_vga(path):
    """{code: (gain, impedance)} from the bench's 'vga_code CODE G_RE G_IM Z_RE Z_IM' lines, codes 0 to 15."""
    return read_tagged(path, TAG, parse_line, CODES, "gain and impedance")
