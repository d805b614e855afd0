# Bench tests' shared reading of decks, netlists and rows
import re
import tomllib

from tests.conftest import ROOT

NETLISTS = ROOT / "build" / "netlist"
SUFFIX = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def cells(folder, *names):
    """One netlist file with the named cells, from build/netlist or, for a path, that file."""
    parts = []
    for name in names:
        path = name if hasattr(name, "read_text") else NETLISTS / f"{name}.spice"
        assert path.is_file(), f"{path} is missing; run make netlist first"
        parts.append(path.read_text())
    netlist = folder / "cells.spice"
    folder.mkdir(parents=True, exist_ok=True)
    netlist.write_text("\n".join(parts))
    return netlist


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([kmunpf]?)", text.lower())
    assert match, f"{text!r} is not a number"
    return float(match[1]) * SUFFIX.get(match[2], 1)


def deck_value(deck, name):
    """The value of element NAME in DECK."""
    lines = [line.split() for line in deck.read_text().splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1, f"the bench holds {len(lines)} lines for {name}"
    return spice_number(lines[0][3])


def own_limit(bench, figure, bound="max"):
    """The BOUND of the project's row on BENCH.FIGURE."""
    rows = tomllib.loads((ROOT / "signoff" / "phase_shifter.toml").read_text())["spec"]
    return next(row[bound] for row in rows if row["figure"] == f"{bench}.{figure}")
