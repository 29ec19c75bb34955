"""The PFM pixel laid out whole: the cells of the loop in a strip under the MiM array.

Floorplan (architecture, section 4): the Schmitt trigger, the charging path
and the delay cell with its output driver stand in a strip along the bottom
edge, each in its own p+ ring, with a slot left for the 1:1 nfet mirror of the
second release (design review SR2). The photodiode, in its own ring, ends the
strip on the right, outside the array, with no metal over its window. The
stacked MiM array covers the rest of the core above the circuits. Circuits are
wired by the router on li1, met1 and met2 only, under the array's met3 plate
(VSS). VPD leaves the array's met4 plate through one via stack in a hole of
the met3 plate, where one active unit is left out, and reaches the ST input
on met2. VDD, VSS, OUT and VPD are labelled in the top cell.

The schematic netlist is flat: each cell's devices under its instance name,
inner nets prefixed the same way, from the same variant as the layout.
"""

import klayout.db as db

from .. import layers, route
from ..geometry import Drawing, Pin
from ..primitives import mim, photodiode
from ..rules import rule
from ..variant import Variant
from . import charge_path, delay_cell, schmitt

CELL = "pfm_pixel"
PORTS = ("VDD", "VSS", "OUT", "VPD")

# The active MiM unit left out for the VPD via stack: row and column inside
# the dummy ring, counted from the lower left. Row 4 lies above the strip of
# circuits, so the stack lands on met2 in the routing channel over the strip,
# and column 1 stands over the Schmitt trigger's input.
HOLE = (4, 1)

# Each cell of the pixel: its instance name and the pixel net on each port, in
# the port order of the cell.
INSTANCES = (
    ("xst", schmitt, {"IN": "VPD", "OUT": "STO", "VDD": "VDD", "VSS": "VSS"}),
    ("xcp", charge_path, {"VDD": "VDD", "OUTI": "OUTI", "STO": "STO", "VPD": "VPD", "VSS": "VSS"}),
    ("xdelay", delay_cell, {"IN": "STO", "OUT": "OUT", "OUTI": "OUTI", "VDD": "VDD", "VSS": "VSS"}),
    ("xpd", photodiode, {"VPD": "VPD", "VSS": "VSS"}),
    ("xmim", mim, {"VPD": "VPD", "VSS": "VSS"}),
)


def _cell_netlist(module, chosen: Variant) -> str:
    if module is mim:
        return mim.netlist_of(chosen.mim, mim.CELL, holes=(HOLE,))
    return module.netlist(chosen)


def flatten(subckt: str, instance: str, nets: dict[str, str]) -> list[str]:
    """The device lines of one .subckt, renamed for the instance: ports mapped to
    the pixel's nets, inner nets and device names prefixed by the instance."""
    lines = [line for line in subckt.splitlines() if line.strip() and not line.startswith("*")]
    if not lines or not lines[0].lower().startswith(".subckt") or lines[-1].lower() != ".ends":
        raise ValueError(f"{instance}: not one .subckt ... .ends block")
    ports = lines[0].split()[2:]
    missing = sorted(set(ports) ^ set(nets))
    if missing:
        raise ValueError(f"{instance}: ports and nets differ in {', '.join(missing)}")
    tag = instance[1:].upper()
    out = []
    for line in lines[1:-1]:
        words = line.split()
        name, rest = words[0], words[1:]
        model = next(index for index, word in enumerate(rest) if word.startswith("sky130_fd_pr__"))
        mapped = [nets.get(net, f"{tag}_{net}") for net in rest[:model]]
        out.append(" ".join([f"{name[0]}{tag}_{name[1:]}", *mapped, *rest[model:]]))
    return out


def netlist(chosen: Variant, name: str = CELL) -> str:
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for instance, module, nets in INSTANCES:
        lines.append(f"* {instance}: {module.CELL}")
        lines += flatten(_cell_netlist(module, chosen), instance, nets)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# the cells that the ring check finds in the pixel's GDS
RINGED = tuple(f"{CELL}_{module.CELL}" for module in (schmitt, charge_path, delay_cell, photodiode))
WINDOWED = (f"{CELL}_{photodiode.CELL}",)

# strip of circuits, nm
GAP = 1500
# room kept free for the 1:1 nfet mirror of the second release, width x height
SLOT = (10_000, 22_000)
# the core's outline
CORE = (70_000, 50_000)
# the met3 island of the VPD via stack, and its cuts
ISLAND = 1200


def _take_pins(layout: db.Layout, cell: db.Cell) -> dict[str, Pin]:
    """The labelled pins of a drawn cell, by net, with their pin shapes and labels removed:
    only the top cell carries labels, so that no two nets of the pixel share a name."""
    pins = {}
    for layer in layers.PIN:
        shapes = cell.shapes(layers.index(layout, layer + ".pin"))
        texts = cell.shapes(layers.index(layout, layer + ".label"))
        boxes = [shape.box for shape in shapes.each() if shape.is_box()]
        for text in texts.each():
            point = db.Point(text.text_pos.x, text.text_pos.y)
            box = next((box for box in boxes if box.contains(point)), None)
            if box is None:
                raise ValueError(f"{cell.name}: label {text.text_string} lies on no pin shape")
            pins[text.text_string] = Pin(text.text_string, layer, box)
        shapes.clear()
        texts.clear()
    return pins


def _cut_box(x: int, y: int, size: int) -> db.Box:
    return db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def _on_track(value: int) -> int:
    return round(value / route.PITCH) * route.PITCH


def _via2_pad(d: Drawing, x: int, y: int) -> Pin:
    """A via2 at a track point with its met2 landing, the router's pin."""
    cut = rule("via2.1a")
    d.add("via2", _cut_box(x, y, cut))
    pad = _cut_box(x, y, cut + 2 * rule("via2.4a"))
    d.add("met2", pad)
    return Pin("", "met2", pad)


def _via_stack(d: Drawing, hole: db.Box) -> Pin:
    """VPD from the met4 plate down to met2: via3 onto a met3 island in the plate's hole, via2 below."""
    x = _on_track(hole.center().x)
    y = _on_track(hole.center().y)
    island = _cut_box(x, y, ISLAND)
    d.add("met3", island)
    cut = rule("via3.1")
    pitch = cut + rule("via3.2")
    top = island.top - rule("via3.5")
    for column in (-1, 1):
        centre_x = x + column * pitch // 2
        d.add("via3", db.Box(centre_x - cut // 2, top - cut, centre_x + cut // 2, top))
    return _via2_pad(d, x, y)


def draw(layout: db.Layout, chosen: Variant, name: str = CELL) -> db.Cell:
    top = layout.create_cell(name)
    d = Drawing(layout, top)

    # the MiM array over the whole core, its lower left corner at the origin
    array = mim.array(layout, chosen.mim, f"{name}_mim", holes=(HOLE,))
    _take_pins(layout, array)
    where = mim.plan(chosen.mim)
    shift = db.Trans(-where.outline.left, -where.outline.bottom)
    d.place(array, shift)
    outline = where.outline.transformed(shift)

    # the strip, left to right
    placed = {}
    x = 0
    for instance, module in (("xst", schmitt), ("xcp", charge_path), ("xdelay", delay_cell)):
        cell = module.draw(layout, chosen, f"{name}_{module.CELL}")
        pins = _take_pins(layout, cell)
        frame = cell.bbox()
        placed[instance] = route.place(d, cell, pins, x - frame.left, -frame.bottom)
        x = frame.transformed(_placement(top, cell)).right + GAP
    slot = db.Box(x, 0, x + SLOT[0], SLOT[1])

    # the photodiode at the right end, beside the array
    cell = photodiode.draw(layout, chosen, f"{name}_{photodiode.CELL}")
    pins = _take_pins(layout, cell)
    frame = cell.bbox()
    placed["xpd"] = route.place(d, cell, pins, CORE[0] - route.PITCH - frame.right, -frame.bottom)
    window = db.Region(cell.begin_shapes_rec(layers.index(layout, "diode"))).bbox()
    window = window.transformed(_placement(top, cell))

    # The photodiode's VPD strap is one contact row high, too low for a via,
    # so it is widened upward, away from the window, to take one.
    strap = pd_strap = placed["xpd"]["VPD"].box
    high = rule("via.1a") + 2 * rule("via.5a") + route.PITCH
    pd_strap = d.add("met1", db.Box(strap.left, strap.bottom, strap.right, strap.bottom + max(high, strap.height())))
    placed["xpd"]["VPD"] = Pin("VPD", "met1", pd_strap)

    # VPD down from the plate, VSS up to the met3 plate in the tie strip
    vpd = _via_stack(d, where.unit_at(*HOLE).transformed(shift))
    tie_x = _on_track((outline.left + where.xs[0] + shift.disp.x) // 2)
    vss = _via2_pad(d, tie_x, _on_track(vpd.box.center().y + 8 * route.PITCH))

    # nets
    st, cp, delay, pd = placed["xst"], placed["xcp"], placed["xdelay"], placed["xpd"]
    nets = [
        route.Net("VPD", [st["IN"], cp["VPD"], pd["VPD"], vpd]),
        route.Net("STO", [st["OUT"], cp["STO"], delay["IN"]]),
        route.Net("OUTI", [cp["OUTI"], delay["OUTI"]]),
        route.Net("VDD", [st["VDD"], cp["VDD"], delay["VDD"]]),
        route.Net("VSS", [st["VSS"], cp["VSS"], delay["VSS"], pd["VSS"], vss]),
    ]
    obstacles = route.obstacles_of(top)
    for layer in route.LAYERS:
        obstacles[layer] = obstacles[layer] + db.Region(window) + db.Region(slot)
    route.route(d, nets, obstacles, db.Box(0, 0, *CORE))

    # ports in the top cell
    for net, pin in (("VDD", delay["VDD"]), ("VSS", delay["VSS"]), ("OUT", delay["OUT"]), ("VPD", vpd)):
        d.add(pin.layer, pin.box)
        d.label(Pin(net, pin.layer, pin.box))
    return top


def _placement(top: db.Cell, child: db.Cell) -> db.Trans:
    for inst in top.each_inst():
        if inst.cell_index == child.cell_index():
            return inst.trans
    raise ValueError(f"{child.name} is not placed in {top.name}")
