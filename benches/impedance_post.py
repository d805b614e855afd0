# Output impedance change from the impedance bench's log
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kinvec.analysis import AnalysisError  # noqa: E402
from kinvec.analysis.impedance import read_zout, zout_change_pct  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "."))
    try:
        impedances = read_zout(folder / "run.log")
        change = zout_change_pct(impedances)
    except AnalysisError as error:
        print(f"impedance_post: {error}", file=sys.stderr)
        return 1

    # print every code, then the judged figure
    for name, value in impedances.items():
        print(f"z_code_{name}_ohm = {abs(value):.4f}")
    print(f"zout_change_pct = {change:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
