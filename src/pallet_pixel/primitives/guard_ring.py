"""p+ tap guard ring around a box: tap, psdm, licon, li1 and an optional met1 strap."""

from dataclasses import dataclass

import klayout.db as db

from .. import layers
from ..geometry import Drawing, Pin
from ..rules import CONTACT, CONTACT_PITCH, MCON_PITCH, contact_row, floor_grid, nm, rule


@dataclass(frozen=True)
class GuardRing:
    """Ring of tap of `width` um drawn `spacing` um outside an inner box."""

    width: float = 0.41
    spacing: float = 0.5
    strap: bool = True

    def __post_init__(self):
        least = CONTACT + 2 * rule("licon.7")
        if nm(self.width) < least:
            raise ValueError(f"width: {self.width} um is below {least / 1000} um (licon.1 + 2 * licon.7)")
        if nm(self.spacing) < rule("difftap.3"):
            raise ValueError(f"spacing: {self.spacing} um is below difftap.3")


def sides(outer: db.Box, inner: db.Box) -> list[db.Box]:
    """The four pieces of a ring: bottom and top across the full width, left and right between them."""
    return [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]


def implant_hole(box: db.Box, ring: GuardRing) -> db.Box:
    """The hole of the ring's psdm, which encloses the tap on its inner side too."""
    inner = box.enlarged(nm(ring.spacing), nm(ring.spacing))
    return inner.enlarged(-rule("nsd.5a"), -rule("nsd.5a"))


def draw(d: Drawing, box: db.Box, ring: GuardRing, net: str = "VSS") -> tuple[db.Box, Pin | None]:
    """Draw the ring around `box` (nm); returns the outer box and the met1 strap pin."""
    width = nm(ring.width)
    inner = box.enlarged(nm(ring.spacing), nm(ring.spacing))
    outer = inner.enlarged(width, width)

    for piece in sides(outer, inner):
        d.add("tap", piece)
    implant = db.Region(outer.enlarged(rule("nsd.5a"), rule("nsd.5a"))) - db.Region(implant_hole(box, ring))
    d.cell.shapes(layers.index(d.layout, "psdm")).insert(implant)

    # Contact rows along the centre line of each side. The corner squares stay
    # empty: li1 and met1 are one cut wide there, so a corner cut would have two
    # adjacent sides without enclosure (li.5, m1.5).
    margin = floor_grid((width - CONTACT) // 2)
    centre = inner.enlarged(margin, margin)
    line = centre.enlarged(CONTACT, CONTACT)
    _side_cuts(d, "licon", centre, CONTACT, CONTACT_PITCH, rule("licon.2"))
    for piece in sides(line, centre):
        d.add("li1", piece)

    strap = None
    if ring.strap:
        _side_cuts(d, "mcon", centre, rule("ct.1"), MCON_PITCH, rule("ct.2"))
        metal_outer = line.enlarged(rule("m1.4"), rule("m1.4"))
        metal_inner = centre.enlarged(-rule("m1.4"), -rule("m1.4"))
        for piece in sides(metal_outer, metal_inner):
            d.add("met1", piece)
        bottom = db.Box(metal_outer.left, metal_outer.bottom, metal_outer.right, metal_inner.bottom)
        strap = Pin(net, "met1", bottom)
    return outer, strap


def _side_cuts(d: Drawing, layer: str, centre: db.Box, size: int, pitch: int, space: int) -> None:
    """Cuts of `size` just outside `centre` on its four sides, clear of the corner squares.

    The bottom and top rows fill the width of `centre`; the left and right
    columns keep `space` from the ends of those rows.
    """
    xs = contact_row(centre.left, centre.width(), size, pitch, 0)
    d.cuts(layer, xs, [centre.bottom - size, centre.top], size)
    ys = contact_row(centre.bottom + space, centre.height() - 2 * space, size, pitch, 0)
    d.cuts(layer, [centre.left - size, centre.right], ys, size)


def n_tap_strip(d: Drawing, x0: int, x1: int, y0: int) -> tuple[db.Box, db.Box]:
    """An n+ tap strip from x0 to x1 with its bottom at y0, for a pfet row's well, and its met1
    strap; returns the tap and the strap."""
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
