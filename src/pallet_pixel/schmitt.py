"""Six-transistor Schmitt trigger of the pixel, drawn and netlisted from one variant.

The nfet stack (M1, M2 and the feedback device M3) is placed in a row below a
channel of horizontal met2 tracks, and the pfet stack (M4, M5, M6) in a
mirrored row above it, inside one nwell with an n+ tap strip that carries VDD.
Every device pin reaches its track by a vertical met1 drop and a via, so met1
verticals cross met2 tracks and nothing is wired above met2. A p+ guard ring
around the cell is the substrate tie and the VSS strap.
"""

import klayout.db as db

from . import guard_ring, mos
from .geometry import Drawing, Pin
from .rules import CONTACT, CONTACT_PITCH, MCON_PITCH, contact_row, nm, rule
from .variant import Variant

CELL = "schmitt"
PORTS = ("IN", "OUT", "VDD", "VSS")

# which pin of each primitive carries which net: (device, bottom bus "S", top bus "D")
# The primitive's S and D buses are plain diffusion terminals, so a stack
# assigns them freely; LVS swaps source and drain of a MOS.
NFETS = (("m1", "VSS", "X"), ("m2", "X", "OUT"), ("m3", "VDD", "X"))
PFETS = (("m4", "VDD", "Y"), ("m5", "Y", "OUT"), ("m6", "Y", "VSS"))
GATES = {"m1": "IN", "m2": "IN", "m3": "OUT", "m4": "IN", "m5": "IN", "m6": "OUT"}

TRACKS = ("X", "IN", "OUT", "VSS", "Y")
TRACK_WIDTH = 300
TRACK_PITCH = 600
DROP_WIDTH = rule("via.1a") + 2 * rule("via.5a")
DEVICE_GAP = 1400


def devices(variant: Variant) -> dict[str, mos.Mos]:
    sizes = variant.schmitt
    table = {}
    for name, _, _ in NFETS:
        size = getattr(sizes, name)
        table[name] = mos.Mos("nfet_01v8", size.w, size.l, nf=size.nf, body_tap=False)
    for name, _, _ in PFETS:
        size = getattr(sizes, name)
        table[name] = mos.Mos("pfet_01v8", size.w, size.l, nf=size.nf, body_tap=False)
    return table


def netlist(variant: Variant) -> str:
    """Schematic of the cell: the drain and source of each device as in the plan."""
    table = devices(variant)
    terminals = {
        "m1": ("X", "VSS", "VSS"), "m2": ("OUT", "X", "VSS"), "m3": ("VDD", "X", "VSS"),
        "m4": ("Y", "VDD", "VDD"), "m5": ("OUT", "Y", "VDD"), "m6": ("VSS", "Y", "VDD"),
    }
    lines = [f".subckt {CELL} {' '.join(PORTS)}"]
    for name, (drain, source, body) in terminals.items():
        lines += table[name].spice_lines(name.upper(), drain, GATES[name], source, body)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


class DropClash(ValueError):
    pass


class _Wiring:
    def __init__(self, d: Drawing):
        self.d = d
        self.drops: list[tuple[str, db.Box]] = []
        self.reach: dict[str, list[int]] = {net: [] for net in TRACKS}

    def drop(self, net: str, x: int, y_from: int, track_y: dict[str, int]) -> None:
        """met1 from a pin at (x, y_from) to the track of `net`, with a via1 there."""
        half = DROP_WIDTH // 2
        y = track_y[net]
        via = rule("via.1a")
        reach_end = y + (via // 2 + rule("via.5a")) * (1 if y > y_from else -1)
        box = self.d.box("met1", x - half, y_from, x + half, reach_end)
        self.d.box("via", x - via // 2, y - via // 2, x + via // 2, y + via // 2)
        self.drops.append((net, box))
        self.reach[net].append(x)

    def check(self) -> None:
        for index, (net, box) in enumerate(self.drops):
            for other_net, other in self.drops[index + 1:]:
                grown = box.enlarged(rule("m1.2"), rule("m1.2"))
                if grown.overlaps(other) and net != other_net:
                    raise DropClash(f"schmitt: met1 drops of {net} and {other_net} clash at {box} and {other}")


# The pfet row is slid right in these steps until no two met1 drops of
# different nets meet in the channel.
ROW_SHIFT = 2 * DROP_WIDTH
ROW_SHIFTS = 40


def draw(layout: db.Layout, variant: Variant) -> db.Cell:
    """The cell with its ports labelled; pins IN and OUT on met2, VDD and VSS on met1."""
    for step in range(ROW_SHIFTS):
        top = layout.create_cell(CELL)
        try:
            _draw(layout, top, variant, step * ROW_SHIFT)
        except DropClash as clash:
            layout.delete_cell(top.cell_index())
            last = clash
            continue
        return top
    raise DropClash(f"{last} (pfet row slid right {ROW_SHIFTS} times)")


def _draw(layout: db.Layout, top: db.Cell, variant: Variant, pfet_shift: int) -> None:
    d = Drawing(layout, top)
    table = devices(variant)
    cores = {name: mos.draw(layout, device) for name, device in table.items()}

    # nfet row: gate pad bottom left, source bus bottom, drain bus top
    placed: dict[str, dict[str, Pin]] = {}
    frames: dict[str, db.Box] = {}
    x = 0
    for name, _, _ in NFETS:
        cell, pins = cores[name]
        frame = cell.bbox()
        shift = db.Trans(x - frame.left, 0)
        d.place(cell, shift)
        placed[name] = {net: pin.moved(shift) for net, pin in pins.items()}
        frames[name] = frame.transformed(shift)
        x = frames[name].right + DEVICE_GAP
    n_top = max(frames[name].top for name, _, _ in NFETS)
    n_right = x - DEVICE_GAP

    # channel tracks
    base = n_top + TRACK_PITCH
    track_y = {net: base + index * TRACK_PITCH for index, net in enumerate(TRACKS)}
    channel_top = track_y[TRACKS[-1]] + TRACK_PITCH

    # pfet row, mirrored so that gates and source buses face up
    x = pfet_shift
    mirror_frames = {}
    for name, _, _ in PFETS:
        cell, pins = cores[name]
        frame = cell.bbox().transformed(db.Trans(db.Trans.M0))
        shift = db.Trans(db.Trans.M0, x - frame.left, channel_top - frame.bottom)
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
    strip_tap, strip = _tap_strip(d, -DEVICE_GAP // 2, right, strip_y0)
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
            d.box("met1", s_bus.center().x - half, s_bus.top - 10, s_bus.center().x + half, strip.top)
        elif top_net in track_y:
            jog_x = frames[name].right + rule("m1.2") + half
            d.box("met1", s_bus.right - 10, s_bus.bottom, jog_x + half, s_bus.top)
            wiring.drop(top_net, jog_x, s_bus.top, track_y)
    wiring.check()

    # ring around all drawn so far, then the met2 tracks
    ring_box = top.bbox()
    outer, strap = guard_ring.draw(d, ring_box, guard_ring.GuardRing(
        variant.guard_ring.width, variant.guard_ring.spacing))
    pins = {}
    for net, y in track_y.items():
        xs = wiring.reach[net]
        x0 = min(xs) - half
        x1 = max(xs) + half
        if net == "VSS":
            # tie the channel's VSS track to the ring on its left side
            x0 = outer.left + nm(variant.guard_ring.width) // 2
            via = rule("via.1a")
            d.box("via", x0 - via // 2, y - via // 2, x0 + via // 2, y + via // 2)
            d.box("met1", x0 - half, y - half, x0 + half, y + half)
            x0 -= half
        track = d.box("met2", x0, y - TRACK_WIDTH // 2, x1, y + TRACK_WIDTH // 2)
        pins[net] = Pin(net, "met2", track)

    # M1 source bus down to the ring strap
    for name, bottom_net, _ in NFETS:
        if bottom_net == "VSS":
            bus = placed[name]["S"].box
            d.box("met1", bus.center().x - half, strap.box.top - 10, bus.center().x + half, bus.bottom + 10)

    d.label(Pin("IN", "met2", pins["IN"].box))
    d.label(Pin("OUT", "met2", pins["OUT"].box))
    d.label(Pin("VDD", "met1", strip))
    d.label(Pin("VSS", "met1", strap.box))


def _tap_strip(d: Drawing, x0: int, x1: int, y0: int) -> tuple[db.Box, db.Box]:
    """n+ tap along the top of the pfet row with a met1 strap; returns the tap and the strap."""
    enclose = rule("licon.7")
    tap = d.box("tap", x0, y0, x1, y0 + CONTACT + 2 * enclose)
    d.box("nsdm", x0 - rule("nsd.5a"), tap.bottom - rule("nsd.5a"), x1 + rule("nsd.5a"), tap.top + rule("nsd.5a"))
    xs = contact_row(x0, x1 - x0, CONTACT, CONTACT_PITCH, enclose)
    licon_y = y0 + enclose
    d.cuts("licon", xs, [licon_y], CONTACT)
    d.box("li1", xs[0] - rule("li.5"), licon_y, xs[-1] + CONTACT + rule("li.5"), licon_y + CONTACT)
    size = rule("ct.1")
    ms = contact_row(xs[0], xs[-1] + CONTACT - xs[0], size, MCON_PITCH, 0)
    d.cuts("mcon", ms, [licon_y], size)
    strap = d.box("met1", ms[0] - rule("m1.5"), licon_y - rule("m1.5"),
                  ms[-1] + size + rule("m1.5"), licon_y + CONTACT + rule("m1.5"))
    return tap, strap
