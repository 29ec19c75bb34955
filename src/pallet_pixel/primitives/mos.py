"""Multi-finger MOS primitive: nfet_01v8, nfet_01v8_lvt and pfet_01v8 on klayout.db."""

import functools
from dataclasses import dataclass

import klayout.db as db

from ..geometry import Drawing, Pin, mcon_array, mcon_row
from ..rules import CONTACT, CONTACT_PITCH, SD_WIDTH, WIDE_METAL, contact_row, nm, rule

DEVICES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8")
GATE_CONTACTS = ("bottom", "top", "both")

# model limits of the kit's 1.8 V devices, um
MIN_W = 0.42
MAX_W = 100.0
MIN_L = {"nfet_01v8": 0.15, "nfet_01v8_lvt": 0.15, "pfet_01v8": 0.15}
MAX_L = 20.0


@dataclass(frozen=True)
class Mos:
    """One multi-finger device.

    device: nfet_01v8, nfet_01v8_lvt or pfet_01v8
    w: width of one finger, um
    l: gate length, um
    nf: number of fingers, sharing source and drain diffusion
    dummies: dummy fingers at each end, gate and diffusion tied to the end node
    gate_contact: poly bar with contacts at the bottom, top or both ends
    body_tap: a tap strip on the source side, pin B
    sd_contacts: columns of contacts in each source and drain region
    """

    device: str
    w: float
    l: float
    nf: int = 1
    dummies: int = 0
    gate_contact: str = "bottom"
    body_tap: bool = True
    sd_contacts: int = 1

    def __post_init__(self):
        if self.device not in DEVICES:
            raise ValueError(f"device: {self.device!r} is not one of {', '.join(DEVICES)}")
        if not MIN_W <= self.w <= MAX_W:
            raise ValueError(f"w: {self.w} um is outside {MIN_W} to {MAX_W} um")
        if not MIN_L[self.device] <= self.l <= MAX_L:
            raise ValueError(f"l: {self.l} um is outside {MIN_L[self.device]} to {MAX_L} um")
        for key in ("w", "l"):
            try:
                nm(getattr(self, key))
            except ValueError as error:
                raise ValueError(f"{key}: {error}") from None
        if isinstance(self.nf, bool) or not isinstance(self.nf, int) or self.nf < 1:
            raise ValueError(f"nf: {self.nf} must be a whole number of at least 1")
        if self.dummies < 0:
            raise ValueError(f"dummies: {self.dummies} must not be negative")
        if self.gate_contact not in GATE_CONTACTS:
            raise ValueError(f"gate_contact: {self.gate_contact!r} is not one of {', '.join(GATE_CONTACTS)}")
        if not 1 <= self.sd_contacts <= 8:
            raise ValueError(f"sd_contacts: {self.sd_contacts} is outside 1 to 8")
        if self.dummies and self.gate_contact == "both":
            raise ValueError("dummies: the dummy ties need the end without a gate contact")

    @property
    def polarity(self) -> str:
        return "p" if self.device.startswith("p") else "n"

    @property
    def name(self) -> str:
        def text(value: float) -> str:
            return f"{value:g}".replace(".", "p")

        name = f"{self.device}_w{text(self.w)}_l{text(self.l)}_nf{self.nf}"
        if self.dummies:
            name += f"_d{self.dummies}"
        if self.gate_contact != "bottom":
            name += f"_g{self.gate_contact}"
        if self.sd_contacts != 1:
            name += f"_c{self.sd_contacts}"
        if not self.body_tap:
            name += "_notap"
        return name

    def spice_lines(self, prefix: str, drain: str, gate: str, source: str, body: str) -> list[str]:
        """One kit device per finger, as the extraction sees them."""
        lines = []
        for finger in range(self.nf):
            left, right = (source, drain) if finger % 2 == 0 else (drain, source)
            lines.append(
                f"X{prefix}_{finger} {right} {gate} {left} {body} sky130_fd_pr__{self.device} "
                f"w={self.w:g} l={self.l:g}"
            )
        return lines


def rows(sizes, nfets, pfets, lvt=()) -> dict[str, Mos]:
    """The nfet_01v8 and pfet_01v8 devices of a cell's variant section, by name.

    nfets and pfets are tables whose rows start with the device's name; the
    nfets named in lvt are nfet_01v8_lvt. The pfets have no body tap of their
    own, because the cell's n+ strip ties their well.
    """
    table = {}
    for name, *_ in nfets:
        size = getattr(sizes, name)
        table[name] = Mos("nfet_01v8_lvt" if name in lvt else "nfet_01v8", size.w, size.l, nf=size.nf)
    for name, *_ in pfets:
        size = getattr(sizes, name)
        table[name] = Mos("pfet_01v8", size.w, size.l, nf=size.nf, body_tap=False)
    return table


def draw(layout: db.Layout, mos: Mos) -> tuple[db.Cell, dict[str, Pin]]:
    """Draw the device in its own cell (no labels); returns the cell and its pins D, G, S, B.

    The diffusion runs along x from 0 with fingers along y; source and drain
    buses lie below and above it, the gate pad to the left. A cell of the same
    parameters is drawn once, and its pins are worked out again from the
    parameters, never kept per layout.
    """
    cell_name = mos.name + "_core"
    cell = layout.cell(cell_name)
    if cell is None:
        cell = layout.create_cell(cell_name)
        _draw_cell(layout, cell, mos)
    return cell, pins(mos)


def pins(mos: Mos) -> dict[str, Pin]:
    """The pins of a device drawn with these parameters, in its cell's coordinates."""
    return {net: Pin(pin.net, pin.layer, db.Box(pin.box)) for net, pin in _pins(mos).items()}


@functools.lru_cache(maxsize=None)
def _pins(mos: Mos) -> dict[str, Pin]:
    scratch = db.Layout()
    scratch.dbu = 0.001
    return _draw_cell(scratch, scratch.create_cell(mos.name), mos)


def _draw_cell(layout: db.Layout, cell: db.Cell, mos: Mos) -> dict[str, Pin]:
    pins = _draw(Drawing(layout, cell), mos)
    if mos.gate_contact == "top":
        mirror = db.Trans(db.Trans.M0)
        cell.transform(mirror)
        pins = {net: pin.moved(mirror) for net, pin in pins.items()}
    return pins


def _draw(d: Drawing, mos: Mos) -> dict[str, Pin]:
    width = nm(mos.w)
    length = nm(mos.l)
    fingers = mos.nf + 2 * mos.dummies
    contacts_wide = CONTACT + (mos.sd_contacts - 1) * CONTACT_PITCH
    sd_width = SD_WIDTH - CONTACT + contacts_wide
    pitch = length + sd_width
    diff_x1 = fingers * pitch + sd_width
    p_type = mos.polarity == "p"
    poly_contact_gap = max(rule("licon.9"), rule("licon.14"))

    # column nets: real columns alternate S and D, dummy columns take the end node
    first, last = mos.dummies, mos.dummies + mos.nf
    def column_net(k: int) -> str:
        k = min(max(k, first), last)
        return "S" if (k - first) % 2 == 0 else "D"

    # diffusion, implants, wells
    d.box("diff", 0, 0, diff_x1, width)
    grow = rule("nsd.5a")
    d.box("psdm" if p_type else "nsdm", -grow, -grow, diff_x1 + grow, width + grow)
    if mos.device == "nfet_01v8_lvt":
        grow_lvt = rule("lvtn.4b")
        d.box("lvtn", -grow_lvt, -grow_lvt, diff_x1 + grow_lvt, width + grow_lvt)

    # gate fingers
    end_cap = rule("poly.8")
    bar_y1 = -poly_contact_gap + rule("licon.8a")
    top_bar = mos.gate_contact == "both"
    tie_top = mos.dummies > 0
    for j in range(fingers):
        x0 = sd_width + j * pitch
        dummy = j < first or j >= last
        y0 = bar_y1 if not dummy else -end_cap
        y1 = width + end_cap
        if top_bar or (dummy and tie_top):
            y1 = width - bar_y1
        d.box("poly", x0, y0, x0 + length, y1)

    # source and drain contacts, li1 columns
    licon_ys = contact_row(0, width, CONTACT, CONTACT_PITCH, rule("licon.5c"))
    li_y0 = licon_ys[0] - rule("li.5")
    li_y1 = licon_ys[-1] + CONTACT + rule("li.5")
    li_min = -(-rule("li.6") // rule("li.1"))
    if li_y1 - li_y0 < li_min + 40:
        extra = (li_min + 40 - (li_y1 - li_y0) + 9) // 10 * 5
        li_y0 -= extra
        li_y1 += extra
    columns = []
    for k in range(fingers + 1):
        x0 = k * pitch + (sd_width - contacts_wide) // 2
        licon_xs = [x0 + c * CONTACT_PITCH for c in range(mos.sd_contacts)]
        d.cuts("licon", licon_xs, licon_ys, CONTACT)
        top = li_y1
        if tie_top and (k <= first or k >= last):
            top = width + poly_contact_gap + CONTACT
        d.box("li1", x0, li_y0, x0 + contacts_wide, top)
        columns.append(x0)

    # gate bar at the bottom, and at the top for "both"
    pad_x1 = min(columns[first] - rule("m1.4") - rule("li.3"), -rule("m1.2"))
    mcon_x1 = pad_x1 - rule("m1.5")
    mcon_x0 = mcon_x1 - rule("ct.1")
    li_x0 = mcon_x0 - rule("m1.4")
    gate_x0 = sd_width + first * pitch
    gate_x1 = sd_width + (last - 1) * pitch + length

    def gate_bar(flip: bool) -> tuple[int, int]:
        def y(value: int) -> int:
            return width - value if flip else value
        ly1 = -poly_contact_gap
        ly0 = ly1 - CONTACT
        x0, x1 = _widen(gate_x0, gate_x1, CONTACT + 2 * rule("licon.8"))
        d.box("poly", x0, y(ly0 - rule("licon.8a")), x1, y(ly1 + rule("licon.8a")))
        xs = contact_row(x0, x1 - x0, CONTACT, CONTACT_PITCH, rule("licon.8"))
        for x in xs:
            d.box("licon", x, y(ly0), x + CONTACT, y(ly1))
        npc = rule("licon.npc")
        d.box("npc", xs[0] - npc, y(ly0 - npc), xs[-1] + CONTACT + npc, y(ly1 + npc))
        d.box("li1", li_x0, y(ly0), xs[-1] + CONTACT + rule("li.5"), y(ly1))
        return min(y(ly0), y(ly1)), max(y(ly0), y(ly1))

    bar_lo = gate_bar(False)
    mcon_row(d, mcon_x0, mcon_x1, bar_lo[0])
    pad_margin = rule("m1.5")
    # wide enough in x for a via1 with its two-side enclosure (via.5a)
    pad_x0 = min(mcon_x0 - pad_margin, mcon_x1 + pad_margin - rule("via.1a") - 2 * rule("via.5a"))
    gate_pad = d.box("met1", pad_x0, bar_lo[0] - pad_margin, mcon_x1 + pad_margin, bar_lo[1] + pad_margin)
    if top_bar:
        bar_hi = gate_bar(True)
        d.box("li1", li_x0, bar_lo[0], li_x0 + rule("li.1"), bar_hi[1])

    # dummy ties at the top: poly pad, contacts and li1 across the end columns
    if tie_top:
        ly0 = width + poly_contact_gap
        ly1 = ly0 + CONTACT
        npc = rule("licon.npc")
        sides = [(0, first - 1), (last, fingers - 1)]
        for j0, j1 in sides:
            x0, x1 = _widen(sd_width + j0 * pitch, sd_width + j1 * pitch + length,
                            CONTACT + 2 * rule("licon.8"))
            d.box("poly", x0, ly0 - rule("licon.8a"), x1, ly1 + rule("licon.8a"))
            xs = contact_row(x0, x1 - x0, CONTACT, CONTACT_PITCH, rule("licon.8"))
            for x in xs:
                d.box("licon", x, ly0, x + CONTACT, ly1)
            d.box("npc", xs[0] - npc, ly0 - npc, xs[-1] + CONTACT + npc, ly1 + npc)
            k0, k1 = (0, first) if j0 == 0 else (last, fingers)
            d.box("li1", columns[k0], ly0, columns[k1] + contacts_wide, ly1)

    # met1 stripes on the real columns
    stripe_half = contacts_wide // 2 + rule("m1.4")
    # the buses widen with the finger count but stay under WIDE_METAL
    bus = min(300 + 100 * (mos.nf - 1), WIDE_METAL - 100)
    s_bus_y1 = min(gate_pad.bottom - rule("m1.2"), -poly_contact_gap - CONTACT - 2 * rule("m1.2"))
    spans = {}
    for k in range(first, last + 1):
        spans[k] = mcon_array(d, columns[k], columns[k] + contacts_wide, li_y0, li_y1)
    s_top = max(spans[k][1] for k in spans if column_net(k) == "S") + rule("m1.5")
    d_bot = min((spans[k][0] for k in spans if column_net(k) == "D"), default=0) - rule("m1.5")
    d_bus_y0 = s_top + rule("m1.2")
    if top_bar:
        d_bus_y0 = max(d_bus_y0, width + poly_contact_gap + CONTACT + rule("m1.2"))
    for k in range(first, last + 1):
        cx = columns[k] + contacts_wide // 2
        if column_net(k) == "S":
            d.box("met1", cx - stripe_half, s_bus_y1, cx + stripe_half, s_top)
        else:
            d.box("met1", cx - stripe_half, d_bot, cx + stripe_half, d_bus_y0)
    bus_x0 = columns[first] - rule("m1.4")
    bus_x1 = columns[last] + contacts_wide + rule("m1.4")
    s_bus = d.box("met1", bus_x0, s_bus_y1 - bus, bus_x1, s_bus_y1)
    d_bus = d.box("met1", bus_x0, d_bus_y0, bus_x1, d_bus_y0 + bus)

    pins = {
        "D": Pin("D", "met1", d_bus),
        "G": Pin("G", "met1", gate_pad),
        "S": Pin("S", "met1", s_bus),
    }

    # body tap strip below the source bus
    outline = db.Box(0, 0, diff_x1, width)
    if mos.body_tap:
        strap_y1 = s_bus.bottom - rule("m1.2")
        licon_y1 = strap_y1 - rule("m1.5")
        licon_y0 = licon_y1 - CONTACT
        tap_y0 = licon_y0 - rule("licon.7")
        tap_y1 = licon_y1 + rule("licon.7")
        tap_x0 = min(gate_pad.left, 0)
        tap_x1 = max(diff_x1, bus_x1)
        tap = d.box("tap", tap_x0, tap_y0, tap_x1, tap_y1)
        d.box("nsdm" if p_type else "psdm", tap_x0 - grow, tap_y0 - grow, tap_x1 + grow, tap_y1 + grow)
        xs = contact_row(tap_x0, tap_x1 - tap_x0, CONTACT, CONTACT_PITCH, rule("licon.7"))
        d.cuts("licon", xs, [licon_y0], CONTACT)
        d.box("li1", xs[0] - rule("li.5"), licon_y0, xs[-1] + CONTACT + rule("li.5"), licon_y1)
        m0, m1 = mcon_row(d, xs[0], xs[-1] + CONTACT, licon_y0)
        strap = d.box("met1", m0 - rule("m1.5"), licon_y0 - rule("m1.5"), m1 + rule("m1.5"), strap_y1)
        pins["B"] = Pin("B", "met1", strap)
        outline += tap

    if p_type:
        well = outline.enlarged(rule("difftap.8"), rule("difftap.8"))
        d.add("nwell", well)
    return pins


def _widen(x0: int, x1: int, least: int) -> tuple[int, int]:
    """Grow [x0, x1] about its middle to at least `least`, on the 5 nm grid."""
    if x1 - x0 >= least:
        return x0, x1
    grow = (least - (x1 - x0) + 9) // 10 * 5
    return x0 - grow, x1 + grow
