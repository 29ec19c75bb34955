"""Charging path of the pixel: Mx and Mr, nfet_01v8_lvt in series from VDD to VPD.

Mx (gate OUTI) sits left of Mr (gate STO) in one row. Every pin reaches a
horizontal met2 track in a channel above the row by a vertical met1 drop, and
a p+ guard ring around the cell ties both bodies and carries VSS.
"""

import klayout.db as db

from .. import layers
from ..geometry import Drawing, Pin
from ..primitives import guard_ring, mos
from ..rules import floor_grid, rule
from ..variant import Variant

CELL = "charge_path"
PORTS = ("VDD", "OUTI", "STO", "VPD", "VSS")
DEVICE = "nfet_01v8_lvt"

# (device, drain, gate, source); the node between the two is MID
TERMINALS = (("mx", "VDD", "OUTI", "MID"), ("mr", "MID", "STO", "VPD"))

TRACKS = ("MID", "VDD", "OUTI", "STO", "VPD")
TRACK_WIDTH = 300
TRACK_PITCH = 600
DROP_WIDTH = rule("via.1a") + 2 * rule("via.5a")
DEVICE_GAP = 1400


def devices(variant: Variant) -> dict[str, mos.Mos]:
    sizes = variant.charge_path
    return {name: mos.Mos(DEVICE, getattr(sizes, name).w, getattr(sizes, name).l, nf=getattr(sizes, name).nf)
            for name, _, _, _ in TERMINALS}


def netlist(variant: Variant, name: str = CELL) -> str:
    table = devices(variant)
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for device, drain, gate, source in TERMINALS:
        lines += table[device].spice_lines(device.upper(), drain, gate, source, "VSS")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def draw(layout: db.Layout, variant: Variant, name: str = CELL) -> db.Cell:
    """The cell with its ports labelled: VDD, OUTI, STO and VPD on met2, VSS on met1."""
    top = layout.create_cell(name)
    d = Drawing(layout, top)
    table = devices(variant)
    half = DROP_WIDTH // 2
    via = rule("via.1a")

    # devices in a row, Mx on the left
    placed = {}
    frames = {}
    shifts = {}
    x = 0
    for device, _, _, _ in TERMINALS:
        cell, pins = mos.draw(layout, table[device])
        frame = cell.bbox()
        shift = db.Trans(x - frame.left, 0)
        d.place(cell, shift)
        shifts[device] = shift
        placed[device] = {net: pin.moved(shift) for net, pin in pins.items()}
        frames[device] = frame.transformed(shift)
        x = frames[device].right + DEVICE_GAP
    row_top = max(frame.top for frame in frames.values())
    track_y = {net: row_top + (index + 1) * TRACK_PITCH for index, net in enumerate(TRACKS)}

    # met1 drops from each pin up to its track, and a via there
    reach: dict[str, list[int]] = {net: [] for net in TRACKS}

    def drop(net: str, x: int, y_from: int) -> None:
        x = floor_grid(x)
        y = track_y[net]
        d.box("met1", x - half, y_from, x + half, y + via // 2 + rule("via.5a"))
        d.box("via", x - via // 2, y - via // 2, x + via // 2, y + via // 2)
        reach[net].append(x)

    for device, drain, gate, source in TERMINALS:
        pins = placed[device]
        drop(gate, pins["G"].box.center().x, pins["G"].box.top)
        drop(drain, pins["D"].box.center().x, pins["D"].box.top)
        # the source bus turns right past the device and climbs beside it
        s_bus = pins["S"].box
        jog_x = frames[device].right + rule("m1.2") + half
        d.box("met1", s_bus.right - 10, s_bus.bottom, jog_x + half, s_bus.top)
        drop(source, jog_x, s_bus.bottom)

    ring_box = top.bbox()
    ring = guard_ring.GuardRing(variant.guard_ring.width, variant.guard_ring.spacing)
    _, strap = guard_ring.draw(d, ring_box, ring)

    # Each body tap's psdm is joined to the ring's below it, and beside it
    # where the two would stand closer than psdm.1 (Mx's tap ends at the
    # cell's left edge, half a ring spacing from the ring).
    hole = guard_ring.implant_hole(ring_box, ring)
    psdm = layers.index(layout, "psdm")
    for device, _, _, _ in TERMINALS:
        cell, _ = mos.draw(layout, table[device])
        for implant in db.Region(cell.begin_shapes_rec(psdm)).transformed(shifts[device]).each():
            box = implant.bbox()
            left = hole.left if box.left - hole.left < rule("nsd.2") else box.left
            right = hole.right if hole.right - box.right < rule("nsd.2") else box.right
            d.box("psdm", left, hole.bottom, right, box.top)

    # body straps down to the ring strap
    for device, _, _, _ in TERMINALS:
        body = placed[device]["B"].box
        x = floor_grid(body.center().x)
        d.box("met1", x - half, strap.box.top - 10, x + half, body.bottom + 10)

    tracks = {}
    for net, y in track_y.items():
        tracks[net] = d.box("met2", min(reach[net]) - half, y - TRACK_WIDTH // 2,
                            max(reach[net]) + half, y + TRACK_WIDTH // 2)

    for net in ("VDD", "OUTI", "STO", "VPD"):
        d.label(Pin(net, "met2", tracks[net]))
    d.label(Pin("VSS", "met1", strap.box))
    return top

