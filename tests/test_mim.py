import itertools
import tomllib

import klayout.db as db
import pytest
import yaml

from pallet_pixel import build, gallery, layers, variant
from pallet_pixel.primitives import mim
from pallet_pixel.rules import GRID, rule
from pallet_pixel.variant import Mim, VariantError

ARRAYS = [
    Mim(4.2, 4.2, rows=3, columns=4, stacked=True),
    Mim(4.2, 4.2, rows=3, columns=4, stacked=False),
    Mim(6.0, 4.5, rows=1, columns=3, stacked=True),
    Mim(5.0, 4.0, rows=2, columns=1, stacked=False),
]
CORE = (70000, 50000)


def ids(array: Mim) -> str:
    return gallery.mim_name(array)


def flat(cell: db.Cell, name: str) -> db.Region:
    layer, datatype = layers.DRAWING[name]
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(layer, datatype)))


class Nets:
    """Connectivity of the plates by shape: via3 on capm joins capm to met4, elsewhere met3 to met4."""

    def __init__(self, cell: db.Cell):
        layout = cell.layout()
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        shapes = {name: self.l2n.make_layer(layout.layer(*layers.DRAWING[name]), name)
                  for name in ("met3", "via3", "met4", "via4", "met5", "capm", "cap2m")}
        self.shapes = shapes
        via3_plate = shapes["via3"] & shapes["capm"]
        via3_metal = shapes["via3"] - shapes["capm"]
        via4_plate = shapes["via4"] & shapes["cap2m"]
        via4_metal = shapes["via4"] - shapes["cap2m"]
        self.l2n.register(via3_plate, "via3_plate")
        self.l2n.register(via3_metal, "via3_metal")
        self.l2n.register(via4_plate, "via4_plate")
        self.l2n.register(via4_metal, "via4_metal")
        for name in ("met3", "met4", "met5", "capm", "cap2m"):
            self.l2n.connect(shapes[name])
        for via, lower, upper in ((via3_plate, "capm", "met4"), (via3_metal, "met3", "met4"),
                                  (via4_plate, "cap2m", "met5"), (via4_metal, "met4", "met5")):
            self.l2n.connect(via)
            self.l2n.connect(shapes[lower], via)
            self.l2n.connect(via, shapes[upper])
        for metal in ("met3", "met4"):
            text = self.l2n.make_text_layer(layout.layer(*layers.LABEL[metal]), f"{metal}_label")
            self.l2n.connect(shapes[metal], text)
        self.l2n.extract_netlist()

    def at(self, name: str, point: db.Point) -> str:
        net = self.l2n.probe_net(self.shapes[name], point)
        assert net is not None, f"nothing on {name} at {point}"
        return net.expanded_name()


@pytest.fixture(scope="module", params=ARRAYS, ids=ids)
def drawn(request):
    layout = build.new_layout()
    cell = gallery.mim_cell(layout, request.param)
    yield request.param, cell, Nets(cell)
    del layout


def grid(cell: db.Cell) -> tuple[list[int], list[int], dict[tuple[int, int], db.Box]]:
    boxes = {(box.left, box.bottom): box for box in (polygon.bbox() for polygon in flat(cell, "capm").each())}
    xs = sorted({x for x, _ in boxes})
    ys = sorted({y for _, y in boxes})
    return xs, ys, boxes


def on_ring(xs, ys, x, y) -> bool:
    return x in (xs[0], xs[-1]) or y in (ys[0], ys[-1])


# dummy ring

def test_capm_fill_a_grid_with_a_ring(drawn):
    array, cell, _ = drawn
    xs, ys, boxes = grid(cell)
    assert (len(xs), len(ys)) == (array.columns + 2, array.rows + 2)
    assert set(boxes) == set(itertools.product(xs, ys))
    for box in boxes.values():
        assert (box.width(), box.height()) == (round(array.w * 1000), round(array.l * 1000))


def test_every_ring_position_holds_a_dummy(drawn):
    array, cell, nets = drawn
    xs, ys, boxes = grid(cell)
    ring = [box for (x, y), box in boxes.items() if on_ring(xs, ys, x, y)]
    assert len(ring) == (array.columns + 2) * (array.rows + 2) - array.rows * array.columns
    for box in ring:
        assert nets.at("capm", box.center()) == "VSS"
        assert nets.at("met3", box.center()) == "VSS"


def test_query_sees_a_missing_dummy(layout):
    array = ARRAYS[0]
    cell = gallery.mim_cell(layout, array)
    corner = min(cell.each_inst(), key=lambda inst: (inst.trans.disp.x, inst.trans.disp.y))
    corner.delete()
    xs, ys, boxes = grid(cell)
    assert (len(xs), len(ys)) == (array.columns + 2, array.rows + 2)
    assert set(itertools.product(xs, ys)) - set(boxes) == {(xs[0], ys[0])}


def test_no_active_unit_on_the_ring(drawn):
    array, cell, nets = drawn
    xs, ys, boxes = grid(cell)
    active = [(x, y) for (x, y), box in boxes.items() if nets.at("capm", box.center()) == "VPD"]
    assert len(active) == array.rows * array.columns
    assert not any(on_ring(xs, ys, x, y) for x, y in active)


def test_stacked_plates(drawn):
    array, cell, nets = drawn
    xs, ys, boxes = grid(cell)
    cap2m = flat(cell, "cap2m")
    if not array.stacked:
        assert cap2m.is_empty()
        assert flat(cell, "met5").is_empty()
        return
    assert cap2m.count() == len(boxes)
    for (x, y), capm in boxes.items():
        over = cap2m.interacting(db.Region(capm))
        assert over.count() == 1
        plate = next(over.each()).bbox()
        assert (plate.width(), plate.height()) == (capm.width(), capm.height())
        assert nets.at("cap2m", plate.center()) == "VSS"
        below = "VSS" if on_ring(xs, ys, x, y) else "VPD"
        assert nets.at("met4", plate.center()) == below


def test_ring_met4_keeps_off_the_vpd_plate(drawn):
    array, cell, _ = drawn
    met4 = flat(cell, "met4").merged()
    assert met4.count() == 2
    space = rule("cap2m.2b") if array.stacked else rule("capm.2a")
    assert met4.space_check(space - GRID).is_empty()
    assert not met4.space_check(space + GRID).is_empty()


# generator

def test_pitch_and_ring_gap(drawn):
    array, cell, _ = drawn
    xs, ys, _ = grid(cell)
    w, l = round(array.w * 1000), round(array.l * 1000)
    gap_x = mim.RING_GAP_X if array.stacked else rule("capm.2a")
    gap_y = mim.RING_GAP_Y if array.stacked else rule("capm.2a")
    steps_x = [b - a for a, b in zip(xs, xs[1:])]
    steps_y = [b - a for a, b in zip(ys, ys[1:])]
    assert steps_x == [w + gap_x] + [w + rule("capm.2a")] * (array.columns - 1) + [w + gap_x]
    assert steps_y == [l + gap_y] + [l + rule("capm.2a")] * (array.rows - 1) + [l + gap_y]


def test_shapes_on_grid(drawn):
    _, cell, _ = drawn
    for name in ("capm", "cap2m", "via3", "via4", "met3", "met4", "met5"):
        for polygon in flat(cell, name).each():
            assert all(point.x % GRID == 0 and point.y % GRID == 0 for point in polygon.each_point_hull()), name


def test_via3_clear_of_cap2m(drawn):
    array, cell, _ = drawn
    via3 = flat(cell, "via3")
    cap2m = flat(cell, "cap2m")
    assert via3.count() > 0
    assert (via3 & cap2m).is_empty()
    assert via3.separation_check(cap2m, rule("cap2m.8")).is_empty()
    if array.stacked:
        assert not via3.separation_check(cap2m, rule("cap2m.8") + GRID).is_empty()


def test_via3_inside_or_clear_of_capm(drawn):
    _, cell, _ = drawn
    via3 = flat(cell, "via3")
    capm = flat(cell, "capm")
    inside = via3.inside(capm)
    outside = via3.outside(capm)
    assert inside.count() + outside.count() == via3.count()
    assert capm.enclosing_check(inside, rule("capm.4")).is_empty()
    assert capm.separation_check(outside, rule("capm.5")).is_empty()


def test_top_plate_vias_per_unit(drawn):
    array, cell, _ = drawn
    _, _, boxes = grid(cell)
    via3 = flat(cell, "via3")
    for capm in boxes.values():
        assert via3.inside(db.Region(capm)).count() >= 1
    if array.stacked:
        via4 = flat(cell, "via4")
        for plate in flat(cell, "cap2m").each():
            assert via4.inside(db.Region(plate)).count() >= 1


def test_ports_labelled_on_their_plates(drawn):
    array, cell, nets = drawn
    layout = cell.layout()
    texts = {}
    for metal in ("met3", "met4"):
        for shape in cell.shapes(layout.layer(*layers.LABEL[metal])).each():
            texts[shape.text.string] = (metal, shape.text.trans.disp)
    assert set(texts) == set(mim.PORTS)
    assert texts["VPD"][0] == "met4"
    assert texts["VSS"][0] == "met3"


def test_netlist_devices_and_sizes():
    for array in ARRAYS:
        lines = mim.netlist_of(array, "dut").splitlines()
        assert lines[0] == "."  + "subckt dut VPD VSS"
        assert lines[-1] == ".ends"
        devices = [line.split() for line in lines[1:-1]]
        first = [fields for fields in devices if fields[3] == mim.M3_1]
        second = [fields for fields in devices if fields[3] == mim.M3_2]
        assert len(first) == array.rows * array.columns
        assert len(second) == (array.rows * array.columns if array.stacked else 0)
        assert len(first) + len(second) == len(devices)
        assert all(fields[1:3] == ["VPD", "VSS"] for fields in first)
        assert all(fields[1:3] == ["VSS", "VPD"] for fields in second)
        assert all(fields[4:] == [f"W={array.w:g}", f"L={array.l:g}"] for fields in devices)
        assert len({fields[0] for fields in devices}) == len(devices)


def test_variant_draws_its_own_array(layout, base_variant):
    cell = mim.draw(layout, base_variant)
    assert cell.name == mim.CELL
    assert mim.netlist(base_variant) == mim.netlist_of(base_variant.mim, mim.CELL)
    xs, ys, _ = grid(cell)
    assert (len(xs), len(ys)) == (base_variant.mim.columns + 2, base_variant.mim.rows + 2)


# the ranges against the pixel core

def outline(array: Mim) -> tuple[int, int]:
    box = mim.plan(array).outline
    return box.width(), box.height()


def test_base_array_fits_the_core(base_variant):
    width, height = outline(base_variant.mim)
    assert width <= CORE[0] and height <= CORE[1]


def test_largest_unit_fits_the_core_with_its_ring():
    w_low, w_high = Mim.RANGES["w"]
    l_low, l_high = Mim.RANGES["l"]
    for stacked in (True, False):
        assert outline(Mim(w_high, l_low, 1, 1, stacked))[0] <= CORE[0]
        assert outline(Mim(l_low, l_high, 1, 1, stacked))[1] <= CORE[1]
    assert outline(Mim(round(w_high + 0.005, 3), l_low, 1, 1, True))[0] > CORE[0]
    assert outline(Mim(l_low, round(l_high + 0.005, 3), 1, 1, True))[1] > CORE[1]


def test_smallest_unit_fills_the_core_within_the_count_ranges():
    low = Mim.RANGES["w"][0]
    assert low == Mim.RANGES["l"][0]

    def most(axis: int, key: str) -> int:
        counts = []
        for stacked in (True, False):
            count = 1
            while True:
                sizes = {"rows": 1, "columns": 1, key: count + 1}
                if outline(Mim(low, low, sizes["rows"], sizes["columns"], stacked))[axis] > CORE[axis]:
                    break
                count += 1
            counts.append(count)
        return max(counts)

    assert most(0, "columns") == Mim.RANGES["columns"][1]
    assert most(1, "rows") == Mim.RANGES["rows"][1]
    # stacked, one column fewer fits, and each unit is two devices
    stacked = mim.fit(CORE[0], CORE[1], low, low, True)
    assert (stacked.rows, stacked.columns) == (Mim.RANGES["rows"][1], Mim.RANGES["columns"][1] - 1)
    assert 2 * (stacked.columns + 2) * (stacked.rows + 2) == 260


# the loader

BASE = yaml.safe_load(build.VARIANT.read_text())


def with_mim(**changes) -> dict:
    data = yaml.safe_load(build.VARIANT.read_text())
    data["mim"].update(changes)
    return data


@pytest.mark.parametrize("key, value", [
    ("w", 3.995), ("w", 21.485), ("l", 3.995), ("l", 15.59),
    ("rows", 0), ("rows", 9), ("columns", 0), ("columns", 13),
])
def test_value_past_a_range_refused(key, value):
    with pytest.raises(VariantError, match=rf"^mim\.{key}: {value} is outside .*\(.+\)$"):
        variant.parse(with_mim(**{key: value}))


@pytest.mark.parametrize("value", [1, 0, "yes", "true", None, 1.0])
def test_stacked_must_be_true_or_false(value):
    with pytest.raises(VariantError, match=r"^mim\.stacked: expected true or false"):
        variant.parse(with_mim(stacked=value))


@pytest.mark.parametrize("value", [True, False])
def test_stacked_takes_true_and_false(value):
    assert variant.parse(with_mim(stacked=value)).mim.stacked is value


@pytest.mark.parametrize("key, value, message", [
    ("w", True, "expected a number"),
    ("rows", 2.5, "expected a whole number"),
    ("w", 4.202, "off the 5 nm grid"),
])
def test_garbled_value_refused(key, value, message):
    with pytest.raises(VariantError, match=rf"^mim\.{key}: .*{message}"):
        variant.parse(with_mim(**{key: value}))


@pytest.mark.parametrize("key", ["w", "l", "rows", "columns", "stacked"])
def test_missing_key_named(key):
    data = with_mim()
    del data["mim"][key]
    with pytest.raises(VariantError, match=rf"^mim\.{key}: missing"):
        variant.parse(data)


def test_missing_section_named():
    data = with_mim()
    del data["mim"]
    with pytest.raises(VariantError, match=r"^mim: missing"):
        variant.parse(data)


def test_unknown_key_named():
    with pytest.raises(VariantError, match=r"^mim\.pitch: unknown key"):
        variant.parse(with_mim(pitch=5.04))


@pytest.mark.parametrize("array", gallery.GALLERY_MIM, ids=ids)
def test_gallery_arrays_within_the_ranges(array):
    data = with_mim(w=array.w, l=array.l, rows=array.rows, columns=array.columns, stacked=array.stacked)
    assert variant.parse(data).mim == array


# the largest array in a given room

def test_fit_at_the_outline_edge():
    ten = mim.plan(Mim(4.2, 4.2, rows=7, columns=10, stacked=True)).outline
    assert mim.fit(ten.width(), ten.height(), 4.2, 4.2, True) == Mim(4.2, 4.2, 7, 10, True)
    assert mim.fit(ten.width() - 5, ten.height(), 4.2, 4.2, True).columns == 9
    assert mim.fit(ten.width(), ten.height() - 5, 4.2, 4.2, True).rows == 6


def test_fit_takes_the_most_units_in_either_shape():
    # a tall room and a wide room of equal area give their own best shapes
    wide = mim.fit(70000, 20000, 4.2, 4.2, True)
    tall = mim.fit(20000, 50000, 4.2, 4.2, True)
    assert wide.columns > wide.rows and tall.rows > tall.columns


def test_fit_keeps_to_the_ranges():
    huge = mim.fit(10 ** 7, 10 ** 7, 4.2, 4.2, True)
    assert (huge.rows, huge.columns) == (Mim.RANGES["rows"][1], Mim.RANGES["columns"][1])


def test_fit_nothing():
    assert mim.fit(5000, 5000, 4.2, 4.2, True) is None


# the base array as a cell of the pixel's configuration

def test_base_array_is_a_pixel_cell_with_its_ports(root):
    assert mim.CELL in [name for name, _, _ in build.pixel_cells()]
    assert mim.CELL not in [name for name, _, _ in build.ringed_cells()]
    with open(root / "signoff" / "pfm_pixel.toml", "rb") as handle:
        config = tomllib.load(handle)
    entry = next(cell for cell in config["cell"] if cell["name"] == mim.CELL)
    assert entry["ports"].split() == list(mim.PORTS)
    assert entry["parasitics"] == "c"
