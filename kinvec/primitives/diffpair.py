# Common-centroid differential pair
from kinvec.cell import Group
from kinvec.primitives.guard_ring import guard_ring, tie
from kinvec.primitives.row import TRACK_PITCH, mos_row

DEFAULT_NETS = {
    "a": {"gate": "gate_a", "drain": "drain_a", "source": "source"},
    "b": {"gate": "gate_b", "drain": "drain_b", "source": "source"},
}


def centroid_offset(pattern):
    """Distance between the centroids of the A and B positions, in unit pitches."""
    a = [i for i, letter in enumerate(pattern) if letter == "A"]
    b = [i for i, letter in enumerate(pattern) if letter == "B"]
    if not a or not b or len(a) != len(b) or set(pattern) - {"A", "B"}:
        raise ValueError(f"pattern '{pattern}' must hold A and B equally often and nothing else")
    return sum(a) / len(a) - sum(b) / len(b)


def diffpair(cell, size_a, size_b, pattern="ABBA", dummies=1, nets=None, tap=None, tied=(), drain_pitch=TRACK_PITCH):
    """Two matched devices split into units in PATTERN, DUMMIES dummy units at each end, in a tap ring.

    NETS maps 'a' and 'b' to their gate, drain and source net names; a name the two share is one
    track. Each net in TIED is joined to the ring. Returns a Group with a Metal3 pin per net and
    the ring's Metal1 sides as tap pins.
    """
    if centroid_offset(pattern) != 0:
        raise ValueError(f"pattern '{pattern}' is not common-centroid")
    if size_a.model != size_b.model:
        raise ValueError("both devices of a pair must be of one model")
    if dummies < 1:
        raise ValueError("a matched row needs a dummy at each end")
    nets = nets or DEFAULT_NETS
    tap = tap or ("p" if size_a.kind == "nmos" else "n")

    # Split each device into as many units as the pattern has letters for it
    parts = pattern.count("A")
    unit_a, unit_b = size_a.split(parts), size_b.split(parts)
    roles = {"A": (unit_a, "a"), "B": (unit_b, "b")}
    units = [(unit_a, None)] * dummies + [roles[letter] for letter in pattern] + [(unit_a, None)] * dummies

    row = mos_row(cell, units, {"a": nets["a"], "b": nets["b"]}, mirror=pattern == pattern[::-1], drain_pitch=drain_pitch)
    ring = guard_ring(cell, row.inside, tap)

    # Tie the named nets to the ring
    for net in tied:
        tie(cell, ring, row.pins[net])

    pins = dict(row.pins)
    pins.update(ring.pins)
    return Group(ring.bbox, pins)
