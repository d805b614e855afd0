# PPF centres from the ppf bench's output vectors
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kinvec.analysis import AnalysisError  # noqa: E402
from kinvec.analysis.ppf import centre_figures, read_centres  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "."))
    try:
        found = centre_figures(read_centres(folder, "ppf_"))
    except AnalysisError as error:
        print(f"ppf_post: {error}", file=sys.stderr)
        return 1

    # print every code, then the judged figures
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
