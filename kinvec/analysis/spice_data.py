# ngspice wrdata reader
import math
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

