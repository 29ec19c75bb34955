"""Guard-ring and light-window check on a GDS: python -m pallet_pixel.checks.ring_check.

Every instance of a ringed cell must sit in a closed ring of p+ tap (tap under
psdm, with contacts on each side) whose hole holds all of the cell's
diffusion. Every instance of a window cell must have its light window (the
areaid.diode marker) free of li1, every metal and both MiM plates. Extraction
cannot see a missing ring or a plate over the window, so this is the only
guard for both.
"""

import argparse
import pathlib
import sys
from dataclasses import dataclass

import klayout.db as db

from .. import layers

RING_LAYERS = ("tap", "psdm", "licon", "diff")
WINDOW = "diode"
OPAQUE = ("li1", "met1", "met2", "met3", "met4", "met5", "capm", "cap2m")
SIDES = ("bottom", "top", "left", "right")


class CheckError(Exception):
    """The check cannot run on this input."""


@dataclass(frozen=True)
class Finding:
    kind: str       # ring or window
    cell: str
    where: db.DPoint
    passed: bool
    text: str

    def line(self) -> str:
        verdict = "pass" if self.passed else "FAIL"
        return f"{verdict} {self.kind}: {self.cell} at {_point(self.where)}: {self.text}"


def _point(point) -> str:
    return f"({point.x:.3f}, {point.y:.3f})"


def _um(layout: db.Layout, box: db.Box) -> str:
    return _point(box.center().to_dtype(layout.dbu))


def read(path) -> db.Layout:
    path = pathlib.Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: not a readable layout ({str(error).splitlines()[0]})") from None
    if not list(layout.each_cell()):
        raise CheckError(f"{path}: holds no cell")
    return layout


def layer_index(layout: db.Layout, name: str, required: bool = True) -> int | None:
    number, datatype = layers.DRAWING[name]
    index = layout.find_layer(number, datatype)
    if index is None and required:
        raise CheckError(f"layer {name} ({number}/{datatype}) is not in the layout")
    return index


def flat(layout: db.Layout, name: str, required: bool = True) -> db.Region:
    """The layer flattened over every top cell, merged."""
    index = layer_index(layout, name, required)
    region = db.Region()
    if index is not None:
        for top in layout.top_cells():
            region += db.Region(top.begin_shapes_rec(index))
    return region.merged()


def placements(layout: db.Layout, name: str) -> list[db.ICplxTrans]:
    """Every placement of the named cell, seen from the top cells."""
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"no cell {name} in the layout")
    if cell.is_ghost_cell() or cell.is_empty():
        raise CheckError(f"cell {name} is empty")
    found = []

    def walk(parent: db.Cell, trans: db.ICplxTrans) -> None:
        if parent.cell_index() == cell.cell_index():
            found.append(trans)
            return
        for inst in parent.each_inst():
            for placed in inst.cell_inst.each_cplx_trans():
                walk(inst.cell, trans * placed)

    for top in layout.top_cells():
        walk(top, db.ICplxTrans())
    return found


def own(layout: db.Layout, name: str, layer: str, trans: db.ICplxTrans, required: bool = True) -> db.Region:
    """A layer of one placed cell and its subcells, in top coordinates."""
    index = layer_index(layout, layer, required)
    if index is None:
        return db.Region()
    return db.Region(layout.cell(name).begin_shapes_rec(index)).transformed(trans).merged()


def origin(layout: db.Layout, trans: db.ICplxTrans) -> db.DPoint:
    return db.DPoint(trans.disp.x * layout.dbu, trans.disp.y * layout.dbu)


def holes(polygon: db.Polygon) -> list[db.Polygon]:
    return [db.Polygon(list(polygon.each_point_hole(number))) for number in range(polygon.holes())]


def side_boxes(outer: db.Box, inner: db.Box) -> dict[str, db.Box]:
    return {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": db.Box(outer.left, inner.top, outer.right, outer.top),
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
    }


def gaps(ring: db.Polygon) -> list[db.Box]:
    """Where an open ring's empty inside reaches the edge of its bounding box."""
    hull = ring.bbox()
    empty = db.Region(hull) - db.Region(ring)
    edge = db.Region(hull) - db.Region(hull.enlarged(-1, -1))
    return sorted((piece.bbox() for piece in (empty & edge).each()), key=lambda box: (box.left, box.bottom))


def check_ring(layout: db.Layout, name: str, trans: db.ICplxTrans, ptap: db.Region,
               contacts: db.Region) -> Finding:
    where = origin(layout, trans)
    active = own(layout, name, "diff", trans)
    if active.is_empty():
        return Finding("ring", name, where, False, "the cell has no diffusion to guard")

    too_small = None
    for polygon in ptap.each():
        for hole in holes(polygon):
            inside = db.Region(hole)
            outside = active - inside
            if outside.is_empty():
                bare = [side for side, box in side_boxes(polygon.bbox(), hole.bbox()).items()
                        if (contacts & db.Region(box) & db.Region(polygon)).is_empty()]
                if bare:
                    return Finding("ring", name, where, False,
                                   f"closed ring without contacts on its {', '.join(bare)} side")
                return Finding("ring", name, where, True,
                               f"closed ring centred at {_um(layout, polygon.bbox())} holds the cell's diffusion")
            if not (active & inside).is_empty() and too_small is None:
                too_small = (polygon, outside)

    if too_small is not None:
        polygon, outside = too_small
        return Finding("ring", name, where, False,
                       f"closed ring centred at {_um(layout, polygon.bbox())} is too small, diffusion outside "
                       f"its hole at {_um(layout, outside.bbox())}")

    around = [polygon for polygon in ptap.each() if polygon.bbox().contains(active.bbox().center())
              and polygon.holes() == 0]
    if around:
        ring = max(around, key=lambda polygon: polygon.bbox().area())
        places = ", ".join(_um(layout, box) for box in gaps(ring)) or _um(layout, ring.bbox())
        return Finding("ring", name, where, False, f"ring is open, gap at {places}")
    return Finding("ring", name, where, False, "no p+ tap ring around the cell")


def check_window(layout: db.Layout, name: str, trans: db.ICplxTrans, opaque: dict[str, db.Region]) -> Finding:
    where = origin(layout, trans)
    window = own(layout, name, WINDOW, trans, required=False)
    if window.is_empty():
        return Finding("window", name, where, False, "no light window (areaid.diode) in the cell")
    covered = [f"{layer} at {_um(layout, (region & window).bbox())}"
               for layer, region in opaque.items() if not (region & window).is_empty()]
    if covered:
        return Finding("window", name, where, False, "metal over the light window: " + "; ".join(covered))
    return Finding("window", name, where, True, f"light window centred at {_um(layout, window.bbox())} is free of metal")


def check(path, ringed: list[str], windowed: list[str]) -> list[Finding]:
    """Findings for every placement of each named cell; CheckError when the check cannot run."""
    if not ringed and not windowed:
        raise CheckError("no cell to check")
    layout = read(path)
    findings = []
    if ringed:
        ptap = (flat(layout, "tap") & flat(layout, "psdm")).merged()
        contacts = flat(layout, "licon")
        for name in ringed:
            for trans in placements(layout, name):
                findings.append(check_ring(layout, name, trans, ptap, contacts))
    if windowed:
        layer_index(layout, WINDOW)
        opaque = {layer: flat(layout, layer, required=False) for layer in OPAQUE}
        for name in windowed:
            for trans in placements(layout, name):
                findings.append(check_window(layout, name, trans, opaque))
    return findings


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m pallet_pixel.checks.ring_check")
    parser.add_argument("gds", nargs="?", help="one layout to check")
    parser.add_argument("--ring", action="append", default=[], help="a cell that must sit in a closed ring")
    parser.add_argument("--window", action="append", default=[], help="a cell whose light window must be free of metal")
    parser.add_argument("--built", help="check every ringed cell that build writes into this folder")
    args = parser.parse_args(argv)

    if args.built:
        from .. import build
        jobs = [(pathlib.Path(args.built) / "gds" / f"{name}.gds", ring, window)
                for name, ring, window in build.ringed_cells()]
    elif args.gds:
        jobs = [(pathlib.Path(args.gds), args.ring, args.window)]
    else:
        parser.error("give a GDS file or --built")

    failed = passed = 0
    for path, ringed, windowed in jobs:
        try:
            findings = check(path, ringed, windowed)
        except CheckError as error:
            print(f"FAIL {path}: cannot check: {error}")
            failed += 1
            continue
        for finding in findings:
            print(f"{path.name}: {finding.line()}")
            passed += finding.passed
            failed += not finding.passed
    print(f"ring check: {passed} passed, {failed} failed")
    return 1 if failed or not passed else 0


if __name__ == "__main__":
    sys.exit(main())
