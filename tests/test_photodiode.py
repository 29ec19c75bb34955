import re
import tomllib

import klayout.db as db
import pytest
import yaml

from pallet_pixel import build, gallery, layers, variant
from pallet_pixel.primitives import photodiode
from pallet_pixel.primitives.guard_ring import GuardRing
from pallet_pixel.rules import nm
from pallet_pixel.variant import Photodiode, VariantError

BASE = yaml.safe_load(build.VARIANT.read_text())
WINDOW_FREE = ("li1", "met1", "met2", "met3", "met4", "met5", "capm", "cap2m")
LATCH_UP_REACH = 15000    # LU.2, nm


def base_sizes() -> tuple[Photodiode, GuardRing]:
    loaded = variant.parse(BASE)
    return loaded.photodiode, GuardRing(loaded.guard_ring.width, loaded.guard_ring.spacing)


SIZES = [base_sizes(), *gallery.GALLERY_PHOTODIODES]
IDS = ["base"] + [photodiode.cell_name(sizes, ring) for sizes, ring in gallery.GALLERY_PHOTODIODES]


def region(cell: db.Cell, name: str) -> db.Region:
    return db.Region(cell.begin_shapes_rec(layers.index(cell.layout(), name))).merged()


def segments(cell: db.Cell) -> list[db.Polygon]:
    """The n+ diffusion under the diode marker, left to right."""
    found = (region(cell, "diff") & region(cell, "nsdm") & region(cell, "diode")).each()
    return sorted(found, key=lambda polygon: polygon.bbox().left)


def metal_over_window(cell: db.Cell) -> list[str]:
    window = region(cell, "diode")
    return [name for name in WINDOW_FREE if not (region(cell, name) & window).is_empty()]


def draw(layout: db.Layout, sizes: Photodiode, ring: GuardRing) -> db.Cell:
    return photodiode.cell(layout, sizes, ring, photodiode.cell_name(sizes, ring))


# fingers and window

@pytest.mark.parametrize("sizes, ring", SIZES, ids=IDS)
def test_fingers_by_shape(layout, sizes, ring):
    found = segments(draw(layout, sizes, ring))
    assert len(found) == sizes.fingers
    assert all(polygon.is_box() for polygon in found)
    boxes = [polygon.bbox() for polygon in found]
    assert {box.width() for box in boxes} == {nm(sizes.finger_width)}
    assert {box.height() for box in boxes} == {nm(sizes.finger_length)}
    steps = {right.left - left.left for left, right in zip(boxes, boxes[1:])}
    assert steps == ({nm(sizes.pitch)} if sizes.fingers > 1 else set())


@pytest.mark.parametrize("sizes, ring", SIZES, ids=IDS)
def test_window_spans_fingers_and_gaps(layout, sizes, ring):
    cell = draw(layout, sizes, ring)
    window = region(cell, "diode")
    assert window.count() == 1
    assert all(polygon.is_box() for polygon in window.each())
    assert window.bbox() == (region(cell, "diff") & window).bbox()


@pytest.mark.parametrize("sizes, ring", SIZES, ids=IDS)
def test_no_metal_over_window(layout, sizes, ring):
    assert metal_over_window(draw(layout, sizes, ring)) == []


@pytest.mark.parametrize("name", ["li1", "met3", "cap2m"])
def test_metal_over_window_is_found(layout, name):
    sizes, ring = base_sizes()
    cell = draw(layout, sizes, ring)
    corner = region(cell, "diode").bbox().p1
    cell.shapes(layers.index(layout, name)).insert(db.Box(corner.x, corner.y, corner.x + 10, corner.y + 10))
    assert metal_over_window(cell) == [name]


def test_metal_touching_window_is_not_over(layout):
    sizes, ring = base_sizes()
    cell = draw(layout, sizes, ring)
    window = region(cell, "diode").bbox()
    cell.shapes(layers.index(layout, "met1")).insert(db.Box(window.left - 500, 0, window.left, 500))
    assert metal_over_window(cell) == []


@pytest.mark.parametrize("sizes, ring", SIZES, ids=IDS)
def test_ring_encloses_every_finger(layout, sizes, ring):
    cell = draw(layout, sizes, ring)
    tap = region(cell, "tap")
    assert tap.count() == 1
    hole = tap.holes()
    assert hole.count() == 1
    assert (region(cell, "diff") - hole).is_empty()
    assert (region(cell, "nsdm") - hole).is_empty()


@pytest.mark.parametrize("sizes, ring", SIZES, ids=IDS)
def test_heads_within_latch_up_reach(layout, sizes, ring):
    # Magic leaves n+ under the marker out of LU.2, so only the heads count
    cell = draw(layout, sizes, ring)
    heads = region(cell, "diff") - region(cell, "diode")
    assert heads.count() == sizes.fingers
    reach = (region(cell, "licon") & region(cell, "tap")).sized(LATCH_UP_REACH)
    assert (heads - reach).is_empty()


def test_small_pitch_refused_by_primitive(layout):
    with pytest.raises(ValueError, match="difftap.3"):
        draw(layout, Photodiode(2, 0.5, 2.0, 0.765), GuardRing())


def test_base_outline(layout):
    sizes, ring = base_sizes()
    assert (sizes.fingers, sizes.finger_width, sizes.finger_length, sizes.pitch) == (4, 0.25, 4.0, 1.3)
    cell = draw(layout, sizes, ring)
    assert region(cell, "diode").bbox() == db.Box(0, 0, 4150, 4000)
    assert (cell.bbox().width(), cell.bbox().height()) == (6470, 6610)


# ports

def test_ports_on_met1(layout, base_variant):
    cell = photodiode.draw(layout, base_variant)
    texts = {}
    for shape in cell.shapes(layers.index(layout, "met1.label")).each():
        texts[shape.text.string] = shape.text.trans.disp
    assert sorted(texts) == sorted(photodiode.PORTS)
    met1 = region(cell, "met1")
    for net, point in texts.items():
        assert met1.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).count() == 1, net
    assert texts["VPD"].y > region(cell, "diode").bbox().top
    assert texts["VSS"].y < region(cell, "diode").bbox().bottom


# netlist

LINE = re.compile(r"^XD(\d+) VSS VPD sky130_fd_pr__diode_pw2nd_05v5 area=(\S+) perim=(\S+)$")


@pytest.mark.parametrize("sizes, ring", SIZES, ids=IDS)
def test_netlist_matches_drawn_segments(layout, sizes, ring):
    name = photodiode.cell_name(sizes, ring)
    lines = photodiode.spice(sizes, name).splitlines()
    assert lines[0] == f".subckt {name} VPD VSS"
    assert lines[-1] == ".ends"
    devices = [LINE.match(line) for line in lines[1:-1]]
    assert all(devices) and len(devices) == sizes.fingers
    assert [int(device.group(1)) for device in devices] == list(range(sizes.fingers))
    drawn = segments(draw(layout, sizes, ring))
    for device, polygon in zip(devices, drawn):
        assert float(device.group(2)) == pytest.approx(polygon.area() / 1e6, rel=1e-9)
        assert float(device.group(3)) == pytest.approx(polygon.perimeter() / 1e3, rel=1e-9)


def test_netlist_of_base(base_variant):
    assert photodiode.netlist(base_variant).splitlines()[1:] == [
        f"XD{finger} VSS VPD sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=8.5" for finger in range(4)
    ] + [".ends"]


def test_netlist_keeps_odd_sizes():
    area, perimeter = photodiode.segment(Photodiode(1, 0.995, 19.995, 1.265))
    assert (area, perimeter) == (pytest.approx(19.895025), pytest.approx(41.98))
    assert "area=19.895025 perim=41.98" in photodiode.spice(Photodiode(1, 0.995, 19.995, 1.265), "odd")


# sign-off lists and the ring check

def test_gallery_photodiodes_signed_off(root):
    with open(root / "signoff" / "primitives.toml", "rb") as handle:
        config = tomllib.load(handle)
    listed = [cell for cell in config["cell"] if cell["name"].startswith("photodiode")]
    assert [cell["name"] for cell in listed] == IDS[1:]
    assert len(listed) >= 2
    assert all(cell["parasitics"] == "c" and cell["ports"] == "VPD VSS" for cell in listed)


def test_base_photodiode_signed_off(root):
    with open(root / "signoff" / "pfm_pixel.toml", "rb") as handle:
        config = tomllib.load(handle)
    listed = [cell for cell in config["cell"] if cell["name"] == photodiode.CELL]
    assert len(listed) == 1
    assert (listed[0]["ports"], listed[0]["parasitics"]) == ("VPD VSS", "c")


def test_every_photodiode_is_ring_and_window_checked():
    built = [name for name, _, _ in build.cells() if name.startswith(photodiode.CELL)]
    listed = {name: (ringed, windowed) for name, ringed, windowed in build.ringed_cells()}
    assert len(built) == 1 + len(gallery.GALLERY_PHOTODIODES) + len(
        [case for case in variant.load_cases(build.PHOTODIODE_SIZE_CASES) if case.refused is None])
    assert all(listed.get(name) == ([name], [name]) for name in built)


# loader

def test_base_loads(base_variant):
    assert base_variant.photodiode == Photodiode(fingers=4, finger_width=0.25, finger_length=4.0, pitch=1.3)


@pytest.mark.parametrize("width, pitch", [(0.5, 0.765), (1.0, 0.5), (0.25, 0.515)])
def test_pitch_too_small_for_width_refused(width, pitch):
    data = yaml.safe_load(build.VARIANT.read_text())
    data["photodiode"].update(finger_width=width, pitch=pitch)
    with pytest.raises(VariantError, match=r"^photodiode\.pitch: .*difftap\.3"):
        variant.parse(data)


@pytest.mark.parametrize("width, pitch", [(0.5, 0.77), (0.5, 1.0), (1.0, 1.27)])
def test_pitch_at_least_width_and_spacing_loads(width, pitch):
    data = yaml.safe_load(build.VARIANT.read_text())
    data["photodiode"].update(finger_width=width, pitch=pitch)
    assert variant.parse(data).photodiode.pitch == pitch


@pytest.mark.parametrize("case, key", [
    ("photodiode_missing_pitch.yaml", "photodiode.pitch"),
    ("photodiode_missing.yaml", "photodiode"),
    ("photodiode_text_fingers.yaml", "photodiode.fingers"),
    ("photodiode_unknown_key.yaml", "photodiode.spacing"),
    ("photodiode_off_grid.yaml", "photodiode.finger_width"),
])
def test_bad_photodiode_names_key(cases, case, key):
    with pytest.raises(VariantError, match=rf"^{re.escape(key)}: "):
        variant.load(cases / "variants" / case)

