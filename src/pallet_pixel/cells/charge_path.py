"""Charging path of the pixel: Mx and Mr, nfet_01v8_lvt in series from VDD to VPD, in a p+ guard ring."""

import klayout.db as db

from .. import layers, route
from ..geometry import Drawing, Pin
from ..primitives import guard_ring, mos
from ..rules import CONTACT, floor_grid, nm, rule
from ..variant import Variant

CELL = "charge_path"
PORTS = ("VDD", "OUTI", "STO", "VPD", "VSS")
DEVICE = "nfet_01v8_lvt"

# (device, drain, gate, source); the node between the two is MID
TERMINALS = (("mx", "VDD", "OUTI", "MID"), ("mr", "MID", "STO", "VPD"))

# the port on each device pin that carries one
LABELS = (("mx", "D", "VDD"), ("mx", "G", "OUTI"), ("mr", "G", "STO"), ("mr", "S", "VPD"))

# room for the router between the devices and inside the ring, in tracks
DEVICE_GAP = 3 * route.PITCH
RING_ROOM = 2 * route.PITCH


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
    """The cell with its ports labelled on met1."""
    top = layout.create_cell(name)
    d = Drawing(layout, top)
    table = devices(variant)
    ring = guard_ring.GuardRing(variant.guard_ring.width, variant.guard_ring.spacing)

    # devices in a row on the router's tracks, Mx on the left
    placed = {}
    moves = {}
    x = 0
    for device, _, _, _ in TERMINALS:
        cell, pins = mos.draw(layout, table[device])
        frame = cell.bbox()
        placed[device] = route.place(d, cell, pins, x - frame.left, 0)
        gate_before, gate_after = pins["G"].box, placed[device]["G"].box
        moves[device] = db.Trans(gate_after.left - gate_before.left, gate_after.bottom - gate_before.bottom)
        x = frame.transformed(moves[device]).right + DEVICE_GAP

    # The ring's bottom side is its met1 strap, a VSS pin for the router, so
    # the ring is set low enough that a track row runs along the strap.
    box = top.bbox().enlarged(RING_ROOM, RING_ROOM)
    strap_middle = box.bottom - nm(ring.spacing) - floor_grid((nm(ring.width) - CONTACT) // 2) - CONTACT // 2
    box = db.Box(box.left, box.bottom - strap_middle % route.PITCH, box.right, box.top)
    outer, strap = guard_ring.draw(d, box, ring)

    # Each body tap's psdm is joined to the ring's below it, and beside it
    # where the two would stand closer than psdm.1.
    hole = guard_ring.implant_hole(box, ring)
    psdm = layers.index(layout, "psdm")
    for device, _, _, _ in TERMINALS:
        cell, _ = mos.draw(layout, table[device])
        for implant in db.Region(cell.begin_shapes_rec(psdm)).transformed(moves[device]).each():
            implant_box = implant.bbox()
            left = hole.left if implant_box.left - hole.left < rule("nsd.2") else implant_box.left
            right = hole.right if hole.right - implant_box.right < rule("nsd.2") else implant_box.right
            d.box("psdm", left, hole.bottom, right, implant_box.top)

    # MID between the devices and both bodies to the ring; the other ports stay on the device pins
    nets = [route.Net("MID", [placed["mx"]["S"], placed["mr"]["D"]]),
            route.Net("VSS", [placed["mx"]["B"], placed["mr"]["B"], strap])]
    route.route(d, nets, route.obstacles_of(top), outer)

    for device, pin, net in LABELS:
        d.label(Pin(net, "met1", placed[device][pin].box))
    d.label(Pin("VSS", "met1", strap.box))
    return top
