# Wiring resistance of an extracted net
import argparse
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from kinvec.analysis import AnalysisError

# Resistors this large stand for open meshes in Magic's reduced networks
OPEN = 1e12
SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
VALUE = re.compile(r"^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[tgkmunpfa])?(?:ohms?)?$")
SUPPLIES = ("VDD", "VSS", "0")


class Access(NamedTuple):
    ohms: float
    devices: tuple


def _value(text, number, line, what="resistor"):
    match = VALUE.match(text.lower())
    if not match:
        raise AnalysisError(f"line {number}: cannot read the {what} {line.strip()!r}")
    value = float(match.group(1)) * SCALE[match.group(2) or ""]
    if value <= 0:
        raise AnalysisError(f"line {number}: {what} {line.strip()!r} is not positive")
    return value


def _on(node, net):
    return node.lower() == net.lower() or node.lower().startswith(net.lower() + "__")


def _statements(text):
    """Each element line with its continuation lines joined, and the number of its first line."""
    found, element = [], False
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if element:
                found[-1] = (found[-1][0], found[-1][1] + " " + line[1:])
        elif line.strip() and not line.lstrip().startswith("*"):
            element = not line.lstrip().startswith(".")
            if element:
                found.append((number, line))
    return found


def _instance(number, line):
    """The nodes, model and parameters (names in lower case) of an X line."""
    fields = line.split()
    plain = [field for field in fields[1:] if "=" not in field]
    if len(plain) < 2:
        raise AnalysisError(f"line {number}: cannot read the instance {line.strip()!r}")
    params = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
    return plain[:-1], plain[-1], params


def _resistor(number, line):
    """The two ends and the ohms of an R line."""
    fields = line.split()
    if len(fields) < 4:
        raise AnalysisError(f"line {number}: cannot read the resistor {line.strip()!r}")
    return fields[1:3], _value(fields[3], number, line)


def devices(text):
    """{name: (nodes, model)} of every subcircuit instance (X line) in a netlist."""
    found = {}
    for number, line in _statements(text):
        fields = line.split()
        if fields[0][0].upper() == "X":
            nodes, model, _ = _instance(number, line)
            found[fields[0]] = (nodes, model)
    return found


def read_net(text, net):
    """The resistors among the pieces of NET and the device terminals on them, from an rc netlist.

    Returns (port, resistors, terminals): the node named NET, a list of (node, node, ohms) and
    {node: device names}. A piece is NET or NET__*, matched without regard to case.
    """
    port, resistors, terminals = None, [], {}
    for number, line in _statements(text):
        fields = line.split()
        kind = fields[0][0].upper()
        if kind == "R":
            ends, value = _resistor(number, line)
            if not all(_on(node, net) for node in ends):
                continue
            if value < OPEN and ends[0] != ends[1]:
                resistors.append((ends[0], ends[1], value))
            nodes = ends
        elif kind == "X":
            nodes, _, _ = _instance(number, line)
            for node in nodes:
                if _on(node, net):
                    terminals.setdefault(node, []).append(fields[0])
        else:
            continue
        for node in nodes:
            if node.lower() == net.lower():
                port = node
    if port is None:
        raise AnalysisError(f"net {net} has no piece named {net} in the netlist")
    if not terminals:
        raise AnalysisError(f"net {net} reaches no device terminal")
    return port, resistors, {node: tuple(names) for node, names in terminals.items()}


def _capacitors(text):
    """(ends, fF) of every C line of a netlist; a line that cannot be read fails."""
    for number, line in _statements(text):
        fields = line.split()
        if fields[0][0].upper() != "C":
            continue
        if len(fields) < 4:
            raise AnalysisError(f"line {number}: cannot read the capacitor {line.strip()!r}")
        yield fields[1:3], _value(fields[3], number, line, "capacitor") * 1e15


def net_capacitance(text, nets):
    """Capacitance in fF of the C lines of an rc netlist on each of NETS, all pieces of a net together.

    A piece is NET or NET__*, matched without regard to case. A capacitor between two pieces of
    one net counts once.
    """
    found = {net: 0.0 for net in nets}
    for ends, value in _capacitors(text):
        for net in nets:
            if any(_on(node, net) for node in ends):
                found[net] += value
    return found


class Split(NamedTuple):
    total: float
    supply: float
    coupling: dict
    other: float


def subcircuit(text, cell):
    """The text of subcircuit CELL in a netlist, from its .subckt line to its first .ends line.

    The name is matched without regard to case. The lines above the subcircuit are kept as blank
    lines, so that line numbers in messages are the file's own. A cell that is absent, given twice
    or not closed fails.
    """
    lines = text.splitlines()
    starts = [number for number, line in enumerate(lines)
              if [field.lower() for field in line.split()[:2]] == [".subckt", cell.lower()]]
    if not starts:
        raise AnalysisError(f"no subcircuit {cell} in the netlist")
    if len(starts) > 1:
        raise AnalysisError(f"subcircuit {cell} is given {len(starts)} times, on lines "
                            + ", ".join(str(number + 1) for number in starts))

    # take everything up to the first .ends
    first = starts[0]
    for last in range(first + 1, len(lines)):
        if lines[last].lower().split()[:1] == [".ends"]:
            return "\n" * first + "\n".join(lines[first:last + 1]) + "\n"
    raise AnalysisError(f"subcircuit {cell} on line {first + 1} has no .ends")


MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


class Size(NamedTuple):
    mos_fingers: int
    wiring_resistors: int


def size(text):
    """The MOS fingers and wiring resistors of an extracted netlist, as Size.

    A MOS instance counts ng times m fingers (1 and 1 where not given), and every R element is a
    wiring resistor; the kit's resistors are X instances and do not count. A resistor whose value,
    or an instance whose model or ng or m, cannot be read fails.
    """
    fingers = resistors = 0
    for number, line in _statements(text):
        fields = line.split()
        kind = fields[0][0].upper()
        if kind == "R":
            _resistor(number, line)
            resistors += 1
        elif kind == "X":
            _, model, params = _instance(number, line)
            if model.lower() not in MOS_MODELS:
                continue
            counts = [params.get(name, "1") for name in ("ng", "m")]
            if not all(re.fullmatch(r"[1-9][0-9]*", count) for count in counts):
                raise AnalysisError(f"line {number}: cannot read ng or m of {line.strip()!r}")
            fingers += int(counts[0]) * int(counts[1])
    return Size(fingers, resistors)


def capacitance_split(text, nets, supplies=SUPPLIES):
    """Wiring capacitance in fF of each of NETS, split by the net at the far end of each capacitor.

    Returns {net: Split(total, supply, coupling, other)}: supply sums the capacitors to SUPPLIES,
    coupling is {other net of NETS: fF}, and other holds the rest, including capacitors between
    two pieces of the net itself. The total is net_capacitance's figure, and the parts add up to it
    within rounding. A net with no capacitor fails.
    """
    totals = {net: 0.0 for net in nets}
    supply = {net: 0.0 for net in nets}
    coupling = {net: {other: 0.0 for other in nets if other != net} for net in nets}
    other = {net: 0.0 for net in nets}
    counts = {net: 0 for net in nets}
    for ends, value in _capacitors(text):
        for net in nets:
            if not any(_on(node, net) for node in ends):
                continue
            totals[net] += value
            counts[net] += 1

            # sort by the far end, which is the second node when both lie on the net
            far = ends[1] if _on(ends[0], net) else ends[0]
            named = [name for name in coupling[net] if _on(far, name)]
            if _on(far, net):
                other[net] += value
            elif any(_on(far, name) for name in supplies):
                supply[net] += value
            elif named:
                coupling[net][named[0]] += value
            else:
                other[net] += value

    empty = [net for net in nets if not counts[net]]
    if empty:
        raise AnalysisError(f"no capacitor on net {', '.join(empty)}")
    return {net: Split(totals[net], supply[net], coupling[net], other[net]) for net in nets}


def _reduced(port, resistors, nodes):
    """The conductance matrix of the network with PORT grounded, over the nodes joined to PORT."""
    joined, links = {port}, {}
    for first, second, _ in resistors:
        links.setdefault(first, set()).add(second)
        links.setdefault(second, set()).add(first)
    waiting = [port]
    while waiting:
        for other in links.get(waiting.pop(), ()):
            if other not in joined:
                joined.add(other)
                waiting.append(other)
    open_nodes = sorted(node for node in nodes if node not in joined)
    if open_nodes:
        raise AnalysisError(f"no wiring joins {', '.join(open_nodes)} to {port}")

    index = {node: k for k, node in enumerate(sorted(joined - {port}))}
    matrix = np.zeros((len(index), len(index)))
    for first, second, ohms in resistors:
        if first not in joined:
            continue
        for node, other in ((first, second), (second, first)):
            if node in index:
                matrix[index[node], index[node]] += 1.0 / ohms
                if other in index:
                    matrix[index[node], index[other]] -= 1.0 / ohms
    return index, matrix


def access_resistance(text, net):
    """Effective resistance in ohms from the port piece of NET to every device terminal on NET.

    Returns {terminal node: Access(ohms, device names)}. A terminal that no resistor joins to the
    port fails, and so does a net with no port piece or no terminal.
    """
    port, resistors, terminals = read_net(text, net)
    index, matrix = _reduced(port, resistors, terminals)
    found = {}
    for node, names in terminals.items():
        if node == port:
            found[node] = Access(0.0, names)
            continue
        unit = np.zeros(len(index))
        unit[index[node]] = 1.0
        found[node] = Access(float(np.linalg.solve(matrix, unit)[index[node]]), names)
    return found


def parallel_resistance(text, net, nodes):
    """Resistance in ohms from the port piece of NET to the terminal NODES all joined together."""
    port, resistors, terminals = read_net(text, net)
    missing = sorted(set(nodes) - set(terminals))
    if not nodes or missing:
        raise AnalysisError(f"net {net} has no terminal {', '.join(missing) or '(none given)'}")
    if port in nodes:
        return 0.0

    # Merge the terminals into one node and read its resistance to the port
    merged = "\0terminals"
    renamed = [(merged if first in nodes else first, merged if second in nodes else second, ohms)
               for first, second, ohms in resistors]
    renamed = [(first, second, ohms) for first, second, ohms in renamed if first != second]
    index, matrix = _reduced(port, renamed, [merged])
    unit = np.zeros(len(index))
    unit[index[merged]] = 1.0
    return float(np.linalg.solve(matrix, unit)[index[merged]])


def shared_resistance(text, net, nodes):
    """Series resistance in ohms from the port piece of NET when equal currents leave it through each of NODES.

    This is the resistance in series with equal capacitors, one on each node, whose reactance is far
    above the wiring's: the mean over every pair of nodes of their transfer resistance to the port.
    """
    port, resistors, terminals = read_net(text, net)
    missing = sorted(set(nodes) - set(terminals))
    if not nodes or missing:
        raise AnalysisError(f"net {net} has no terminal {', '.join(missing) or '(none given)'}")
    index, matrix = _reduced(port, resistors, nodes)
    share = np.zeros(len(index))
    for node in nodes:
        if node != port:
            share[index[node]] += 1.0 / len(nodes)
    return float(share @ np.linalg.solve(matrix, share))


def terminals_of(text, net, model=None, beside=None):
    """The terminal nodes on NET of devices of MODEL whose other terminals include a piece of BESIDE, if given."""
    instances = devices(text)
    _, _, terminals = read_net(text, net)
    chosen = []
    for node, names in terminals.items():
        for name in names:
            nodes, kind = instances[name]
            if model is not None and kind.lower() != model.lower():
                continue
            if beside is not None and not any(_on(other, beside) for other in nodes if other != node):
                continue
            chosen.append(node)
            break
    if not chosen:
        raise AnalysisError(f"net {net} reaches no terminal of the devices asked for")
    return sorted(chosen)


def report(text, net, model=None, beside=None):
    """One line on NET: its worst terminal, and the terminals joined and sharing the current equally."""
    nodes = terminals_of(text, net, model, beside)
    found = access_resistance(text, net)
    worst = max(nodes, key=lambda node: (found[node].ohms, node))
    joined = parallel_resistance(text, net, nodes)
    shared = shared_resistance(text, net, nodes)
    return (f"{net}: {len(nodes)} terminals, worst {found[worst].ohms:.3f} ohm ({' '.join(found[worst].devices)}), "
            f"joined {joined:.3f} ohm, shared {shared:.3f} ohm")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kinvec.analysis.wiring",
                                     description="Wiring resistance from a net's port piece to the device terminals on it.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--model", help="only terminals of devices of this model, such as cap_cmim")
    parser.add_argument("--beside", help="only devices that also touch this net")
    arguments = parser.parse_args(argv)
    if not arguments.netlist.is_file():
        print(f"{arguments.netlist}: no such file", file=sys.stderr)
        return 1
    text = arguments.netlist.read_text()
    try:
        for net in arguments.nets:
            print(report(text, net, arguments.model, arguments.beside))
    except AnalysisError as error:
        print(f"{arguments.netlist}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
