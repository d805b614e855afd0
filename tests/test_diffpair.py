# Differential pair geometry
import klayout.db as db
import pytest

from kinvec import tech
from kinvec.checks.structure import inspect
from kinvec.primitives.diffpair import centroid_offset


def test_gate_centroids_coincide(clean_build):
    report = inspect(clean_build / "diffpair.gds")
    halves = {}
    for finger in report.detail:
        if not finger.dummy:
            halves.setdefault(finger.gate, []).append(finger.box.center())
    print(f"{len(halves)} halves with {[len(points) for points in halves.values()]} fingers")
    assert sorted(len(points) for points in halves.values()) == [4, 4]

    (a, b) = [(sum(p.x for p in points) / len(points), sum(p.y for p in points) / len(points)) for points in halves.values()]
    grid = tech.um(tech.GRID)
    print(f"centroids {a} and {b} dbu")
    assert abs(a[0] - b[0]) <= grid and abs(a[1] - b[1]) <= grid


def test_ring_is_one_polygon_with_one_hole(clean_build):
    layout = db.Layout()
    layout.read(str(clean_build / "diffpair.gds"))
    top = layout.top_cells()[0]
    region = {name: db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))) for name in ("Activ", "pSD", "GatPoly")}
    taps = ((region["Activ"] & region["pSD"]) - region["GatPoly"]).merged()
    polygons = list(taps.each())
    print(f"{len(polygons)} tap polygons, holes {[polygon.holes() for polygon in polygons]}")
    assert len(polygons) == 1
    assert polygons[0].holes() == 1


def test_wiring_is_mirror_symmetric(clean_build):
    layout = db.Layout()
    layout.read(str(clean_build / "diffpair.gds"))
    top = layout.top_cells()[0]

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()

    # Compare everything inside the ring with its mirror image about the ring's middle
    taps = (region("Activ") & region("pSD")).merged()
    ring = list(taps.each())[0]
    hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
    middle = ring.bbox().center().x
    mirror = db.Trans(db.Trans.M90, 2 * middle, 0)
    for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"):
        inside = region(name) & hole
        difference = inside ^ inside.transformed(mirror)
        print(f"{name}: {inside.count()} shapes, {difference.count()} differ from the mirror image")
        assert inside.count() > 0
        assert difference.is_empty()


@pytest.mark.parametrize("pattern, offset", [("ABBA", 0), ("BAAB", 0), ("ABBAABBA", 0), ("AABB", -2), ("BBAA", 2), ("ABAB", -1)])
def test_centroid_offset(pattern, offset):
    print(f"pattern {pattern}")
    assert centroid_offset(pattern) == offset


@pytest.mark.parametrize("pattern", ["ABA", "ABC", "AAAA", ""])
def test_centroid_offset_refuses_unequal_patterns(pattern):
    with pytest.raises(ValueError):
        centroid_offset(pattern)
