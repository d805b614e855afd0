# Quadrant switch state errors from the quadrant_switch bench's log
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kinvec.analysis import AnalysisError  # noqa: E402
from kinvec.analysis.quadrant import figures, read_states  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "."))
    try:
        found = figures(read_states(folder / "run.log"))
    except AnalysisError as error:
        print(f"quadrant_switch_post: {error}", file=sys.stderr)
        return 1

    # print each frequency's errors, then the judged figures and the insertion gain
    # A symmetric schematic leaves errors of 1e-14, which print as zero rather than as -0.
    for name, value in found.items():
        print(f"{name} = {0.0 if abs(value) < 5e-7 else value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
