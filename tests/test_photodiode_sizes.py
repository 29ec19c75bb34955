import tomllib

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
KEYS = {f"photodiode.{name}": bounds for name, bounds in variant.Photodiode.RANGES.items()}


def single(case) -> tuple[str, float] | None:
    return case.changes[0] if len(case.changes) == 1 else None


def segments(cell: db.Cell) -> list[db.Box]:
    def merged(name: str) -> db.Region:
        return db.Region(cell.begin_shapes_rec(layers.index(cell.layout(), name))).merged()

    found = (merged("diff") & merged("diode")).each()
    return sorted((polygon.bbox() for polygon in found), key=lambda box: box.left)


# the list itself

@pytest.mark.parametrize("key", sorted(KEYS))
def test_each_range_at_both_ends(key):
    taken = {single(case) for case in TAKEN}
    low, high = KEYS[key]
    assert (key, low) in taken
    assert (key, high) in taken


@pytest.mark.parametrize("key", sorted(KEYS))
def test_each_range_refused_past_both_ends(key):
    low, high = KEYS[key]
    past = [single(case) for case in REFUSED if single(case) and single(case)[0] == key]
    assert any(value < low for _, value in past)
    assert any(value > high for _, value in past)


def test_small_pitch_for_width_refused_case():
    assert any(case.source == "combined" and "difftap.3" in case.refused for case in REFUSED)


def test_every_case_draws_the_photodiode():
    assert {case.generator for case in CASES} == {"photodiode"}
    assert all(case.cell.startswith("photodiode_") for case in CASES)


def test_config_lists_every_drawn_case(root):
    with open(root / "signoff" / "pfm_pixel.toml", "rb") as handle:
        cells = tomllib.load(handle)["library"]["cells"]
    assert [cell for cell in cells if cell.startswith("photodiode_")] == [case.cell for case in TAKEN]


def test_build_writes_every_drawn_case():
    written = [name for name, _, _ in build.size_cells(paths=(build.PHOTODIODE_SIZE_CASES,))]
    assert written == [case.cell for case in TAKEN]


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
