import pytest
import yaml

from pallet_pixel import build, variant
from pallet_pixel.cells import delay_cell

CASES = variant.load_cases(build.DELAY_CELL_SIZE_CASES)
TAKEN = [case for case in CASES if case.refused is None]
BASE = yaml.safe_load(build.VARIANT.read_text())


def single(case) -> tuple[str, float | int] | None:
    return case.changes[0] if len(case.changes) == 1 else None


# the list itself


def test_cases_are_ringed():
    ringed = {name for name, _, _ in build.ringed_cells()}
    assert {case.cell for case in TAKEN} <= ringed


# the loader's verdict on each case

@pytest.mark.parametrize("case", TAKEN, ids=lambda case: case.cell)
def test_taken_case_draws_its_sizes(layout, case, gate_sizes):
    chosen = variant.case_variant(case, BASE)
    key, value = single(case)
    _, name, field = key.split(".")
    assert getattr(getattr(chosen.delay_cell, name), field) == value

    sizes = [getattr(chosen.delay_cell, device) for device in delay_cell.GATES]
    expected = sorted((round(size.w * 1000), round(size.l * 1000)) for size in sizes for _ in range(size.nf))
    cell = delay_cell.draw(layout, chosen, case.cell)
    assert cell.name == case.cell
    assert gate_sizes(cell) == expected
