# ngspice wrdata reader
import math
import re
from pathlib import Path

from kinvec.analysis import AnalysisError


def parse_line(path, number, line):
    fields = line.split()
    if len(fields) != 3:
        raise AnalysisError(f"{path}:{number}: expected frequency, real and imaginary parts, got {line.strip()!r}")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise AnalysisError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise AnalysisError(f"{path}:{number}: NaN or infinite value in {line.strip()!r}")
    return values[0], complex(values[1], values[2])


def read_complex(path):
    path = Path(path)
    if not path.is_file():
        raise AnalysisError(f"{path}: no such file")

    # read the points, skipping blank lines
    freqs, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        freq, value = parse_line(path, number, line)
        if freqs and freq <= freqs[-1]:
            raise AnalysisError(f"{path}:{number}: frequency {freq:.9g} Hz does not rise above {freqs[-1]:.9g} Hz")
        freqs.append(freq)
        values.append(value)

    if not freqs:
        raise AnalysisError(f"{path}: no data")
    return freqs, values


CAPACITANCE_SCALE = {"": 1e15, "f": 1.0, "p": 1e3, "n": 1e6, "a": 1e-3}
CAPACITANCE_VALUE = re.compile(r"^([0-9.eE+-]+?)([fpna]?)$")


def net_capacitance(text, nets):
    """Capacitance in fF of the C lines of an extracted netlist on each of NETS, all pieces of a net together.

    A piece is named NET__*, as an rc extraction writes it, and nets match without regard to case.
    A capacitor between two pieces of one net counts once.
    """
    found = {net: 0.0 for net in nets}
    wanted = {net.lower(): net for net in nets}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        match = CAPACITANCE_VALUE.match(fields[3].lower()) if len(fields) >= 4 else None
        if not match:
            raise AnalysisError(f"line {number}: cannot read the capacitor {line.strip()!r}")
        try:
            value = float(match.group(1)) * CAPACITANCE_SCALE[match.group(2)]
        except ValueError:
            raise AnalysisError(f"line {number}: cannot read the capacitor {line.strip()!r}") from None
        touched = {wanted.get(node.split("__")[0].lower()) for node in fields[1:3]}
        for net in touched - {None}:
            found[net] += value
    return found
