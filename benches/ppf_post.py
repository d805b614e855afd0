# PPF centres from the ppf bench's output vectors
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kinvec.analysis import AnalysisError  # noqa: E402
from kinvec.analysis.ppf import find_centre, summarise  # noqa: E402
from kinvec.analysis.spice_data import read_complex  # noqa: E402

CODES = range(8)


def centres(folder, prefix="ppf_"):
    found = []
    for code in CODES:
        freqs, v_i = read_complex(folder / f"{prefix}i{code}")
        freqs_q, v_q = read_complex(folder / f"{prefix}q{code}")
        if freqs != freqs_q:
            raise AnalysisError(f"code {code}: the I and Q sweeps have different frequencies")
        found.append(find_centre(freqs, v_i, v_q))
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "."))
    try:
        found = centres(folder)
        summary = summarise(found)
    except AnalysisError as error:
        print(f"ppf_post: {error}", file=sys.stderr)
        return 1

    # print every code, then the judged figures
    for code, centre in zip(CODES, found):
        print(f"centre_code{code}_ghz = {centre / 1e9:.4f}")
    print(f"centre_low_ghz = {summary['centre_low'] / 1e9:.4f}")
    print(f"centre_high_ghz = {summary['centre_high'] / 1e9:.4f}")
    print(f"centre_step_ratio = {summary['step_ratio']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
