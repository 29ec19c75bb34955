import re
import tomllib

import klayout.db as db
import pytest
import yaml

from pallet_pixel import build, layers, variant
from pallet_pixel.primitives import guard_ring, mos
from pallet_pixel.cells import schmitt
from pallet_pixel.geometry import Drawing
from pallet_pixel.rules import GRID, WIDE_METAL, rule
from pallet_pixel.variant import VariantError

CASES = variant.load_cases(build.SIZE_CASES)
TAKEN = [case for case in CASES if case.refused is None]
REFUSED = [case for case in CASES if case.refused is not None]
BASE = yaml.safe_load(build.VARIANT.read_text())
# the drawn cases of every list, in the order that build writes them
EVERY_TAKEN = [case.cell for path in build.SIZE_CASE_FILES for case in variant.load_cases(path)
               if case.refused is None]
EVERY_REFUSED = [case for path in build.SIZE_CASE_FILES for case in variant.load_cases(path)
                 if case.refused is not None]

# the draw of seed 20261223 that found DRC errors, one key each
DRAW_FINDINGS = [
    ("guard_ring.spacing", 3), ("guard_ring.width", 2), ("guard_ring.width", 4.38),
    ("schmitt.m2.l", 2), ("schmitt.m2.l", 5.0), ("schmitt.m2.l", 12.62),
    ("schmitt.m4.l", 12.665), ("schmitt.m2.nf", 64),
]


def ranged_keys() -> dict[str, tuple]:
    """Every key of the base variant with its range, the feedback minimum applied."""
    keys = {"vdd": variant.Variant.RANGES["vdd"]}
    for name in ("m1", "m2", "m3", "m4", "m5", "m6"):
        for field, (low, high) in variant.Device.RANGES.items():
            if field == "w" and name in ("m3", "m6"):
                low = variant.FEEDBACK_MIN_W
            keys[f"schmitt.{name}.{field}"] = (low, high)
    for field, bounds in variant.GuardRing.RANGES.items():
        keys[f"guard_ring.{field}"] = tuple(bound for bound in bounds)
    return keys


def single(case) -> tuple[str, float] | None:
    return case.changes[0] if len(case.changes) == 1 else None


def draw(layout: db.Layout, case) -> db.Cell:
    return schmitt.draw(layout, variant.case_variant(case, BASE), case.cell)


def flat_region(cell: db.Cell, name: str) -> db.Region:
    layer, datatype = layers.DRAWING[name]
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(layer, datatype)))


def off_grid(region: db.Region) -> list[db.Point]:
    return [point for polygon in region.each() for point in polygon.each_point_hull()
            if point.x % GRID or point.y % GRID]


# the list itself

@pytest.mark.parametrize("key", sorted(ranged_keys()))
def test_each_range_at_both_ends(key):
    taken = {single(case) for case in TAKEN}
    low, high = ranged_keys()[key]
    assert (key, low) in taken
    assert (key, high) in taken


@pytest.mark.parametrize("key, value", DRAW_FINDINGS)
def test_draw_findings_kept(key, value):
    assert any(single(case) == (key, value) and case.source == "draw" for case in TAKEN)


def test_config_lists_every_drawn_case(root):
    with open(root / "signoff" / "pfm_pixel.toml", "rb") as handle:
        config = tomllib.load(handle)
    assert config["library"]["cells"] == EVERY_TAKEN


def test_build_writes_every_drawn_case():
    assert [name for name, _, _ in build.size_cells()] == EVERY_TAKEN


# the loader's verdict on each case

@pytest.mark.parametrize("case", EVERY_REFUSED, ids=lambda case: case.cell)
def test_refused_case_names_key_and_reason(case):
    key = case.changes[0][0]
    with pytest.raises(VariantError, match=rf"^{re.escape(key)}: .*{re.escape(case.refused)}"):
        variant.case_variant(case, BASE)


@pytest.mark.parametrize("case", TAKEN, ids=lambda case: case.cell)
def test_taken_case_draws_its_sizes(layout, case, gate_sizes):
    chosen = variant.case_variant(case, BASE)
    for key, value in case.changes:
        node = chosen
        for part in key.split("."):
            node = getattr(node, part)
        assert node == value
    expected = sorted((round(size.w * 1000), round(size.l * 1000))
                      for size in (getattr(chosen.schmitt, name) for name in ("m1", "m2", "m3", "m4", "m5", "m6"))
                      for _ in range(size.nf))
    cell = draw(layout, case)
    assert cell.name == case.cell
    assert gate_sizes(cell) == expected


# bad case lists

@pytest.mark.parametrize("name, message", [
    ("sizes_garbled.yaml", "not YAML"),
    ("sizes_unknown_field.yaml", r"unknown \['keys'\]"),
    ("sizes_text_value.yaml", "is not a number"),
    ("sizes_repeated.yaml", "cases repeated: schmitt_m2_l_5"),
    ("sizes_unknown_source.yaml", "source 'guess'"),
    ("sizes_empty.yaml", "expected a list of cases"),
])
def test_bad_case_list_refused(cases, name, message):
    with pytest.raises(VariantError, match=message):
        variant.load_cases(cases / "variants" / name)


def test_missing_case_list_refused(tmp_path):
    with pytest.raises(VariantError, match="absent.yaml"):
        variant.load_cases(tmp_path / "absent.yaml")


def test_case_of_unknown_key_refused(cases):
    case = variant.load_cases(cases / "variants" / "sizes_unknown_key.yaml")[0]
    with pytest.raises(VariantError, match=r"^schmitt\.m7\.w: not a key"):
        variant.case_variant(case, BASE)


def test_two_keys_name_one_cell():
    case = variant.Case((("schmitt.m4.w", 10.0), ("schmitt.m4.nf", 64)), "combined")
    assert case.cell == "schmitt_m4_w_10_m4_nf_64"


# the generator fixes behind the draw findings

def corner_squares(ring: db.Region) -> db.Region:
    """The four corners of a closed rectangular ring, where its two sides cross."""
    outer = ring.bbox()
    hole = ring.holes().bbox()
    corners = db.Region()
    for x0, x1 in ((outer.left, hole.left), (hole.right, outer.right)):
        for y0, y1 in ((outer.bottom, hole.bottom), (hole.top, outer.top)):
            corners.insert(db.Box(x0, y0, x1, y1))
    return corners


@pytest.mark.parametrize("width, spacing", [(0.41, 0.5), (0.415, 0.27), (2, 0.5), (4.38, 0.5), (0.41, 3)])
def test_ring_corners_hold_no_cut(layout, width, spacing):
    cell = layout.create_cell("ring")
    guard_ring.draw(Drawing(layout, cell), db.Box(0, 0, 5005, 3115), guard_ring.GuardRing(width, spacing))
    for cut, metal in (("licon", "li1"), ("mcon", "met1")):
        cuts = flat_region(cell, cut)
        assert cuts.count() > 4
        assert cuts.overlapping(corner_squares(flat_region(cell, metal).merged())).is_empty(), cut
        assert not off_grid(cuts), cut


def test_odd_half_lengths_stay_on_grid(layout):
    case = variant.Case((("schmitt.m4.l", 12.665),), "draw")
    cell = draw(layout, case)
    for name in ("met1", "via", "met2", "licon", "mcon"):
        assert not off_grid(flat_region(cell, name)), name


@pytest.mark.parametrize("apart, vias", [(210, 1), (445, 2), (600, 2)])
def test_close_drops_of_one_net_are_joined(layout, apart, vias):
    # M3's gate and M5's drain both drop to OUT, 210 and 445 nm apart at m2.l 5 and 12.62
    cell = layout.create_cell("drops")
    wiring = schmitt._Wiring(Drawing(layout, cell))
    track_y = {net: 3000 + 600 * index for index, net in enumerate(schmitt.TRACKS)}
    wiring.drop("OUT", 1000, 0, track_y)
    wiring.drop("OUT", 1000 + apart, 6000, track_y)
    wiring.finish(track_y, final=True)
    assert flat_region(cell, "via").count() == vias
    assert flat_region(cell, "met1").merged().count() == (1 if apart < 460 else 2)


def test_drops_of_two_nets_clash(layout):
    cell = layout.create_cell("drops")
    wiring = schmitt._Wiring(Drawing(layout, cell))
    track_y = {net: 3000 + 600 * index for index, net in enumerate(schmitt.TRACKS)}
    wiring.drop("OUT", 1000, 0, track_y)
    wiring.drop("IN", 1000 + 445, 6000, track_y)
    with pytest.raises(schmitt.DropClash, match="drops of OUT and IN clash"):
        wiring.finish(track_y, final=True)


def test_many_fingers_keep_buses_narrow(layout):
    _, pins = mos.draw(layout, mos.Mos("nfet_01v8", 1.0, 0.8, nf=64))
    for net in ("S", "D"):
        assert pins[net].box.height() < WIDE_METAL
