# DAMP trim figures from the damp bench's log
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kinvec.analysis import AnalysisError  # noqa: E402
from kinvec.analysis.damp import figures, read_gains  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "."))
    try:
        found = figures(read_gains(folder / "run.log"))
    except AnalysisError as error:
        print(f"damp_post: {error}", file=sys.stderr)
        return 1

    # print the gain, the trim range, the steps and the phase turn
    for name, value in found.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
