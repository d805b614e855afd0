# Extracted capacitance of the PPF branch nodes
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kinvec.analysis.wiring import net_capacitance  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUTPUTS = {1: "I_P", 2: "Q_P", 3: "I_N", 4: "Q_N"}
INPUTS = {1: "IN_P", 3: "IN_N"}


def spread(values):
    mean = sum(values) / len(values)
    return 100 * (max(values) - min(values)) / mean


def main():
    # extract the filter
    print("ppf_caps: signoff extract signoff/phase_shifter.toml ppf", flush=True)
    subprocess.run(["signoff", "extract", "signoff/phase_shifter.toml", "ppf"], cwd=ROOT, check=True)
    text = (ROOT / "build" / "extracted" / "ppf.spice").read_text()

    # every branch node, then the spread over the four branches
    nodes = {"O": OUTPUTS}
    for bit in range(3):
        nodes[f"X{bit}"] = {k: f"X{k}{bit}" for k in OUTPUTS}
        nodes[f"G{bit}"] = {k: f"G{k}{bit}" for k in OUTPUTS}
    found = net_capacitance(text, [net for names in nodes.values() for net in names.values()] + list(INPUTS.values()))
    for node, names in nodes.items():
        values = [found[names[k]] for k in OUTPUTS]
        if min(values) <= 0:
            raise SystemExit(f"ppf_caps: node {node} has no extracted capacitance in some branch: {values}")
        cells = "  ".join(f"{names[k]} {found[names[k]]:.2f} fF" for k in OUTPUTS)
        print(f"ppf_caps: {node}: {cells}  spread {spread(values):.2f} %", flush=True)
    for k, net in INPUTS.items():
        print(f"ppf_caps: input of branch {k}: {net} {found[net]:.2f} fF", flush=True)


if __name__ == "__main__":
    main()
