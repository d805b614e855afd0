# PPF cell centres from the ppf_cell bench's output vectors
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kinvec.analysis import AnalysisError  # noqa: E402
from kinvec.analysis.ppf import centre_figures, centre_phase_errors, phase_figures, read_sweeps, summarise  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "."))
    try:
        centres, errors = zip(*centre_phase_errors(read_sweeps(folder, "ppf_cell_")))
        found = centre_figures(list(centres))
        found["centre_ratio"] = summarise(list(centres))["on_off_ratio"]
        found.update(phase_figures(list(errors)))
    except AnalysisError as error:
        print(f"ppf_cell_post: {error}", file=sys.stderr)
        return 1

    # print every code, then the judged figures, the tuning range and the quadrature
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
