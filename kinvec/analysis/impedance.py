# Output impedance change over the VGA codes
import math
from collections.abc import Mapping

from kinvec.analysis import AnalysisError, read_tagged

# the short set: GAIN_I = GAIN_Q from 0 to 15, then each branch alone at full scale
CODES = [(gain, gain) for gain in range(16)] + [(15, 0), (0, 15)]
TAG = "zout"


def label(gain_i, gain_q):
    return f"a{gain_i}b{gain_q}"


def zout_change_pct(impedances):
    """Largest distance of Z from the complex mean over the codes, in percent of the mean's magnitude."""
    items = list(impedances.items()) if isinstance(impedances, Mapping) else list(enumerate(impedances))
    if len(items) < 2:
        raise AnalysisError(f"the impedance change needs at least two codes, got {len(items)}")

    # refuse anything that is not a finite complex number
    values = []
    for name, value in items:
        try:
            value = complex(value)
        except (TypeError, ValueError):
            raise AnalysisError(f"code {name}: {value!r} is not an impedance") from None
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise AnalysisError(f"code {name}: impedance {value} is not finite")
        values.append(value)

    mean = sum(values) / len(values)
    if mean == 0:
        raise AnalysisError("the mean impedance is zero, so the change has no scale")
    return 100 * max(abs(value - mean) for value in values) / abs(mean)


def parse_line(path, number, line):
    fields = line.split()
    where = f"{path}:{number}"
    if len(fields) != 5:
        raise AnalysisError(f"{where}: expected '{TAG} GAIN_I GAIN_Q RE IM', got {line.strip()!r}")
    try:
        gain_i, gain_q = int(fields[1]), int(fields[2])
        value = complex(float(fields[3]), float(fields[4]))
    except ValueError:
        raise AnalysisError(f"{where}: not a code and an impedance in {line.strip()!r}") from None
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise AnalysisError(f"{where}: NaN or infinite impedance in {line.strip()!r}")

    check_passive(where, value)
    return (gain_i, gain_q), value


def check_passive(where, value):
    """A passive output has a positive real part, so a negative one means a reversed test current."""
    if value.real <= 0:
        raise AnalysisError(f"{where}: real part {value.real:g} ohm is not positive; is the test current reversed?")


def read_zout(path, codes=CODES):
    """Impedances from the bench's 'zout GAIN_I GAIN_Q RE IM' lines, by code label, in the order of CODES."""
    found = read_tagged(path, TAG, parse_line, codes, "impedance", lambda code: label(*code))
    return {label(*code): value for code, value in found.items()}
