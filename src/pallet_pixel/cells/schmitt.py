"""Six-transistor Schmitt trigger of the pixel, drawn and netlisted from one variant.

The nfet stack (M1, M2 and the feedback device M3) is placed in a row below a
channel of horizontal met2 tracks, and the pfet stack (M4, M5, M6) in a
mirrored row above it, inside one nwell with an n+ tap strip that carries VDD.
Every device pin reaches its track by a vertical met1 drop and a via, so met1
verticals cross met2 tracks and nothing is wired above met2. Each nfet has a p+
tap strip under its source bus, and a p+ guard ring around the cell is the
substrate tie and the VSS strap.
"""

import klayout.db as db

from ..primitives import guard_ring, mos
from .. import layers
from ..geometry import Drawing, Pin
from ..rules import floor_grid, nm, rule
from ..variant import Variant

CELL = "schmitt"
PORTS = ("IN", "OUT", "VDD", "VSS")

# which pin of each primitive carries which net: (device, bottom bus "S", top bus "D")
# The primitive's S and D buses are plain diffusion terminals, so a stack
# assigns them freely; LVS swaps source and drain of a MOS.
NFETS = (("m1", "VSS", "X"), ("m2", "X", "OUT"), ("m3", "VDD", "X"))
PFETS = (("m4", "VDD", "Y"), ("m5", "Y", "OUT"), ("m6", "Y", "VSS"))
GATES = {"m1": "IN", "m2": "IN", "m3": "OUT", "m4": "IN", "m5": "IN", "m6": "OUT"}

# The input pair conducts well at VL, so the flip there starts at a higher
# current and ends sooner (design review PX1).
LVT = ("m1", "m2")

TRACKS = ("X", "IN", "OUT", "VSS", "Y")
TRACK_WIDTH = 300
TRACK_PITCH = 600
DROP_WIDTH = rule("via.1a") + 2 * rule("via.5a")
DEVICE_GAP = 1400


def devices(variant: Variant) -> dict[str, mos.Mos]:
    return mos.rows(variant.schmitt, NFETS, PFETS, LVT)


def netlist(variant: Variant, name: str = CELL) -> str:
    """Schematic of the cell: the drain and source of each device as in the plan."""
    table = devices(variant)
    terminals = {
        "m1": ("X", "VSS", "VSS"), "m2": ("OUT", "X", "VSS"), "m3": ("VDD", "X", "VSS"),
        "m4": ("Y", "VDD", "VDD"), "m5": ("OUT", "Y", "VDD"), "m6": ("VSS", "Y", "VDD"),
    }
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for device, (drain, source, body) in terminals.items():
        lines += table[device].spice_lines(device.upper(), drain, GATES[device], source, body)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


class DropClash(ValueError):
    def __init__(self, message: str, final: bool = False):
        super().__init__(message)
        self.final = final


class _Wiring:
    def __init__(self, d: Drawing):
        self.d = d
        self.drops: list[tuple[str, int, db.Box]] = []
        self.reach: dict[str, list[int]] = {net: [] for net in TRACKS}

    def drop(self, net: str, x: int, y_from: int, track_y: dict[str, int]) -> None:
        """met1 from a pin at (x, y_from) to the track of `net`; the via is placed by finish."""
        x = floor_grid(x)
        half = DROP_WIDTH // 2
        y = track_y[net]
        reach_end = y + (rule("via.1a") // 2 + rule("via.5a")) * (1 if y > y_from else -1)
        box = self.d.box("met1", x - half, y_from, x + half, reach_end)
        self.drops.append((net, x, box))
        self.reach[net].append(x)

    def finish(self, track_y: dict[str, int], final: bool) -> None:
        """Refuse drops of different nets closer than m1.2, then bridge and via each track."""
        for index, (net, _, box) in enumerate(self.drops):
            grown = box.enlarged(rule("m1.2"), rule("m1.2"))
            for other_net, _, other in self.drops[index + 1:]:
                if net != other_net and grown.overlaps(other):
                    raise DropClash(f"schmitt: met1 drops of {net} and {other_net} clash at {box} and {other}",
                                    final)

        # Drops of one net that land closer than m1.2 apart are joined at the
        # track, and a via is left out where it would break via.2.
        half = DROP_WIDTH // 2
        via = rule("via.1a")
        for net, y in track_y.items():
            xs = sorted({x for drop_net, x, _ in self.drops if drop_net == net})
            last_via = None
            for index, x in enumerate(xs):
                if index and x - xs[index - 1] < DROP_WIDTH + rule("m1.2"):
                    self.d.box("met1", xs[index - 1], y - half, x, y + half)
                if last_via is None or x - last_via >= via + rule("via.2"):
                    self.d.box("via", x - via // 2, y - via // 2, x + via // 2, y + via // 2)
                    last_via = x


# The pfet row is slid right in these steps until no two met1 drops of
# different nets meet in the channel. Once it has passed the whole nfet row no
# drop of one row can meet one of the other, so a clash left then is final.
ROW_SHIFT = 2 * DROP_WIDTH


def draw(layout: db.Layout, variant: Variant, name: str = CELL) -> db.Cell:
    """The cell with its ports labelled; pins IN and OUT on met2, VDD and VSS on met1."""
    shift = 0
    while True:
        top = layout.create_cell(name)
        try:
            _draw(layout, top, variant, shift)
        except DropClash as clash:
            layout.delete_cell(top.cell_index())
            if clash.final:
                raise
            shift += ROW_SHIFT
            continue
        return top


def _draw(layout: db.Layout, top: db.Cell, variant: Variant, pfet_shift: int) -> None:
    d = Drawing(layout, top)
    table = devices(variant)
    cores = {name: mos.draw(layout, device) for name, device in table.items()}

    # nfet row: gate pad bottom left, source bus bottom, drain bus top
    placed: dict[str, dict[str, Pin]] = {}
    frames: dict[str, db.Box] = {}
    shifts: dict[str, db.Trans] = {}
    x = 0
    for name, _, _ in NFETS:
        cell, pins = cores[name]
        frame = cell.bbox()
        shift = db.Trans(x - frame.left, 0)
        d.place(cell, shift)
        shifts[name] = shift
        placed[name] = {net: pin.moved(shift) for net, pin in pins.items()}
        frames[name] = frame.transformed(shift)
        x = frames[name].right + DEVICE_GAP
    n_top = max(frames[name].top for name, _, _ in NFETS)
    n_right = x - DEVICE_GAP

    # channel tracks
    base = n_top + TRACK_PITCH
    track_y = {net: base + index * TRACK_PITCH for index, net in enumerate(TRACKS)}
    channel_top = track_y[TRACKS[-1]] + TRACK_PITCH

    # The pfet row is mirrored so that gates and source buses face up, and its
    # devices are aligned at the top: each diffusion then lies as close to the
    # n+ tap strip as its own device allows (LU.3), and the drains of the
    # shorter devices drop further to the channel.
    row_height = max(cores[name][0].bbox().height() for name, _, _ in PFETS)
    x = pfet_shift
    mirror_frames = {}
    for name, _, _ in PFETS:
        cell, pins = cores[name]
        frame = cell.bbox().transformed(db.Trans(db.Trans.M0))
        shift = db.Trans(db.Trans.M0, x - frame.left, channel_top + row_height - frame.top)
        d.place(cell, shift)
        placed[name] = {net: pin.moved(shift) for net, pin in pins.items()}
        mirror_frames[name] = cell.bbox().transformed(shift)
        x = mirror_frames[name].right + DEVICE_GAP
    frames.update(mirror_frames)
    p_top = max(mirror_frames[name].top for name, _, _ in PFETS)
    p_right = x - DEVICE_GAP

    # n+ tap strip on VDD above the pfets, one nwell over the row
    right = max(n_right, p_right) + DEVICE_GAP
    strip_y0 = p_top + rule("m1.2") + 200
    strip_tap, strip = guard_ring.n_tap_strip(d, -DEVICE_GAP // 2, right, strip_y0)
    well = strip_tap
    for frame in mirror_frames.values():
        well += frame
    d.add("nwell", well.enlarged(rule("difftap.10"), rule("difftap.10")))

    wiring = _Wiring(d)
    half = DROP_WIDTH // 2

    # gates
    for name, gate_net in GATES.items():
        pad = placed[name]["G"].box
        toward = pad.bottom if name in ("m4", "m5", "m6") else pad.top
        wiring.drop(gate_net, pad.center().x, toward, track_y)

    # nfet buses
    for name, bottom_net, top_net in NFETS:
        s_bus = placed[name]["S"].box
        d_bus = placed[name]["D"].box
        if top_net in track_y:
            wiring.drop(top_net, d_bus.center().x, d_bus.top, track_y)
        if bottom_net in track_y:
            # the bottom bus turns right past the device and climbs to its track
            jog_x = frames[name].right + rule("m1.2") + half
            d.box("met1", s_bus.right - 10, s_bus.bottom, jog_x + half, s_bus.top)
            wiring.drop(bottom_net, jog_x, s_bus.bottom, track_y)
        if bottom_net == "VDD":
            # VDD climbs past the right end of both rows to the tap strip
            riser_x = right - DEVICE_GAP // 2 + half
            d.box("met1", s_bus.right - 10, s_bus.bottom, riser_x + half, s_bus.top)
            d.box("met1", riser_x - half, s_bus.bottom, riser_x + half, strip.top)

    # pfet buses: in the mirrored row the primitive's S bus is on top
    for name, top_net, bottom_net in PFETS:
        s_bus = placed[name]["S"].box
        d_bus = placed[name]["D"].box
        if bottom_net in track_y:
            wiring.drop(bottom_net, d_bus.center().x, d_bus.bottom, track_y)
        if top_net == "VDD":
            x = floor_grid(s_bus.center().x)
            d.box("met1", x - half, s_bus.top - 10, x + half, strip.top)
        elif top_net in track_y:
            jog_x = frames[name].right + rule("m1.2") + half
            d.box("met1", s_bus.right - 10, s_bus.bottom, jog_x + half, s_bus.top)
            wiring.drop(top_net, jog_x, s_bus.top, track_y)
    # past the last nfet's jog and its spacing, no pfet drop can meet an nfet drop
    wiring.finish(track_y, final=pfet_shift > n_right + 2 * (DROP_WIDTH + rule("m1.2")))

    # ring around all drawn so far, then the met2 tracks
    ring_box = top.bbox()
    ring = guard_ring.GuardRing(variant.guard_ring.width, variant.guard_ring.spacing)
    outer, strap = guard_ring.draw(d, ring_box, ring)

    # psdm from each nfet body tap down to the ring's psdm: the two would
    # otherwise stand less than psdm.1 apart at the smaller ring spacings
    ring_psdm_top = guard_ring.implant_hole(ring_box, ring).bottom
    psdm = layers.index(layout, "psdm")
    for name, _, _ in NFETS:
        for implant in db.Region(cores[name][0].begin_shapes_rec(psdm)).transformed(shifts[name]).each():
            box = implant.bbox()
            d.box("psdm", box.left, ring_psdm_top, box.right, box.bottom)
    pins = {}
    for net, y in track_y.items():
        xs = wiring.reach[net]
        x0 = min(xs) - half
        x1 = max(xs) + half
        if net == "VSS":
            # tie the channel's VSS track to the ring on its left side
            x0 = outer.left + floor_grid(nm(variant.guard_ring.width) // 2)
            via = rule("via.1a")
            d.box("via", x0 - via // 2, y - via // 2, x0 + via // 2, y + via // 2)
            d.box("met1", x0 - half, y - half, x0 + half, y + half)
            x0 -= half
        track = d.box("met2", x0, y - TRACK_WIDTH // 2, x1, y + TRACK_WIDTH // 2)
        pins[net] = Pin(net, "met2", track)

    # M1 source bus and every nfet body strap down to the ring strap
    for name, bottom_net, _ in NFETS:
        pin = placed[name]["S" if bottom_net == "VSS" else "B"].box
        x = floor_grid(pin.center().x)
        d.box("met1", x - half, strap.box.top - 10, x + half, pin.bottom + 10)

    d.label(Pin("IN", "met2", pins["IN"].box))
    d.label(Pin("OUT", "met2", pins["OUT"].box))
    d.label(Pin("VDD", "met1", strip))
    d.label(Pin("VSS", "met1", strap.box))
