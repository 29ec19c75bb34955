"""Interdigitated n+ finger photodiode (pw2nd segments) in the p substrate, inside its own p+ ring."""

import klayout.db as db

from . import guard_ring
from ..geometry import Drawing, Pin
from ..rules import CONTACT, CONTACT_PITCH, MCON_PITCH, contact_row, nm, rule, snap
from ..variant import Photodiode, Variant

CELL = "photodiode"
PORTS = ("VPD", "VSS")
DEVICE = "sky130_fd_pr__diode_pw2nd_05v5"

# the head reaches this far past the window: a contact with its end enclosure on both sides
HEAD = CONTACT + 2 * rule("licon.5c")


def cell_name(sizes: Photodiode, ring: guard_ring.GuardRing) -> str:
    def text(value: float) -> str:
        return f"{value:g}".replace(".", "p")

    return (f"photodiode_f{sizes.fingers}_w{text(sizes.finger_width)}_l{text(sizes.finger_length)}"
            f"_p{text(sizes.pitch)}_ring{text(ring.width)}_{text(ring.spacing)}")


def segment(sizes: Photodiode) -> tuple[float, float]:
    """Area (um2) and perimeter (um) of one finger's diode."""
    width = nm(sizes.finger_width)
    length = nm(sizes.finger_length)
    return width * length / 1e6, 2 * (width + length) / 1e3


def spice(sizes: Photodiode, name: str) -> str:
    area, perimeter = segment(sizes)
    # Magic takes area and perimeter over the n+ under the marker, so the edge
    # where a finger runs on into its head counts as perimeter too.
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for finger in range(sizes.fingers):
        lines.append(f"XD{finger} VSS VPD {DEVICE} area={area:.9g} perim={perimeter:.9g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def netlist(variant: Variant, name: str = CELL) -> str:
    """One diode per finger, anode on VSS, area in um2 and perimeter in um as Magic writes them."""
    return spice(variant.photodiode, name)


def draw(layout: db.Layout, variant: Variant, name: str = CELL) -> db.Cell:
    ring = guard_ring.GuardRing(variant.guard_ring.width, variant.guard_ring.spacing)
    return cell(layout, variant.photodiode, ring, name)


def cell(layout: db.Layout, sizes: Photodiode, ring: guard_ring.GuardRing, name: str) -> db.Cell:
    """The photodiode inside its ring; VPD on the met1 strap over the heads, VSS on the ring strap."""
    width = nm(sizes.finger_width)
    length = nm(sizes.finger_length)
    pitch = nm(sizes.pitch)
    if pitch - width < rule("difftap.3"):
        raise ValueError(f"pitch: {sizes.pitch} um leaves less than difftap.3 between fingers")
    window = db.Box(0, 0, (sizes.fingers - 1) * pitch + width, length)
    licon_y = length + rule("licon.5c")
    metal_y0 = licon_y - rule("m1.4")
    metal_y1 = licon_y + rule("ct.1") + rule("m1.4")

    top = layout.create_cell(name)
    d = Drawing(layout, top)

    # Fingers, implant and window. The diode marker is also the light window,
    # which no metal may cross, so it stops at the heads and the contacts and
    # straps sit on the n+ beyond it.
    licon_xs = []
    for finger in range(sizes.fingers):
        x0 = finger * pitch
        d.box("diff", x0, 0, x0 + width, length + HEAD)
        licon_xs += contact_row(x0, width, CONTACT, CONTACT_PITCH, rule("licon.5a"))
    d.cuts("licon", licon_xs, [licon_y], CONTACT)
    grow = rule("nsd.5a")
    d.box("nsdm", -grow, -grow, window.right + grow, length + HEAD + grow)
    d.add("diode", window)

    # li1 and met1 straps across the heads, long enough for their area rules
    li_x0, li_x1 = _least(licon_xs[0] - rule("li.5"), licon_xs[-1] + CONTACT + rule("li.5"),
                          -(-rule("li.6") // CONTACT))
    d.box("li1", li_x0, licon_y, li_x1, licon_y + CONTACT)
    mcon_xs = contact_row(li_x0, li_x1 - li_x0, rule("ct.1"), MCON_PITCH, 0)
    d.cuts("mcon", mcon_xs, [licon_y], rule("ct.1"))
    m1_x0, m1_x1 = _least(mcon_xs[0] - rule("m1.5"), mcon_xs[-1] + rule("ct.1") + rule("m1.5"),
                          -(-rule("m1.6") // (metal_y1 - metal_y0)))
    strap = d.box("met1", m1_x0, metal_y0, m1_x1, metal_y1)

    _, ring_strap = guard_ring.draw(d, top.bbox(), ring)

    d.label(Pin("VPD", "met1", strap))
    d.label(Pin("VSS", "met1", ring_strap.box))
    return top


def _least(x0: int, x1: int, span: int) -> tuple[int, int]:
    """Grow [x0, x1] about its middle to at least `span`, on the grid."""
    if x1 - x0 >= span:
        return x0, x1
    grow = snap(-(-(span - (x1 - x0)) // 2))
    return x0 - grow, x1 + grow
