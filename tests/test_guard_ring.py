import klayout.db as db
import pytest

from pallet_pixel.primitives import guard_ring
from pallet_pixel.geometry import Drawing
from pallet_pixel.primitives.guard_ring import GuardRing

BOX = db.Box(0, 0, 5000, 3000)


def draw_ring(layout, ring: GuardRing) -> tuple[db.Cell, db.Box]:
    cell = layout.create_cell("ring")
    outer, _ = guard_ring.draw(Drawing(layout, cell), BOX, ring)
    return cell, outer


def only_hole(region: db.Region) -> db.Region:
    """The hole of a region that is one closed ring, or a failed check."""
    assert region.count() == 1, "ring is not one piece"
    hole = region.holes()
    assert hole.count() == 1, "ring is not closed"
    return hole


def inside(region: db.Region, hole: db.Region) -> bool:
    return (region - hole).is_empty()


@pytest.mark.parametrize("layer", ["tap", "li1"])
def test_ring_closed(layout, merged, layer):
    cell, _ = draw_ring(layout, GuardRing())
    hole = only_hole(merged(cell, layer))
    assert inside(db.Region(BOX.enlarged(500, 500)), hole)


def test_cut_ring_fails_check(layout, merged):
    cell, outer = draw_ring(layout, GuardRing())
    middle = BOX.center().y
    cut = db.Region(db.Box(outer.left - 10, middle - 100, BOX.left, middle + 100))
    with pytest.raises(AssertionError, match="not closed"):
        only_hole(merged(cell, "tap") - cut)


@pytest.mark.parametrize("width, spacing", [(0.41, 0.5), (0.6, 0.27), (1.2, 2.0)])
def test_width_and_spacing(layout, merged, width, spacing):
    cell, outer = draw_ring(layout, GuardRing(width, spacing))
    tap = merged(cell, "tap")
    hole = only_hole(tap).bbox()
    hull = tap.bbox()
    gap = round(spacing * 1000)
    band = round(width * 1000)

    assert hull == outer
    assert hole == BOX.enlarged(gap, gap)
    assert {hole.left - hull.left, hull.right - hole.right,
            hole.bottom - hull.bottom, hull.top - hole.top} == {band}


@pytest.mark.parametrize("changes, key", [({"width": 0.4}, "width"), ({"spacing": 0.265}, "spacing")])
def test_bad_parameters_name_key(changes, key):
    with pytest.raises(ValueError, match=rf"^{key}: "):
        GuardRing(**changes)


# ring of the Schmitt cell

def test_schmitt_ring(schmitt_cell, merged, base_variant):
    tap = merged(schmitt_cell, "tap")
    rings = [db.Region(polygon) for polygon in tap.each() if polygon.holes() == 1]
    assert len(rings) == 1
    ring = rings[0]
    hole = only_hole(ring)

    # everything else on tap lies inside the ring: the n+ strip on VDD in the
    # nwell and a p+ body tap under each of the three nfets
    strips = tap - ring
    well = merged(schmitt_cell, "nwell")
    assert (strips & well).count() == 1
    assert (strips - well).count() == 3
    assert inside(strips, hole)

    # diffusion keeps the ring's spacing
    gap = round(base_variant.guard_ring.spacing * 1000)
    clear = db.Region(hole.bbox().enlarged(-gap, -gap))
    assert inside(merged(schmitt_cell, "diff"), clear)
    assert inside(strips, clear)

    band = round(base_variant.guard_ring.width * 1000)
    assert ring.bbox() == hole.bbox().enlarged(band, band)
