"""MiM integration capacitor: cap_mim_m3_1 units, stacked with cap_mim_m3_2, inside a ring of dummies."""

from dataclasses import dataclass

import klayout.db as db

from .. import layers
from ..geometry import Drawing, Pin
from ..rules import contact_row, nm, rule
from ..variant import Mim, Variant

CELL = "mim_array"
PORTS = ("VPD", "VSS")
M3_1 = "sky130_fd_pr__cap_mim_m3_1"
M3_2 = "sky130_fd_pr__cap_mim_m3_2"

VIA3 = rule("via3.1")
VIA3_PITCH = rule("via3.1") + rule("via3.2")
VIA4 = rule("via4.1")
VIA4_PITCH = rule("via4.1") + rule("via4.2")

# Plates: met3 and met5 on VSS, met4 on VPD. Each capm takes its via3 in one
# column along its left edge, and its cap2m is moved right to clear that column.
SHIFT = rule("capm.4") + VIA3 + rule("cap2m.8")

# The dummies sit on a met4 ring of their own on VSS. Stacked, the VPD plate
# and the ring each enclose their cap2m and keep cap2m.2b apart, so the ring
# stands further off than the pitch. That also keeps each cap2m 1.34 um from
# the other net's met4, which Magic checks as cap2m.11.
RING_GAP_X = SHIFT + rule("cap2m.3") + rule("cap2m.2b")
RING_GAP_Y = 2 * rule("cap2m.3") + rule("cap2m.2b")

# A strip left of the ring ties met3, the ring's met4 and met5 together: a
# column of via4 with a via3 in the middle of each, or via3 alone when
# unstacked. A tie via4 with its met4 enclosure ends at the ring's capm edge,
# clear of the dummies' via3 column.
TIE_STACKED = rule("m5.3") + VIA4 + rule("via4.4")
TIE_PLAIN = rule("via3.5") + VIA3 + rule("capm.5")


@dataclass(frozen=True)
class Plan:
    """Where the units go, in nm: the lower left corner of every capm, ring included."""

    w: int
    l: int
    xs: tuple[int, ...]
    ys: tuple[int, ...]
    stacked: bool

    @property
    def active(self) -> list[tuple[int, int]]:
        return [(x, y) for x in self.xs[1:-1] for y in self.ys[1:-1]]

    def unit_at(self, row: int, column: int) -> db.Box:
        """The capm box of the active unit in a row and column, counted from 0 inside the ring."""
        if not (0 <= row < len(self.ys) - 2 and 0 <= column < len(self.xs) - 2):
            raise ValueError(f"no active unit in row {row}, column {column}")
        x, y = self.xs[column + 1], self.ys[row + 1]
        return db.Box(x, y, x + self.w, y + self.l)

    @property
    def dummies(self) -> list[tuple[int, int]]:
        return [(x, y) for x in self.xs for y in self.ys
                if x in (self.xs[0], self.xs[-1]) or y in (self.ys[0], self.ys[-1])]

    @property
    def overhang(self) -> int:
        """How far a unit's cap2m reaches past the right edge of its capm."""
        return SHIFT if self.stacked else 0

    @property
    def plate(self) -> db.Box:
        """The VPD met4 plate over the active units."""
        box = db.Box(self.xs[1], self.ys[1], self.xs[-2] + self.w, self.ys[-2] + self.l)
        if self.stacked:
            # enclose each cap2m; the via3 column keeps the left edge well inside
            margin = rule("cap2m.3")
            return db.Box(box.left, box.bottom - margin, box.right + SHIFT + margin, box.top + margin)
        return box

    @property
    def outline(self) -> db.Box:
        """Every plate and tie strip: the met3 plate, and the met5 plate when stacked."""
        tie = TIE_STACKED if self.stacked else TIE_PLAIN
        margin = max(rule("capm.3"), rule("cap2m.3"))
        return db.Box(self.xs[0] - tie, self.ys[0] - margin,
                      self.xs[-1] + self.w + self.overhang + margin, self.ys[-1] + self.l + margin)


def plan(mim: Mim) -> Plan:
    w, l = nm(mim.w), nm(mim.l)
    pitch_x = w + rule("capm.2a")
    pitch_y = l + rule("capm.2a")
    gap_x = RING_GAP_X if mim.stacked else rule("capm.2a")
    gap_y = RING_GAP_Y if mim.stacked else rule("capm.2a")
    xs = [0] + [w + gap_x + column * pitch_x for column in range(mim.columns)]
    xs.append(xs[-1] + w + gap_x)
    ys = [0] + [l + gap_y + row * pitch_y for row in range(mim.rows)]
    ys.append(ys[-1] + l + gap_y)
    return Plan(w, l, tuple(xs), tuple(ys), mim.stacked)


def unit(layout: db.Layout, mim: Mim, name: str) -> db.Cell:
    """One unit: capm with its via3 column, and cap2m with its via4 when stacked."""
    w, l = nm(mim.w), nm(mim.l)
    cell = layout.create_cell(name)
    d = Drawing(layout, cell)

    d.box("capm", 0, 0, w, l)
    ys = contact_row(0, l, VIA3, VIA3_PITCH, rule("capm.4"))
    d.cuts("via3", [rule("capm.4")], ys, VIA3)

    if mim.stacked:
        d.box("cap2m", SHIFT, 0, SHIFT + w, l)
        xs = contact_row(SHIFT, w, VIA4, VIA4_PITCH, rule("cap2m.4"))
        ys = contact_row(0, l, VIA4, VIA4_PITCH, rule("cap2m.4"))
        d.cuts("via4", xs, ys, VIA4)
    return cell


def array(layout: db.Layout, mim: Mim, name: str, holes: tuple[tuple[int, int], ...] = ()) -> db.Cell:
    """The array with its ports VPD (met4) and VSS (met3) labelled.

    holes: active units (row, column) left out, each for a via stack from the
    VPD plate down through a hole in the met3 plate (via_stack_hole)."""
    where = plan(mim)
    outline = where.outline
    plate = where.plate
    left_out = [where.unit_at(row, column) for row, column in holes]

    top = layout.create_cell(name)
    d = Drawing(layout, top)
    cell = unit(layout, mim, f"{name}_unit")
    for x, y in where.active + where.dummies:
        if any(box.left == x and box.bottom == y for box in left_out):
            continue
        d.place(cell, db.Trans(x, y))

    # plates
    met3 = db.Region(outline)
    for box in left_out:
        met3 -= db.Region(box)
    top.shapes(layers.index(layout, "met3")).insert(met3)
    d.add("met4", plate)
    ring_hole = plate.enlarged(rule("cap2m.2b")) if mim.stacked else plate.enlarged(rule("capm.2a"))
    ring = db.Region(outline) - db.Region(ring_hole)
    top.shapes(layers.index(layout, "met4")).insert(ring)
    if mim.stacked:
        d.add("met5", outline)

    tie = db.Box(outline.left, outline.bottom, where.xs[0], outline.top)
    _ties(d, tie, mim.stacked)

    vss = Pin("VSS", "met3", tie)
    vpd = Pin("VPD", "met4", plate)
    d.label(vpd)
    d.label(vss)
    return top


def _ties(d: Drawing, strip: db.Box, stacked: bool) -> None:
    """The cuts that join met3, the ring's met4 and met5 down the tie strip."""
    if stacked:
        x = strip.left + rule("m5.3")
        ys = contact_row(strip.bottom, strip.height(), VIA4, VIA4_PITCH, rule("m5.3"))
        d.cuts("via4", [x], ys, VIA4)
        middle = (VIA4 - VIA3) // 2
        d.cuts("via3", [x + middle], [y + middle for y in ys], VIA3)
    else:
        ys = contact_row(strip.bottom, strip.height(), VIA3, VIA3_PITCH, rule("via3.5"))
        d.cuts("via3", [strip.left + rule("via3.5")], ys, VIA3)


def netlist_of(mim: Mim, name: str, holes: tuple[tuple[int, int], ...] = ()) -> str:
    """One m3_1 per active unit, top plate (capm) on VPD, and one m3_2 over it, top plate (cap2m) on VSS."""
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    size = f"W={mim.w:g} L={mim.l:g}"
    for row in range(mim.rows):
        for column in range(mim.columns):
            if (row, column) in holes:
                continue
            tag = f"{row}_{column}"
            lines.append(f"XC1_{tag} VPD VSS {M3_1} {size}")
            if mim.stacked:
                lines.append(f"XC2_{tag} VSS VPD {M3_2} {size}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def draw(layout: db.Layout, variant: Variant, name: str = CELL) -> db.Cell:
    return array(layout, variant.mim, name)


def netlist(variant: Variant, name: str = CELL) -> str:
    return netlist_of(variant.mim, name)


def fit(width: int, height: int, w: float, l: float, stacked: bool) -> Mim | None:
    """The array of most active units, within the loader's ranges, whose outline fits width x height (nm)."""
    best = None
    rows_low, rows_high = Mim.RANGES["rows"]
    columns_low, columns_high = Mim.RANGES["columns"]
    for rows in range(rows_low, rows_high + 1):
        for columns in range(columns_low, columns_high + 1):
            candidate = Mim(w, l, rows, columns, stacked)
            outline = plan(candidate).outline
            if outline.width() > width or outline.height() > height:
                continue
            if best is None or rows * columns > best.rows * best.columns:
                best = candidate
    return best
