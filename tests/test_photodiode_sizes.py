
import klayout.db as db
import pytest
import yaml

from pallet_pixel import build, layers, variant
from pallet_pixel.primitives import photodiode
from pallet_pixel.rules import nm

CASES = variant.load_cases(build.PHOTODIODE_SIZE_CASES)
TAKEN = [case for case in CASES if case.refused is None]
REFUSED = [case for case in CASES if case.refused is not None]
BASE = yaml.safe_load(build.VARIANT.read_text())


def segments(cell: db.Cell) -> list[db.Box]:
    def merged(name: str) -> db.Region:
        return db.Region(cell.begin_shapes_rec(layers.index(cell.layout(), name))).merged()

    found = (merged("diff") & merged("diode")).each()
    return sorted((polygon.bbox() for polygon in found), key=lambda box: box.left)


# the list itself


def test_small_pitch_for_width_refused_case():
    assert any(case.source == "combined" and "difftap.3" in case.refused for case in REFUSED)


# the loader's verdict on each case

@pytest.mark.parametrize("case", TAKEN, ids=lambda case: case.cell)
def test_taken_case_draws_its_sizes(layout, case):
    chosen = variant.case_variant(case, BASE)
    for key, value in case.changes:
        assert getattr(chosen.photodiode, key.split(".")[-1]) == value
    sizes = chosen.photodiode
    cell = photodiode.draw(layout, chosen, case.cell)
    assert cell.name == case.cell
    boxes = segments(cell)
    assert len(boxes) == sizes.fingers
    assert {(box.width(), box.height()) for box in boxes} == {(nm(sizes.finger_width), nm(sizes.finger_length))}
    assert {right.left - left.left for left, right in zip(boxes, boxes[1:])} == (
        {nm(sizes.pitch)} if sizes.fingers > 1 else set())
    assert photodiode.netlist(chosen, case.cell).count(photodiode.DEVICE) == sizes.fingers
