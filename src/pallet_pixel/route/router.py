"""Maze router for li1, met1 and met2 on one track grid.

Each net grows a tree from its first pin, adding the cheapest A* path over
the three layers to the nearest pin it has not reached. A net that fails is
moved to the front and all nets are routed again, for a fixed number of
rounds, and nothing is drawn until every net has a route.
"""

import heapq
from dataclasses import dataclass, field
from typing import Iterable, Mapping, Sequence

import klayout.db as db

from .. import layers
from ..geometry import Drawing, Pin
from ..rules import GRID, rule
from .grid import (CUT_COST, CUT_HALF, CUT_SPACING, CUTS, ENCLOSURE_ADJACENT, ENCLOSURE_ALL, HALF, LAYERS,
                   MIN_WIDTH, NUDGE, PITCH, PREFERRED, SPACING, STEP, WRONG_WAY)

OBSTACLE_LAYERS = LAYERS + tuple(CUTS)

# the layers that a shape on each layer can touch
NEIGHBOURS = {
    "li1": ("mcon",),
    "mcon": ("li1", "met1"),
    "met1": ("mcon", "via"),
    "via": ("met1", "met2"),
    "met2": ("via",),
}

HOLE_AREA = {"met1": rule("m1.7"), "met2": rule("m2.7")}

# the cut by which a pin on each layer is best reached: from the layer above,
# and on met2 from below
LANDING = {"li1": "mcon", "met1": "via", "met2": "via"}

# room around the pins and obstacles when no area is given
MARGIN = 4 * PITCH

ROUNDS = 8

STEPS = ((1, 0), (-1, 0), (0, 1), (0, -1))


class RouteError(Exception):
    """A net that could not be completed; names the net and the pins it left unreached."""

    def __init__(self, net: str, unreached: Sequence[Pin]):
        self.net = net
        self.unreached = tuple(unreached)
        pins = "; ".join(describe(pin) for pin in self.unreached)
        super().__init__(f"net {net}: no route to {len(self.unreached)} pin(s): {pins}")


@dataclass(frozen=True)
class Net:
    """A net to route: its name and the pins it joins.

    The router reads each pin's layer and box and ignores Pin.net, so the
    pins of a device (D, G, S, B) can be passed as they come.
    """

    name: str
    pins: tuple[Pin, ...] = field(default=())

    def __post_init__(self):
        object.__setattr__(self, "pins", tuple(self.pins))


def describe(pin: Pin) -> str:
    box = pin.box
    return (f"{pin.layer} ({box.left / 1000:g}, {box.bottom / 1000:g}; "
            f"{box.right / 1000:g}, {box.top / 1000:g}) um")


def track_points(box: db.Box) -> list[tuple[int, int]]:
    """Every track point (x, y) in nm inside a box, edges included."""
    xs = range(-(-box.left // PITCH), box.right // PITCH + 1)
    ys = range(-(-box.bottom // PITCH), box.top // PITCH + 1)
    return [(i * PITCH, j * PITCH) for i in xs for j in ys]


def offset_to_tracks(pins: Iterable[Pin], obstacles: Mapping[str, db.Region] | None = None) -> tuple[int, int]:
    """A shift (dx, dy) in nm, each in [0, PITCH) on the 5 nm grid, that puts a track point in every pin.

    Shifts that let a cut land inside as many pins as possible come first
    (a device's pins are often narrower than a wire, and are best reached
    through a cut from the layer above, see LANDING), then those that keep
    the track points deepest inside their pins. With obstacles (the shapes
    around the pins, in the same coordinates, as obstacles_of gives them),
    the first shift at which the router can reach every pin is taken, with
    pins of different Pin.net names taken as different nets. Raises
    ValueError when no shift serves.
    """
    pins = list(pins)
    ranked = _ranked_shifts(pins)
    if obstacles is None:
        return ranked[0]
    missed = None
    for dx, dy in ranked[:ACCESS_TRIES]:
        moved = [pin.moved(db.Trans(dx, dy)) for pin in pins]
        regions = {name: region.moved(dx, dy) for name, region in obstacles.items()}
        unreached = _unreachable(moved, regions)
        if not unreached:
            return dx, dy
        if missed is None:
            missed = unreached
    raise ValueError(f"no shift lets the router reach every pin; at the best one it can't reach "
                     f"{'; '.join(pin.net + ' on ' + describe(pin) for pin in missed)}")


def place(drawing: Drawing, cell: db.Cell, pins: Mapping[str, Pin], x: int = 0, y: int = 0) -> dict[str, Pin]:
    """Place a cell at (x, y) moved up and right by less than PITCH, so that the router can reach every pin.

    pins: the cell's pins in its own coordinates, by name (as mos.draw gives
    them). Returns the pins where the cell was placed. The shift is worked
    out once for each drawing of a cell and set of pins.
    """
    obstacles = obstacles_of(cell)
    key = (tuple((name, pin.net, pin.layer, pin.box.to_s()) for name, pin in sorted(pins.items())),
           tuple(tuple(sorted(str(polygon) for polygon in obstacles[name].each())) for name in OBSTACLE_LAYERS))
    if key not in _SHIFTS:
        _SHIFTS[key] = offset_to_tracks(pins.values(), obstacles)
    sx, sy = _SHIFTS[key]
    trans = db.Trans(x + (sx - x) % PITCH, y + (sy - y) % PITCH)
    drawing.place(cell, trans)
    return {name: pin.moved(trans) for name, pin in pins.items()}


# shifts that place() has found, by pins and the cell's shapes
_SHIFTS = {}

# how many of the ranked shifts offset_to_tracks tries against obstacles
ACCESS_TRIES = 200


def _ranked_shifts(pins: list[Pin]) -> list[tuple[int, int]]:
    """Every shift that puts a track point in every pin, best first."""

    def axis(spans: list[tuple[str, int, int]], name: str) -> dict[int, tuple[list, int]]:
        """For each shift that puts a track point in every pin: each pin's room for a cut, and the depth."""
        found = {}
        for shift in range(0, PITCH, GRID):
            rooms, depths = [], []
            for layer, low, high in spans:
                low, high = low + shift, high + shift
                points = [k * PITCH for k in range(-(-low // PITCH), high // PITCH + 1)]
                if not points:
                    break
                # the best track point: most room for the cut, then deepest
                rooms.append(max(_room(LANDING[layer], layer, low - point, high - point) for point in points))
                depths.append(max(min(point - low, high - point) for point in points))
            else:
                found[shift] = (rooms, min(depths, default=0))
        if not found:
            raise ValueError(f"no shift along {name} puts a track point in every pin")
        return found

    def lands(x: tuple, y: tuple) -> bool:
        # one axis keeps the two-side rule, the other the one-side rule, and
        # at most one of them moves the cut
        x_strict, x_strict_moved, x_loose, x_loose_moved = x
        y_strict, y_strict_moved, y_loose, y_loose_moved = y
        return ((x_strict and y_loose_moved) or (x_strict_moved and y_loose)
                or (y_strict and x_loose_moved) or (y_strict_moved and x_loose))

    xs = axis([(pin.layer, pin.box.left, pin.box.right) for pin in pins], "x")
    ys = axis([(pin.layer, pin.box.bottom, pin.box.top) for pin in pins], "y")
    scored = []
    for dx, (x_rooms, x_depth) in xs.items():
        for dy, (y_rooms, y_depth) in ys.items():
            landed = sum(lands(x, y) for x, y in zip(x_rooms, y_rooms))
            scored.append((-landed, -min(x_depth, y_depth), dx, dy))
    scored.sort()
    return [(dx, dy) for _, _, dx, dy in scored]


def _unreachable(pins: list[Pin], obstacles: dict[str, db.Region]) -> list[Pin]:
    """The pins that the router could reach neither by a wire's square nor by a cut, each Pin.net a net."""
    groups = {}
    for pin in pins:
        groups.setdefault(pin.net, []).append(pin)
    nets = _checked_nets([Net(name, group) for name, group in groups.items()])
    regions = _checked_obstacles(obstacles)
    router = _Router(nets, regions, _checked_area(None, nets, regions))
    return [pin for net in nets for pin in net.pins
            if not router._pin_nodes(net.name, pin) and not router._entries(net.name, pin)]


def obstacles_of(cell: db.Cell) -> dict[str, db.Region]:
    """The li1, met1, met2, mcon and via shapes under a cell, flattened, as route() takes them."""
    layout = cell.layout()
    found = {}
    for name in OBSTACLE_LAYERS:
        layer, datatype = layers.DRAWING[name]
        index = layout.find_layer(layer, datatype)
        found[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    return found


def route(drawing: Drawing | db.Cell, nets: Sequence[Net], obstacles: Mapping[str, object] | None = None,
          area: db.Box | None = None) -> dict[str, dict[str, db.Region]]:
    """Route every net and draw the wires and cuts into the drawing's cell.

    nets: Net objects (or (name, pins) pairs); pins on li1, met1 or met2,
        each a box in nm on the 5 nm grid that holds at least one track
        point (a multiple of PITCH in x and y); place() puts a device cell
        where every pin holds one and can be reached
    obstacles: shapes that other geometry of the cell occupies, by layer
        (li1, met1, met2, mcon, via), as db.Region or lists of boxes or
        polygons; obstacles_of(cell) collects them from a drawn cell
    area: the box in nm that the wires must stay inside; by default the
        bounding box of the pins and obstacles grown by MARGIN

    Obstacle geometry that is joined to a pin of a net, on its own layer or
    through mcon and via, belongs to that net. The net's wires may join it
    where the joined shapes keep the width, spacing and hole rules, while
    every other net keeps its spacing from it. Geometry joined to no pin
    blocks every net, and geometry joined to pins of two nets is refused.

    Returns the drawn shapes of each net, by layer (li1, met1, met2, mcon,
    via). Raises ValueError on garbled input and RouteError when a net
    can't be completed, and then draws nothing.
    """
    if isinstance(drawing, db.Cell):
        drawing = Drawing(drawing.layout(), drawing)
    nets = _checked_nets(nets)
    regions = _checked_obstacles(obstacles)
    area = _checked_area(area, nets, regions)
    router = _Router(nets, regions, area)
    routes = router.run()
    return _draw(drawing, routes)


def _checked_nets(nets) -> list[Net]:
    checked = []
    names = set()
    for net in nets:
        if not isinstance(net, Net):
            try:
                name, pins = net
            except (TypeError, ValueError):
                raise ValueError(f"a net must be a Net or a (name, pins) pair, not {net!r}") from None
            net = Net(name, tuple(pins))
        if not isinstance(net.name, str) or not net.name:
            raise ValueError(f"a net needs a name, not {net.name!r}")
        if net.name in names:
            raise ValueError(f"two nets are named {net.name}")
        names.add(net.name)
        if not net.pins:
            raise ValueError(f"net {net.name} has no pins")
        for pin in net.pins:
            _check_pin(net.name, pin)
        checked.append(net)

    # pins of different nets must not touch
    for first, net in enumerate(checked):
        for other in checked[first + 1:]:
            for pin in net.pins:
                for foreign in other.pins:
                    if pin.layer == foreign.layer and pin.box.touches(foreign.box):
                        raise ValueError(f"pins of nets {net.name} and {other.name} touch: "
                                         f"{describe(pin)} and {describe(foreign)}")
    return checked


def _check_pin(net: str, pin: Pin) -> None:
    if not isinstance(pin, Pin):
        raise ValueError(f"net {net}: a pin must be a geometry.Pin, not {pin!r}")
    if pin.layer not in LAYERS:
        raise ValueError(f"net {net}: pin on unknown layer {pin.layer!r}; the router takes {', '.join(LAYERS)}")
    box = pin.box
    if not isinstance(box, db.Box) or box.empty() or box.width() == 0 or box.height() == 0:
        raise ValueError(f"net {net}: pin on {pin.layer} has no area: {box!r}")
    if any(value % GRID for value in (box.left, box.bottom, box.right, box.top)):
        raise ValueError(f"net {net}: pin {describe(pin)} is off the {GRID} nm grid")
    if not track_points(box):
        raise ValueError(f"net {net}: pin {describe(pin)} holds no track point (tracks every {PITCH} nm from 0)")


def _checked_obstacles(obstacles) -> dict[str, db.Region]:
    regions = {name: db.Region() for name in OBSTACLE_LAYERS}
    for name, shapes in (obstacles or {}).items():
        if name not in regions:
            raise ValueError(f"obstacles on unknown layer {name!r}; the router takes {', '.join(OBSTACLE_LAYERS)}")
        if isinstance(shapes, db.Region):
            regions[name] = shapes.dup()
            continue
        for shape in shapes:
            if not isinstance(shape, (db.Box, db.Polygon)):
                raise ValueError(f"obstacle on {name} must be a db.Box or db.Polygon, not {shape!r}")
            regions[name].insert(shape)
    return regions


def _checked_area(area, nets: list[Net], regions: dict[str, db.Region]) -> db.Box:
    extent = db.Box()
    for net in nets:
        for pin in net.pins:
            extent += pin.box
    if area is None:
        for region in regions.values():
            extent += region.bbox()
        area = extent.enlarged(MARGIN, MARGIN)
    if not isinstance(area, db.Box) or area.empty():
        raise ValueError(f"area must be a db.Box, not {area!r}")
    if not area.contains(extent.p1) or not area.contains(extent.p2):
        raise ValueError(f"area {area} does not hold every pin")
    return area


Node = tuple[int, int, int]


@dataclass
class _Route:
    nodes: set = field(default_factory=set)
    wires: set = field(default_factory=set)
    cuts: set = field(default_factory=set)


class _Router:
    def __init__(self, nets: list[Net], obstacles: dict[str, db.Region], area: db.Box):
        self.nets = nets
        reach = max(HALF.values())
        self.i_range = (-(-(area.left + reach) // PITCH), (area.right - reach) // PITCH)
        self.j_range = (-(-(area.bottom + reach) // PITCH), (area.top - reach) // PITCH)

        # obstacles and pins, merged by layer
        self.merged = {}
        for name in OBSTACLE_LAYERS:
            region = obstacles[name].dup()
            for net in nets:
                for pin in net.pins:
                    if pin.layer == name:
                        region.insert(pin.box)
            self.merged[name] = region.merged()
        self.polygon_count = sum(region.count() for region in self.merged.values())

        self._claim()
        self._mark_blocks()
        self.checked = {}
        self.taken = {}

    # ownership of obstacle geometry

    def _flood(self, seeds: dict[str, db.Region]) -> dict[str, db.Region]:
        part = {name: self.merged[name].interacting(seeds[name]) if name in seeds else db.Region()
                for name in OBSTACLE_LAYERS}
        for _ in range(self.polygon_count + 1):
            grown = False
            for name in OBSTACLE_LAYERS:
                probe = part[name].dup()
                for neighbour in NEIGHBOURS[name]:
                    probe += part[neighbour]
                found = self.merged[name].interacting(probe)
                if found.count() > part[name].count():
                    grown = True
                part[name] = found
            if not grown:
                break
        return part

    def _claim(self) -> None:
        self.own = {}
        self.owner = {name: {} for name in OBSTACLE_LAYERS}
        self.groups = {}
        self.parts = {}
        for net in self.nets:
            seeds = {}
            for pin in net.pins:
                seeds.setdefault(pin.layer, db.Region()).insert(pin.box)
            part = self._flood(seeds)
            for name, region in part.items():
                for polygon in region.each():
                    other = self.owner[name].get(polygon)
                    if other is not None and other != net.name:
                        raise ValueError(f"pins of nets {other} and {net.name} are joined by obstacle "
                                         f"geometry on {name} at {polygon.bbox()}")
                    self.owner[name][polygon] = net.name
            self.own[net.name] = part
            self.groups[net.name], self.parts[net.name] = self._pin_groups(net)

    def _pin_groups(self, net: Net) -> tuple[list[int], dict[int, dict[str, db.Region]]]:
        """For each pin, the first pin that obstacle geometry already joins it to; and the
        geometry joined to each such first pin."""
        group = list(range(len(net.pins)))
        parts = {}
        for first, pin in enumerate(net.pins):
            if group[first] != first:
                continue
            parts[first] = self._flood({pin.layer: db.Region(pin.box)})
            for other in range(first + 1, len(net.pins)):
                target = net.pins[other]
                if not parts[first][target.layer].interacting(db.Region(target.box)).is_empty():
                    group[other] = first
        return group, parts

    # blocked track points

    def _mark(self, table: dict, box: db.Box, reach: int, owner) -> None:
        i0 = max(self.i_range[0], (box.left - reach) // PITCH + 1)
        i1 = min(self.i_range[1], -(-(box.right + reach) // PITCH) - 1)
        j0 = max(self.j_range[0], (box.bottom - reach) // PITCH + 1)
        j1 = min(self.j_range[1], -(-(box.top + reach) // PITCH) - 1)
        for i in range(i0, i1 + 1):
            for j in range(j0, j1 + 1):
                table.setdefault((i, j), set()).add(owner)

    def _mark_blocks(self) -> None:
        # Track points whose wire, grown by the layer's spacing, reaches a
        # shape; the shape's net (None for none) is kept, so its own net can
        # still land there after a check of the joined shapes.
        self.block = {name: {} for name in LAYERS}
        self.cut_block = {cut: {} for cut in CUTS}
        for name in LAYERS:
            for polygon in self.merged[name].each():
                owner = self.owner[name].get(polygon)
                for box in _boxes(polygon):
                    self._mark(self.block[name], box, HALF[name] + SPACING[name], owner)
        for cut, joined in CUTS.items():
            for polygon in self.merged[cut].each():
                owner = self.owner[cut].get(polygon)
                for box in _boxes(polygon):
                    for name in joined:
                        self._mark(self.block[name], box, HALF[name] + SPACING[name], owner)
                    self._mark(self.cut_block[cut], box, CUT_HALF[cut] + CUT_SPACING[cut], owner)

    def _free(self, net: str, node: Node) -> bool:
        taken = self.taken.get(node)
        if taken is not None and taken != net:
            return False
        owners = self.block[LAYERS[node[0]]].get(node[1:])
        return not owners or owners == {net}

    def _near_own(self, node: Node) -> bool:
        return node[1:] in self.block[LAYERS[node[0]]]

    def _clean(self, net: str, name: str, box: db.Box) -> bool:
        """True when a wire box beside the net's own shapes adds no spacing, width or hole error."""
        key = (net, name, box.left, box.bottom, box.right, box.top)
        if key not in self.checked:
            spacing = SPACING[name]
            window = db.Region(box.enlarged(2 * spacing, 2 * spacing))
            near = self.own[net][name].interacting(window)
            joined = (near + db.Region(box)).merged()
            self.checked[key] = (_errors(joined, name) - _errors(near, name)).is_empty()
        return self.checked[key]

    def _node_ok(self, net: str, node: Node) -> bool:
        if not self._free(net, node):
            return False
        return not self._near_own(node) or self._clean(net, LAYERS[node[0]], _square(node))

    def _step_ok(self, net: str, start: Node, end: Node) -> bool:
        if not self._free(net, end):
            return False
        if not (self._near_own(start) or self._near_own(end)):
            return True
        return self._clean(net, LAYERS[start[0]], _square(start) + _square(end))

    def _moves(self, net: str, node: Node):
        level, i, j = node
        name = LAYERS[level]
        for di, dj in STEPS:
            ni, nj = i + di, j + dj
            if not (self.i_range[0] <= ni <= self.i_range[1] and self.j_range[0] <= nj <= self.j_range[1]):
                continue
            end = (level, ni, nj)
            if self._step_ok(net, node, end):
                along = "x" if di else "y"
                yield end, STEP[name] * (1 if PREFERRED[name] == along else WRONG_WAY)
        for cut, (below, above) in CUTS.items():
            if name not in (below, above):
                continue
            other = LAYERS.index(above if name == below else below)
            owners = self.cut_block[cut].get((i, j))
            if owners:
                continue
            end = (other, i, j)
            if self._node_ok(net, end):
                yield end, CUT_COST[cut]

    # search

    def _pin_nodes(self, net: str, pin: Pin) -> list[Node]:
        """Track points of a pin where a full wire square may land."""
        level = LAYERS.index(pin.layer)
        nodes = []
        for x, y in track_points(pin.box):
            node = (level, x // PITCH, y // PITCH)
            if self._inside(node) and self._node_ok(net, node):
                nodes.append(node)
        return nodes

    def _part_nodes(self, net: str, part: dict[str, db.Region]) -> list[Node]:
        """Track points where a full wire square overlaps or touches metal of the net's own geometry
        and may stand."""
        nodes = set()
        for level, name in enumerate(LAYERS):
            half = HALF[name]
            for polygon in part[name].each():
                for box in _boxes(polygon):
                    i0 = max(self.i_range[0], -(-(box.left - half) // PITCH))
                    i1 = min(self.i_range[1], (box.right + half) // PITCH)
                    j0 = max(self.j_range[0], -(-(box.bottom - half) // PITCH))
                    j1 = min(self.j_range[1], (box.top + half) // PITCH)
                    nodes.update((level, i, j) for i in range(i0, i1 + 1) for j in range(j0, j1 + 1))
        return [node for node in sorted(nodes) if self._node_ok(net, node)]

    def _entries(self, net: str, pin: Pin) -> dict[Node, tuple[str, int, int]]:
        """Nodes on the next layer up or down that reach a pin through one cut that the pin box encloses.

        Such a landing draws nothing on the pin's layer, so a pin narrower
        than a wire (a device's bus, for example) takes a cut without a
        square that would stick out of it. Each node comes with its cut and
        the cut's centre.
        """
        found = {}
        box = pin.box
        for x, y in track_points(box):
            for cut, (below, above) in CUTS.items():
                if pin.layer not in (below, above):
                    continue
                shift = next((shift for shift in _shifts(cut)
                              if encloses(box, cut, pin.layer, x + shift[0], y + shift[1])), None)
                if shift is None:
                    continue
                centre = (x + shift[0], y + shift[1])
                if not self._cut_room(cut, centre):
                    continue
                node = (LAYERS.index(above if pin.layer == below else below), x // PITCH, y // PITCH)
                if self._inside(node) and self._node_ok(net, node):
                    found.setdefault(node, (cut, *centre))
        return found

    def _cut_room(self, cut: str, centre: tuple[int, int]) -> bool:
        """True when a cut at this centre keeps its spacing from every cut of the obstacles."""
        reach = CUT_HALF[cut] + CUT_SPACING[cut]
        x, y = centre
        halo = db.Region(db.Box(x - reach, y - reach, x + reach, y + reach))
        return self.merged[cut].overlapping(halo).is_empty()

    def _inside(self, node: Node) -> bool:
        return (self.i_range[0] <= node[1] <= self.i_range[1]
                and self.j_range[0] <= node[2] <= self.j_range[1])

    def _search(self, net: str, sources: dict, ends: dict) -> list[Node] | None:
        """Cheapest path from a source (node: starting cost) to an end node, by A*."""
        goals = {}
        for node, (pin, _) in ends.items():
            i0, i1, j0, j1 = goals.get(pin, (node[1], node[1], node[2], node[2]))
            goals[pin] = (min(i0, node[1]), max(i1, node[1]), min(j0, node[2]), max(j1, node[2]))
        goals = list(goals.values())

        def estimate(node: Node) -> int:
            _, i, j = node
            return min(max(i0 - i, 0, i - i1) + max(j0 - j, 0, j - j1) for i0, i1, j0, j1 in goals)

        best = {}
        before = {}
        heap = []
        for node in sorted(sources):
            best[node] = sources[node]
            heapq.heappush(heap, (sources[node] + estimate(node), sources[node], node))
        done = set()
        while heap:
            _, cost, node = heapq.heappop(heap)
            if node in done:
                continue
            done.add(node)
            if node in ends:
                path = [node]
                while path[-1] in before:
                    path.append(before[path[-1]])
                return path[::-1]
            for end, step in self._moves(net, node):
                total = cost + step
                if end not in done and total < best.get(end, total + 1):
                    best[end] = total
                    before[end] = node
                    heapq.heappush(heap, (total + estimate(end), total, end))
        return None

    def _route_net(self, net: Net) -> _Route | RouteError:
        # A path that crossed metal already joined to a pin would close a
        # loop through it, so every track point on such metal is where a
        # path starts or ends.
        groups = self.groups[net.name]
        full = [self._pin_nodes(net.name, pin) for pin in net.pins]
        for first, part in self.parts[net.name].items():
            full[first] = sorted(set(full[first]) | set(self._part_nodes(net.name, part)))
        entries = [self._entries(net.name, pin) for pin in net.pins]
        served = {groups[index] for index in range(len(net.pins)) if full[index] or entries[index]}
        dead = [pin for index, pin in enumerate(net.pins) if groups[index] not in served]
        if dead:
            return RouteError(net.name, dead)

        result = _Route()
        tree = set()
        # the cut (name, x, y) that joins a pin's entry node to the pin, by node
        reach_cuts = {}
        reached = set()

        def join(group: int) -> None:
            reached.add(group)
            for index, other in enumerate(groups):
                if other == group:
                    tree.update(full[index])
                    for node, landing in entries[index].items():
                        reach_cuts.setdefault(node, landing)

        def add_cut(cut: str, node: Node) -> None:
            result.cuts.add((cut, node[1] * PITCH, node[2] * PITCH))

        join(groups[0])
        for _ in range(len(net.pins)):
            waiting = [index for index, group in enumerate(groups) if group not in reached]
            if not waiting:
                break
            sources = {node: CUT_COST[landing[0]] for node, landing in reach_cuts.items()}
            sources.update({node: 0 for node in tree})
            ends = {}
            for index in waiting:
                for node, landing in entries[index].items():
                    ends.setdefault(node, (index, landing))
                for node in full[index]:
                    ends[node] = (index, None)
            path = self._search(net.name, sources, ends)
            if path is None:
                return RouteError(net.name, [net.pins[index] for index in waiting])

            if path[0] not in tree:
                result.cuts.add(reach_cuts[path[0]])
            hit, landing = ends[path[-1]]
            if landing is not None:
                result.cuts.add(landing)
            for start, end in zip(path, path[1:]):
                if start[0] == end[0]:
                    result.wires.add((start, end) if start < end else (end, start))
                else:
                    add_cut(list(CUTS)[min(start[0], end[0])], start)
            result.nodes.update(path)
            for node in path:
                self.taken[node] = net.name
            tree.update(path)
            join(groups[hit])
        return result

    def run(self) -> dict[str, _Route]:
        order = list(self.nets)
        failure = None
        for _ in range(ROUNDS):
            self.taken = {}
            routes = {}
            failure = None
            for net in order:
                result = self._route_net(net)
                if isinstance(result, RouteError):
                    failure = (net, result)
                    break
                routes[net.name] = result
            if failure is None:
                return routes
            net, _error = failure
            if net is order[0]:
                break
            order = [net] + [other for other in order if other is not net]
        raise failure[1]


def _errors(region: db.Region, name: str) -> db.Region:
    """Spacing, notch and width errors of a merged layer as polygons, and holes under the least area."""
    found = region.space_check(SPACING[name]).polygons()
    found += region.width_check(MIN_WIDTH[name]).polygons()
    if name in HOLE_AREA:
        found += region.holes().with_area(0, HOLE_AREA[name], False)
    return found


def encloses(box: db.Box, cut: str, layer: str, x: int, y: int) -> bool:
    """True when a box on a metal encloses the cut centred at (x, y) by the rules of that cut.

    Every side takes the one-side rule (via.4a, for example), and no two
    adjacent sides may both fall short of the two-side rule (via.5a), so
    one axis keeps the two-side rule on both its sides.
    """
    half = CUT_HALF[cut]
    least, adjacent = ENCLOSURE_ALL[cut, layer], ENCLOSURE_ADJACENT[cut, layer]
    across = min(x - half - box.left, box.right - x - half)
    along = min(y - half - box.bottom, box.top - y - half)
    return min(across, along) >= least and max(across, along) >= adjacent


def _shifts(cut: str) -> list[tuple[int, int]]:
    """Offsets of a landing cut from its track point, least first, along one axis at a time."""
    steps = sorted(range(-NUDGE[cut], NUDGE[cut] + 1, GRID), key=abs)
    return [(0, 0)] + [shift for step in steps if step for shift in ((step, 0), (0, step))]


def _room(cut: str, layer: str, low: int, high: int) -> tuple[bool, bool, bool, bool]:
    """Along one axis of a pin, with the track point at 0 and the pin's edges at low and high:
    whether a cut meets the two-side rule on both sides unmoved and within NUDGE,
    then the one-side rule unmoved and within NUDGE."""
    half = CUT_HALF[cut]
    found = []
    for need in (ENCLOSURE_ADJACENT[cut, layer], ENCLOSURE_ALL[cut, layer]):
        fits = [min(shift - half - low, high - shift - half) >= need
                for shift in range(-NUDGE[cut], NUDGE[cut] + 1, GRID)]
        found += [min(-half - low, high - half) >= need, any(fits)]
    return tuple(found)


def _boxes(polygon: db.Polygon) -> list[db.Box]:
    if polygon.is_box():
        return [polygon.bbox()]
    return [piece.bbox() for piece in db.Region(polygon).decompose_trapezoids_to_region().each()]


def _square(node: Node) -> db.Box:
    level, i, j = node
    half = HALF[LAYERS[level]]
    return db.Box(i * PITCH - half, j * PITCH - half, i * PITCH + half, j * PITCH + half)


def _draw(drawing: Drawing, routes: dict[str, _Route]) -> dict[str, dict[str, db.Region]]:
    drawn = {}
    for net, result in routes.items():
        shapes = {name: db.Region() for name in OBSTACLE_LAYERS}
        for node in result.nodes:
            shapes[LAYERS[node[0]]].insert(_square(node))
        for start, end in result.wires:
            shapes[LAYERS[start[0]]].insert(_square(start) + _square(end))
        for cut, x, y in result.cuts:
            half = CUT_HALF[cut]
            shapes[cut].insert(db.Box(x - half, y - half, x + half, y + half))
        for name, region in shapes.items():
            region.merge()
            if not region.is_empty():
                drawing.cell.shapes(layers.index(drawing.layout, name)).insert(region)
        drawn[net] = {name: region for name, region in shapes.items() if not region.is_empty()}
    return drawn
