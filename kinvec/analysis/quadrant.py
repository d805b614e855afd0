# Quadrant switch state errors
import cmath
import math

from kinvec.analysis import AnalysisError, read_tagged

# SIGN low passes straight, SIGN high crossed
STATES = {0: "straight", 1: "crossed"}
FREQUENCIES_GHZ = [4, 5, 6]
INSERTION_GHZ = 5
CODES = [(sign, ghz) for sign in STATES for ghz in FREQUENCIES_GHZ]
TAG = "quadrant_state"


def label(code):
    sign, ghz = code
    return f"{STATES.get(sign, sign)} at {ghz} GHz"


def finite(value):
    return math.isfinite(value.real) and math.isfinite(value.imag)


def state_errors(straight, crossed):
    """Phase of straight over minus crossed in degrees, and straight over crossed in dB."""
    for name, value in (("straight", straight), ("crossed", crossed)):
        try:
            value = complex(value)
        except (TypeError, ValueError):
            raise AnalysisError(f"the {name} gain {value!r} is not a number") from None
        if not finite(value) or value == 0:
            raise AnalysisError(f"the {name} gain {value} is zero or not finite")
    ratio = complex(straight) / complex(crossed)
    return math.degrees(cmath.phase(-ratio)), 20 * math.log10(abs(ratio))


def largest(values):
    """The value of greatest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise AnalysisError("no values to take the largest of")
    return max(values, key=abs)


def figures(results):
    """The judged figures and each frequency's from {(sign, ghz): (output, input)}.

    Both outputs are over the source's 1 V open-circuit voltage, and the input is the
    differential voltage at the switch.
    """
    found = {}
    phases, gains = [], []
    for ghz in FREQUENCIES_GHZ:
        phase, gain = state_errors(results[0, ghz][0], results[1, ghz][0])
        found[f"phase_error_{ghz}ghz_deg"] = phase
        found[f"gain_difference_{ghz}ghz_db"] = gain
        phases.append(phase)
        gains.append(gain)

    # one magnitude per row, signed values beside it
    found["phase_error_deg"] = abs(largest(phases))
    found["gain_difference_db"] = abs(largest(gains))

    # straight state at 5 GHz, over the open-circuit voltage and over the switch input
    output, at_input = results[0, INSERTION_GHZ]
    if at_input == 0 or output == 0:
        raise AnalysisError(f"zero voltage at {label((0, INSERTION_GHZ))}")
    found["insertion_gain_db"] = 20 * math.log10(abs(output))
    found["switch_gain_db"] = 20 * math.log10(abs(output / at_input))
    return found


def parse_line(path, number, line):
    fields = line.split()
    where = f"{path}:{number}"
    if len(fields) != 7:
        raise AnalysisError(f"{where}: expected '{TAG} SIGN GHZ OUT_RE OUT_IM IN_RE IN_IM', got {line.strip()!r}")
    try:
        sign = int(fields[1])
        ghz = float(fields[2])
        output = complex(float(fields[3]), float(fields[4]))
        at_input = complex(float(fields[5]), float(fields[6]))
    except ValueError:
        raise AnalysisError(f"{where}: not a sign, a frequency and two voltages in {line.strip()!r}") from None
    if not (finite(output) and finite(at_input)):
        raise AnalysisError(f"{where}: NaN or infinite value in {line.strip()!r}")

    # Refuse a frequency off the bench's points rather than round it onto one.
    if not math.isfinite(ghz) or abs(ghz - round(ghz)) > 1e-6:
        raise AnalysisError(f"{where}: {fields[2]} GHz is not one of the bench's frequencies")
    return (sign, round(ghz)), (output, at_input)


def read_states(path):
    """{(sign, ghz): (output, input)} from the bench's 'quadrant_state' lines, both signs at 4, 5 and 6 GHz."""
    return read_tagged(path, TAG, parse_line, CODES, "voltages", name=label)
