# Wiring capacitance of an extracted cell
import math
import os
import sys
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kinvec.analysis import AnalysisError  # noqa: E402
from kinvec.analysis.wiring import capacitance_split, size, subcircuit  # noqa: E402

USAGE = "usage: python3 benches/wiring.py CELL [NETLIST]"


class Cell(NamedTuple):
    nets: tuple
    pairs: tuple
    groups: dict
    outputs: tuple = ()
    inputs: tuple = ()


# The PPF's outputs must also match in capacitance to the supplies and in coupling to each input
CELLS = {
    "vga": Cell(nets=("IN_P", "IN_N", "VP", "VN", "OUT_P", "OUT_N"),
                pairs=(("IN_P", "IN_N"), ("VP", "VN"), ("OUT_P", "OUT_N")),
                groups={"out": ("OUT_P", "OUT_N"), "in": ("IN_P", "IN_N"), "gate": ("VP", "VN")}),
    "ppf": Cell(nets=("IN_P", "IN_N", "I_P", "I_N", "Q_P", "Q_N"),
                pairs=(("IN_P", "IN_N"), ("I_P", "I_N"), ("Q_P", "Q_N")),
                groups={"outputs": ("I_P", "I_N", "Q_P", "Q_N"), "inputs": ("IN_P", "IN_N")},
                outputs=("I_P", "I_N", "Q_P", "Q_N"), inputs=("IN_P", "IN_N")),
    "vga_unit": Cell(nets=("IN_P", "IN_N", "OUT_P", "OUT_N"),
                     pairs=(("IN_P", "IN_N"), ("OUT_P", "OUT_N")),
                     groups={"in": ("IN_P", "IN_N"), "out": ("OUT_P", "OUT_N")}),
    "damp": Cell(nets=("OUT_P", "OUT_N", "GP", "GN"),
                 pairs=(("OUT_P", "OUT_N"), ("GP", "GN")),
                 groups={"out": ("OUT_P", "OUT_N"), "gate": ("GP", "GN")}),
    "quadrant_switch": Cell(nets=("IN_P", "IN_N", "OUT_P", "OUT_N"),
                            pairs=(("IN_P", "IN_N"), ("OUT_P", "OUT_N")),
                            groups={"signal": ("IN_P", "IN_N", "OUT_P", "OUT_N")}),
    "summing_load": Cell(nets=("OUT_P", "OUT_N"),
                         pairs=(("OUT_P", "OUT_N"),),
                         groups={"out": ("OUT_P", "OUT_N")}),
}


def figures(cell, splits):
    """{figure name: value} of one cell, in fF or percent, from capacitance_split's result."""
    found = {}

    # record each net's total and its parts
    for net in cell.nets:
        split, name = splits[net], net.lower()
        found[f"{name}_ff"] = split.total
        found[f"{name}_supply_ff"] = split.supply
        for other in cell.nets:
            if other != net:
                found[f"{name}_to_{other.lower()}_ff"] = split.coupling[other]
        found[f"{name}_other_ff"] = split.other

    # compare the nets of each P/N pair
    balances = []
    for positive, negative in cell.pairs:
        first, second = splits[positive].total, splits[negative].total
        name = f"{positive.lower()}_{negative.lower()}_balance_pct"
        found[name] = 100 * abs(first - second) / ((first + second) / 2)
        balances.append(found[name])
    found["balance_pct"] = max(balances)

    # take the largest total in each group
    for group, nets in cell.groups.items():
        found[f"{group}_ff"] = max(splits[net].total for net in nets)

    # measure the spread over the outputs that must match
    if cell.outputs:
        spreads = {"supply_spread_ff": [splits[net].supply for net in cell.outputs]}
        for source in cell.inputs:
            spreads[f"coupling_{source.lower()}_spread_ff"] = [splits[net].coupling[source] for net in cell.outputs]
        for name, values in spreads.items():
            found[name] = max(values) - min(values)
        found["balance_ff"] = max(found[name] for name in spreads)

    broken = [name for name, value in found.items() if not math.isfinite(value)]
    if broken:
        raise AnalysisError(f"no finite value for {', '.join(broken)}")
    return found


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) not in (1, 2):
        print(USAGE, file=sys.stderr)
        return 1
    name = arguments[0]
    if name not in CELLS:
        print(f"wiring: unknown cell {name!r}, not one of {', '.join(CELLS)}", file=sys.stderr)
        return 1

    # find the netlist
    if len(arguments) == 2:
        path = Path(arguments[1])
    elif os.environ.get("SIGNOFF_NETLIST"):
        path = Path(os.environ["SIGNOFF_NETLIST"])
    else:
        print(f"wiring: SIGNOFF_NETLIST is not set, and no netlist was given\n{USAGE}", file=sys.stderr)
        return 1
    if not path.is_file():
        print(f"wiring: {path}: no such file", file=sys.stderr)
        return 1

    # read the cell and work out its figures
    print(f"wiring: reading {name} from {path}", file=sys.stderr)
    cell = CELLS[name]
    try:
        text = subcircuit(path.read_text(errors="replace"), name)
        found = figures(cell, capacitance_split(text, cell.nets))
        found.update(size(text)._asdict())
    except (AnalysisError, OSError) as error:
        print(f"wiring: {path}: {error}", file=sys.stderr)
        return 1
    lines = [f"{figure} = {value}" if isinstance(value, int) else f"{figure} = {value:.6f}" for figure, value in found.items()]

    # keep a copy in the run folder
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        record = Path(folder) / "wiring.txt"
        try:
            record.write_text("\n".join(lines) + "\n")
        except OSError as error:
            print(f"wiring: {record}: {error}", file=sys.stderr)
            return 1
        print(f"wiring: {len(lines)} figures written to {record}", file=sys.stderr)

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
