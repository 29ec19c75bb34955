"""Drawing helpers shared by the generators: boxes on named layers, cut rows and pins."""

from dataclasses import dataclass

import klayout.db as db

from . import layers
from .rules import contact_row, rule


@dataclass(frozen=True)
class Pin:
    net: str
    layer: str
    box: db.Box

    def moved(self, trans: db.Trans) -> "Pin":
        return Pin(self.net, self.layer, self.box.transformed(trans))


class Drawing:
    """A cell being drawn: boxes by layer name, in nm."""

    def __init__(self, layout: db.Layout, cell: db.Cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> db.Box:
        box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(layers.index(self.layout, layer)).insert(box)
        return box

    def add(self, layer: str, box: db.Box) -> db.Box:
        self.cell.shapes(layers.index(self.layout, layer)).insert(box)
        return box

    def cuts(self, layer: str, xs: list[int], ys: list[int], size: int) -> None:
        shapes = self.cell.shapes(layers.index(self.layout, layer))
        for x in xs:
            for y in ys:
                shapes.insert(db.Box(x, y, x + size, y + size))

    def place(self, child: db.Cell, trans: db.Trans) -> db.CellInstArray:
        return self.cell.insert(db.CellInstArray(child.cell_index(), trans))

    def label(self, pin: Pin) -> None:
        """Pin shape and text for a port of the top cell."""
        self.add(pin.layer + ".pin", pin.box)
        text = db.Text(pin.net, db.Trans(pin.box.center().x, pin.box.center().y))
        self.cell.shapes(layers.index(self.layout, pin.layer + ".label")).insert(text)


def mcon_array(drawing: Drawing, x0: int, x1: int, y0: int, y1: int) -> tuple[int, int]:
    """mcons over an li1 box; returns the y span of the cuts."""
    size = rule("ct.1")
    pitch = size + rule("ct.2")
    xs = contact_row(x0, x1 - x0, size, pitch, 0)
    ys = contact_row(y0, y1 - y0, size, pitch, 0)
    drawing.cuts("mcon", xs, ys, size)
    return ys[0], ys[-1] + size


def mcon_row(drawing: Drawing, x0: int, x1: int, y0: int) -> tuple[int, int]:
    size = rule("ct.1")
    xs = contact_row(x0, x1 - x0, size, size + rule("ct.2"), 0)
    drawing.cuts("mcon", xs, [y0], size)
    return xs[0], xs[-1] + size


def via_row(drawing: Drawing, x0: int, x1: int, y0: int) -> tuple[int, int]:
    size = rule("via.1a")
    xs = contact_row(x0, x1 - x0, size, size + rule("via.2"), 0)
    drawing.cuts("via", xs, [y0], size)
    return xs[0], xs[-1] + size


def via_column(drawing: Drawing, x0: int, y0: int, y1: int) -> tuple[int, int]:
    size = rule("via.1a")
    ys = contact_row(y0, y1 - y0, size, size + rule("via.2"), 0)
    drawing.cuts("via", [x0], ys, size)
    return ys[0], ys[-1] + size
