import klayout.db as db
import pytest

from pallet_pixel import gallery, layers, route
from pallet_pixel.geometry import Drawing, Pin
from pallet_pixel.primitives import mos
from pallet_pixel.route import grid
from pallet_pixel.route.router import encloses
from pallet_pixel.rules import GRID, rule

PITCH = route.PITCH
METALS = ("li1", "met1", "met2")
WIRED = ("li1", "mcon", "met1", "via", "met2")


def square(net: str, layer: str, column: int, row: int) -> Pin:
    half = route.HALF[layer]
    x, y = column * PITCH, row * PITCH
    return Pin(net, layer, db.Box(x - half, y - half, x + half, y + half))


def drawn(layout: db.Layout, pins: list[Pin], obstacles=None) -> tuple[db.Cell, Drawing]:
    """A cell with the pins and obstacles drawn as metal."""
    cell = layout.create_cell("routed")
    drawing = Drawing(layout, cell)
    for pin in pins:
        drawing.add(pin.layer, pin.box)
    for name, boxes in (obstacles or {}).items():
        for box in boxes:
            drawing.add(name, box)
    return cell, drawing


def nets_of(pins: list[Pin]) -> list[route.Net]:
    found = {}
    for pin in pins:
        found.setdefault(pin.net, []).append(pin)
    return [route.Net(name, group) for name, group in found.items()]


def shape_count(cell: db.Cell) -> int:
    layout = cell.layout()
    return sum(cell.shapes(index).size() for index in layout.layer_indexes())


# connectivity read back with klayout.db

def probe(cell: db.Cell, pins: list[Pin]) -> dict[Pin, int]:
    """The extracted net of every pin, on a flattened copy of the cell."""
    layout = db.Layout()
    layout.dbu = cell.layout().dbu
    copy = layout.create_cell(cell.name)
    copy.copy_tree(cell)
    copy.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, copy, []))
    regions = {}
    for name in WIRED:
        regions[name] = l2n.make_layer(layout.layer(*layers.DRAWING[name]), name)
        l2n.connect(regions[name])
    for cut, (below, above) in grid.CUTS.items():
        l2n.connect(regions[below], regions[cut])
        l2n.connect(regions[cut], regions[above])
    l2n.extract_netlist()
    found = {}
    for pin in pins:
        net = l2n.probe_net(regions[pin.layer], pin.box.center())
        assert net is not None, f"no metal under {pin}"
        found[pin] = net.cluster_id
    return found


def assert_wired(cell: db.Cell, nets: list[route.Net]) -> None:
    """Every net's pins in one connected piece, and no piece shared by two nets."""
    found = probe(cell, [pin for net in nets for pin in net.pins])
    pieces = {}
    for net in nets:
        ids = {found[pin] for pin in net.pins}
        assert len(ids) == 1, f"net {net.name} is split into {len(ids)} pieces"
        piece = ids.pop()
        assert piece not in pieces, f"nets {pieces.get(piece)} and {net.name} are shorted"
        pieces[piece] = net.name


def merged(cell: db.Cell, name: str) -> db.Region:
    index = cell.layout().find_layer(*layers.DRAWING[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def rule_errors(cell: db.Cell) -> dict[str, int]:
    """A self check at the rule values: width, spacing, area, cut spacing and enclosure."""
    errors = {}
    shapes = {name: merged(cell, name) for name in WIRED}
    for name in METALS:
        errors[f"{name} width"] = shapes[name].width_check(grid.MIN_WIDTH[name]).count()
        errors[f"{name} spacing"] = shapes[name].space_check(grid.SPACING[name]).count()
        errors[f"{name} area"] = shapes[name].with_area(0, grid.MIN_AREA[name], False).count()
    for cut, joined in grid.CUTS.items():
        errors[f"{cut} spacing"] = shapes[cut].space_check(grid.CUT_SPACING[cut]).count()
        for name in joined:
            least = grid.ENCLOSURE_ALL[cut, name]
            outside = shapes[cut] - shapes[name]
            errors[f"{name} over {cut}"] = outside.count()
            if least:
                errors[f"{name} encloses {cut}"] = shapes[name].enclosing_check(shapes[cut], least).count()
    return {key: count for key, count in errors.items() if count}


def test_self_check_sees_a_narrow_gap(layout):
    cell, _ = drawn(layout, [], {"met1": [db.Box(0, 0, 500, 500), db.Box(600, 0, 1100, 500)]})
    assert rule_errors(cell) == {"met1 spacing": 1}


@pytest.mark.parametrize("via, found", [
    (db.Box(400, 100, 550, 250), {"met1 over via", "met2 over via"}),
    (db.Box(330, 100, 480, 250), {"met1 encloses via", "met2 over via"}),
], ids=["exposed", "under-enclosed"])
def test_self_check_sees_a_bad_via(layout, via, found):
    cell, _ = drawn(layout, [], {"met1": [db.Box(0, 0, 500, 500)], "via": [via]})
    assert set(rule_errors(cell)) == found


def test_read_back_sees_split_and_shorted_nets(layout):
    pins = [square("A", "met1", 0, 0), square("A", "met1", 4, 0), square("B", "met1", 8, 0)]
    cell, _ = drawn(layout, pins, {"met1": [db.Box(4 * PITCH, -100, 8 * PITCH, 100)]})
    nets = nets_of(pins)
    with pytest.raises(AssertionError, match="net A is split into 2 pieces"):
        assert_wired(cell, nets)
    with pytest.raises(AssertionError, match="nets B and A are shorted"):
        assert_wired(cell, [nets[1], route.Net("A", pins[1:2])])


# the grid against the rules

@pytest.mark.parametrize("layer", METALS)
def test_wires_on_adjacent_tracks_keep_spacing(layer):
    assert route.WIDTH[layer] + grid.SPACING[layer] <= PITCH
    assert PITCH - route.WIDTH[layer] >= grid.SPACING[layer]
    assert route.WIDTH[layer] >= grid.MIN_WIDTH[layer]
    assert route.WIDTH[layer] ** 2 >= grid.MIN_AREA[layer]
    assert route.HALF[layer] % GRID == 0 and 2 * route.HALF[layer] == route.WIDTH[layer]


def test_grid_values():
    assert PITCH == 460
    assert route.WIDTH == {"li1": 290, "met1": 320, "met2": 320}
    assert grid.SPACING == {"li1": rule("li.3"), "met1": rule("m1.2"), "met2": rule("m2.2")}


@pytest.mark.parametrize("cut, layer", [("mcon", "li1"), ("mcon", "met1"), ("via", "met1"), ("via", "met2")])
def test_pads_enclose_cuts(cut, layer):
    margin = (route.WIDTH[layer] - grid.CUT_SIZE[cut]) // 2
    assert margin >= grid.ENCLOSURE_ALL[cut, layer]
    assert margin >= grid.ENCLOSURE_ADJACENT[cut, layer]
    assert grid.CUT_HALF[cut] % GRID == 0


@pytest.mark.parametrize("cut", ["mcon", "via"])
def test_squares_enclose_a_moved_landing_cut(cut):
    nudge = grid.NUDGE[cut]
    for shift in ((nudge, 0), (0, -nudge)):
        for layer in grid.CUTS[cut]:
            half = route.HALF[layer]
            assert encloses(db.Box(-half, -half, half, half), cut, layer, *shift)
    # one step further leaves a square short on one of the two layers
    past = nudge + GRID
    assert not all(encloses(db.Box(-route.HALF[layer], -route.HALF[layer], route.HALF[layer], route.HALF[layer]),
                            cut, layer, past, 0) for layer in grid.CUTS[cut])


@pytest.mark.parametrize("cut", ["mcon", "via"])
def test_cuts_on_adjacent_tracks_keep_spacing(cut):
    # landing cuts may both be moved toward each other
    assert PITCH - grid.CUT_SIZE[cut] - 2 * grid.NUDGE[cut] >= grid.CUT_SPACING[cut]


HALF_VIA = grid.CUT_HALF["via"]


@pytest.mark.parametrize("left, bottom, right, top, found", [
    (85, 55, 85, 55, True),
    (55, 85, 55, 85, True),
    (85, 55, 55, 85, False),
    (55, 55, 85, 85, False),
    (85, 50, 85, 55, False),
    (80, 55, 85, 55, False),
    (85, 55, 85, 50, False),
])
def test_encloses_keeps_the_two_side_rule_on_one_axis(left, bottom, right, top, found):
    # via.4a on every side; no two adjacent sides under via.5a
    box = db.Box(-HALF_VIA - left, -HALF_VIA - bottom, HALF_VIA + right, HALF_VIA + top)
    assert encloses(box, "via", "met1", 0, 0) is found


# routing

CHANNEL = [pin for row, net in enumerate("ABCD")
           for pin in (square(net, "met1", 0, row), square(net, "met2", 20, row))]
MIXED = [square("A", "li1", 0, 0), square("A", "met2", 12, 6), square("A", "met1", 3, 9),
         square("B", "met1", 0, 6), square("B", "met1", 12, 0),
         square("C", "met2", 6, -3), square("C", "li1", 6, 12)]


@pytest.mark.parametrize("pins", [CHANNEL, MIXED], ids=["channel", "mixed"])
@pytest.mark.parametrize("reverse", [False, True], ids=["given", "reversed"])
def test_nets_connected_and_apart(layout, pins, reverse):
    cell, drawing = drawn(layout, pins)
    nets = nets_of(pins)
    if reverse:
        nets = nets[::-1]
    wires = route.route(drawing, nets)
    assert set(wires) == {net.name for net in nets}
    assert_wired(cell, nets)
    assert rule_errors(cell) == {}


def test_channel_wires_on_adjacent_tracks(layout):
    cell, drawing = drawn(layout, CHANNEL)
    wires = route.route(drawing, nets_of(CHANNEL))
    rows = sorted(shape.bbox().center().y for net in "ABCD" for shape in wires[net]["met1"].each())
    assert rows == [row * PITCH for row in range(4)]
    pairs = merged(cell, "met1").space_check(grid.SPACING["met1"] + GRID, False, db.Metrics.Projection)
    assert len([pair for pair in pairs.each() if pair.first.length() >= 9000]) == 3


def test_single_pin_net_draws_nothing(layout):
    cell, drawing = drawn(layout, [square("A", "met1", 0, 0)])
    before = shape_count(cell)
    assert route.route(drawing, [route.Net("A", [square("A", "met1", 0, 0)])]) == {"A": {}}
    assert shape_count(cell) == before


def test_pins_joined_by_obstacles_need_no_wire(layout):
    pins = [square("A", "met1", 0, 0), square("A", "met1", 4, 0)]
    bar = {"met1": [db.Box(0, -100, 4 * PITCH, 100)]}
    cell, drawing = drawn(layout, pins, bar)
    assert route.route(drawing, [route.Net("A", pins)], bar) == {"A": {}}


WALL = {name: [db.Box(5 * PITCH - 150, -10 * PITCH, 5 * PITCH + 150, 10 * PITCH)] for name in METALS}
BAND = db.Box(-2 * PITCH, -3 * PITCH, 12 * PITCH, 3 * PITCH)


def test_foreign_wall_blocks_and_leaves_layout_unchanged(layout):
    pins = [square("A", "met1", 0, 0), square("A", "met1", 10, 0)]
    cell, drawing = drawn(layout, pins, WALL)
    before = shape_count(cell)
    with pytest.raises(route.RouteError, match=r"^net A: no route to 1 pin\(s\): met1 \(4\.44, -0\.16; 4\.76, 0\.16\) um$") as caught:
        route.route(drawing, [route.Net("A", pins)], WALL, BAND)
    assert caught.value.net == "A"
    assert caught.value.unreached == (pins[1],)
    assert shape_count(cell) == before


def test_own_wall_is_crossed(layout):
    # the same wall, joined to A's first pin by a met1 bar, is A's own
    pins = [square("A", "met1", 0, 0), square("A", "met1", 10, 0)]
    obstacles = {name: list(boxes) for name, boxes in WALL.items()}
    obstacles["met1"].append(db.Box(0, -100, 5 * PITCH, 100))
    cell, drawing = drawn(layout, pins, obstacles)
    route.route(drawing, [route.Net("A", pins)], obstacles, BAND)
    assert_wired(cell, [route.Net("A", pins)])
    assert rule_errors(cell) == {}


def test_wire_starts_from_joined_metal(layout):
    # A's first pin is joined by a bar along row -3 to a column of metal at
    # column 3; a wire from the pin itself across that column would close a loop
    pins = [square("A", "met1", 0, 0), square("A", "met1", 8, 0)]
    joined = {"met1": [db.Box(-160, -3 * PITCH - 160, 160, 160),
                       db.Box(-160, -3 * PITCH - 160, 3 * PITCH + 160, -3 * PITCH + 160),
                       db.Box(3 * PITCH - 160, -3 * PITCH - 160, 3 * PITCH + 160, 3 * PITCH + 160)]}
    cell, drawing = drawn(layout, pins, joined)
    wires = route.route(drawing, [route.Net("A", pins)], joined)
    assert_wired(cell, [route.Net("A", pins)])
    between = db.Region(db.Box(200, -3 * PITCH + 200, 3 * PITCH - 200, 3 * PITCH))
    assert (wires["A"]["met1"] & between).is_empty()
    assert merged(cell, "met1").holes().is_empty()


def test_blocked_second_net_leaves_first_undrawn(layout):
    # B's pin sits inside a closed foreign ring; A would route, but nothing may be drawn
    pins = [square("A", "met1", 0, 4), square("A", "met1", 8, 4), square("B", "met1", 0, -4), square("B", "met1", 8, -4)]
    ring = db.Region(db.Box(6 * PITCH, -7 * PITCH, 10 * PITCH, -PITCH)) - db.Region(
        db.Box(7 * PITCH, -6 * PITCH, 9 * PITCH, -2 * PITCH))
    obstacles = {name: list(ring.each()) for name in METALS}
    cell, drawing = drawn(layout, pins, obstacles)
    before = shape_count(cell)
    with pytest.raises(route.RouteError) as caught:
        route.route(drawing, nets_of(pins), obstacles)
    assert caught.value.net == "B"
    assert caught.value.unreached == (pins[3],)
    assert shape_count(cell) == before


def test_failing_net_moves_first(layout):
    # B's pin sits in a pocket walled on every layer and lidded on li1 and
    # met2, so B can only leave it on met1 through (4, 1), which A's straight
    # path takes when A goes first; B must then go first and A detour
    pins = [square("A", "met1", 0, 1), square("A", "met1", 8, 1),
            square("B", "met1", 4, 0), square("B", "met1", 4, 6)]
    left, right = 3 * PITCH - 300, 5 * PITCH + 300
    obstacles = {name: [db.Box(left, -2 * PITCH, 3 * PITCH + 140, 140),
                        db.Box(5 * PITCH - 140, -2 * PITCH, right, 140),
                        db.Box(left, -2 * PITCH, right, -PITCH + 140)] for name in METALS}
    for name in ("li1", "met2"):
        obstacles[name].append(db.Box(left, -2 * PITCH, right, 620))
    area = db.Box(-2 * PITCH, -2 * PITCH, 10 * PITCH, 8 * PITCH)
    for order in (nets_of(pins), nets_of(pins)[::-1]):
        fresh = db.Layout()
        fresh.dbu = 0.001
        cell, drawing = drawn(fresh, pins, obstacles)
        wires = route.route(drawing, order, obstacles, area)
        assert_wired(cell, order)
        assert rule_errors(cell) == {}
        exit_square = db.Region(square("B", "met1", 4, 1).box)
        assert not (wires["B"]["met1"] & exit_square).is_empty()


def test_pocket_blocks_b_behind_a(layout):
    # the same pocket with A's straight wire drawn as a foreign obstacle
    pins = [square("B", "met1", 4, 0), square("B", "met1", 4, 6)]
    left, right = 3 * PITCH - 300, 5 * PITCH + 300
    obstacles = {name: [db.Box(left, -2 * PITCH, 3 * PITCH + 140, 140),
                        db.Box(5 * PITCH - 140, -2 * PITCH, right, 140),
                        db.Box(left, -2 * PITCH, right, -PITCH + 140)] for name in METALS}
    for name in ("li1", "met2"):
        obstacles[name].append(db.Box(left, -2 * PITCH, right, 620))
    obstacles["met1"].append(db.Box(-160, PITCH - 160, 8 * PITCH + 160, PITCH + 160))
    area = db.Box(-2 * PITCH, -2 * PITCH, 10 * PITCH, 8 * PITCH)
    cell, drawing = drawn(layout, pins, obstacles)
    with pytest.raises(route.RouteError, match="^net B: no route to 1 pin"):
        route.route(drawing, nets_of(pins), obstacles, area)


@pytest.mark.parametrize("device", gallery.GALLERY_MOS, ids=lambda device: device.name)
def test_device_pins(layout, device):
    # two copies of a gallery device whose drains, gates, sources and bodies are joined pairwise
    cell = layout.create_cell("devices")
    drawing = Drawing(layout, cell)
    core, found = mos.draw(layout, device)
    placed = [route.place(drawing, core, found, x, 0) for x in (0, core.bbox().width() + 3000)]
    nets = [route.Net(net, [pins[net] for pins in placed]) for net in found]
    route.route(drawing, nets, route.obstacles_of(cell))
    assert_wired(cell, nets)
    assert rule_errors(cell) == {}


def test_inverter_pair(layout):
    # two inverters in a chain, nfets below and pfets above
    cell = layout.create_cell("inverters")
    drawing = Drawing(layout, cell)
    placed = {}
    for name, device, x, y in (("n1", mos.Mos("nfet_01v8", 1.0, 0.15), 0, 0),
                               ("p1", mos.Mos("pfet_01v8", 2.0, 0.15, nf=2, sd_contacts=3), 0, 6000),
                               ("n2", mos.Mos("nfet_01v8", 1.0, 0.15), 7000, 0),
                               ("p2", mos.Mos("pfet_01v8", 2.0, 0.15, nf=2, sd_contacts=3), 7000, 6000)):
        core, found = mos.draw(layout, device)
        placed[name] = route.place(drawing, core, found, x, y)
    nets = [route.Net("IN", [placed["n1"]["G"], placed["p1"]["G"]]),
            route.Net("MID", [placed["n1"]["D"], placed["p1"]["D"], placed["n2"]["G"], placed["p2"]["G"]]),
            route.Net("OUT", [placed["n2"]["D"], placed["p2"]["D"]]),
            route.Net("VSS", [placed[name][net] for name in ("n1", "n2") for net in "SB"]),
            route.Net("VDD", [placed[name][net] for name in ("p1", "p2") for net in "SB"])]
    route.route(drawing, nets, route.obstacles_of(cell))
    assert_wired(cell, nets)
    assert rule_errors(cell) == {}


def test_place_moves_less_than_a_pitch(layout):
    cell = layout.create_cell("top")
    drawing = Drawing(layout, cell)
    core, found = mos.draw(layout, mos.Mos("pfet_01v8", 1.0, 0.15, nf=2, sd_contacts=3))
    for x, y in ((0, 0), (1234 - 1234 % GRID, -777 + 777 % GRID)):
        pins = route.place(drawing, core, found, x, y)
        dx = pins["D"].box.left - found["D"].box.left - x
        dy = pins["D"].box.bottom - found["D"].box.bottom - y
        assert 0 <= dx < PITCH and 0 <= dy < PITCH
        for pin in pins.values():
            assert route.track_points(pin.box)


def test_offset_refused_where_no_pin_can_be_reached():
    # a met1 pin ringed closely on met1 and covered on li1 and met2 by foreign shapes
    pins = [Pin("A", "met1", db.Box(-160, -160, 160, 160))]
    ring = db.Region(db.Box(-2000, -2000, 2000, 2000)) - db.Region(db.Box(-260, -260, 260, 260))
    cover = db.Region(db.Box(-2000, -2000, 2000, 2000))
    obstacles = {"li1": cover, "met1": ring, "met2": cover}
    with pytest.raises(ValueError, match="no shift lets the router reach every pin; .* can't reach A on met1"):
        route.offset_to_tracks(pins, obstacles)


# garbled input

def test_unknown_pin_layer(layout):
    cell, drawing = drawn(layout, [])
    pin = Pin("A", "poly", db.Box(-100, -100, 100, 100))
    with pytest.raises(ValueError, match="net A: pin on unknown layer 'poly'"):
        route.route(drawing, [route.Net("A", [pin, square("A", "met1", 3, 0)])])


def test_pin_off_grid(layout):
    cell, drawing = drawn(layout, [])
    pin = Pin("A", "met1", db.Box(-162, -160, 160, 160))
    with pytest.raises(ValueError, match="net A: pin met1 .* is off the 5 nm grid"):
        route.route(drawing, [route.Net("A", [pin, square("A", "met1", 3, 0)])])


def test_pin_without_track_point(layout):
    cell, drawing = drawn(layout, [])
    pin = Pin("A", "met1", db.Box(100, 100, 400, 400))
    with pytest.raises(ValueError, match="net A: pin met1 .* holds no track point"):
        route.route(drawing, [route.Net("A", [pin, square("A", "met1", 3, 0)])])


def test_empty_net(layout):
    cell, drawing = drawn(layout, [])
    with pytest.raises(ValueError, match="net A has no pins"):
        route.route(drawing, [route.Net("A", [])])


def test_two_nets_of_one_name(layout):
    cell, drawing = drawn(layout, [])
    with pytest.raises(ValueError, match="two nets are named A"):
        route.route(drawing, [route.Net("A", [square("A", "met1", 0, 0)]),
                              route.Net("A", [square("A", "met1", 5, 0)])])


def test_pins_of_two_nets_touch(layout):
    cell, drawing = drawn(layout, [])
    touching = Pin("B", "met1", db.Box(160, -160, 480, 160))
    with pytest.raises(ValueError, match="pins of nets A and B touch"):
        route.route(drawing, [route.Net("A", [square("A", "met1", 0, 0)]), route.Net("B", [touching])])


def test_obstacle_joining_two_nets(layout):
    cell, drawing = drawn(layout, [])
    bar = {"met2": [db.Box(0, -100, 4 * PITCH, 100)]}
    with pytest.raises(ValueError, match="pins of nets A and B are joined by obstacle geometry on met2"):
        route.route(drawing, [route.Net("A", [square("A", "met2", 0, 0)]),
                              route.Net("B", [square("B", "met2", 4, 0)])], bar)


def test_unknown_obstacle_layer(layout):
    cell, drawing = drawn(layout, [])
    with pytest.raises(ValueError, match="obstacles on unknown layer 'met3'"):
        route.route(drawing, [route.Net("A", [square("A", "met1", 0, 0)])], {"met3": [db.Box(0, 0, 10, 10)]})


def test_garbled_net(layout):
    cell, drawing = drawn(layout, [])
    with pytest.raises(ValueError, match="a net must be a Net"):
        route.route(drawing, ["A"])


# track alignment

def test_offset_puts_track_in_every_pin():
    device = mos.Mos("nfet_01v8", 1.0, 0.15)
    pins = [pin.moved(db.Trans(1234 - 1234 % GRID, 777 - 777 % GRID)) for pin in mos.pins(device).values()]
    dx, dy = route.offset_to_tracks(pins)
    assert 0 <= dx < PITCH and 0 <= dy < PITCH and dx % GRID == 0 and dy % GRID == 0
    for pin in pins:
        assert route.track_points(pin.moved(db.Trans(dx, dy)).box)
    assert route.offset_to_tracks(pins[::-1]) == (dx, dy)


def test_offset_refused_where_no_shift_fits():
    # two pins 100 nm wide, 230 nm apart: no shift puts a track in both
    pins = [Pin("A", "met1", db.Box(0, 0, 100, 400)), Pin("B", "met1", db.Box(330, 0, 430, 400))]
    with pytest.raises(ValueError, match="no shift along x"):
        route.offset_to_tracks(pins)
    with pytest.raises(ValueError, match="no shift along x"):
        route.offset_to_tracks(pins[::-1])


def test_obstacles_of_collects_every_routed_layer(layout):
    device = mos.Mos("nfet_01v8", 1.0, 0.15)
    core, _ = mos.draw(layout, device)
    top = layout.create_cell("top")
    top.insert(db.CellInstArray(core.cell_index(), db.Trans(1000, 0)))
    found = route.obstacles_of(top)
    assert set(found) == set(WIRED)
    for name in ("li1", "mcon", "met1"):
        assert not found[name].is_empty()
        assert found[name].bbox().left >= 1000 + core.bbox().left
    assert found["via"].is_empty() and found["met2"].is_empty()


# the gallery

@pytest.fixture(scope="module")
def routed_gallery():
    # one layout for all, kept alive with the cells
    layout = db.Layout()
    layout.dbu = 0.001
    yield {spec.name: gallery.routed_cell(layout, spec) for spec in gallery.ROUTED}


def test_gallery_holds_channel_crossing_detour(routed_gallery):
    assert set(routed_gallery) >= {"route_channel", "route_crossing", "route_detour"}


@pytest.mark.parametrize("name", [spec.name for spec in gallery.ROUTED])
def test_gallery_self_check(routed_gallery, name):
    assert rule_errors(routed_gallery[name]) == {}


def test_channel_runs_nets_side_by_side(routed_gallery):
    # met1 edges of different wires one spacing apart, facing each other over 5 um or more
    cell = routed_gallery["route_channel"]
    pairs = merged(cell, "met1").space_check(grid.SPACING["met1"] + GRID, False, db.Metrics.Projection)
    long_pairs = [pair for pair in pairs.each() if min(pair.first.length(), pair.second.length()) >= 5000]
    assert len(long_pairs) >= 4


def test_routed_netlists_name_every_port():
    for spec in gallery.ROUTED:
        first = gallery.routed_netlist(spec).splitlines()[0].split()
        assert first[1] == spec.name and tuple(first[2:]) == spec.ports
