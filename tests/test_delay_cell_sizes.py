import re
import tomllib

import pytest
import yaml

from pallet_pixel import build, variant
from pallet_pixel.cells import delay_cell
from pallet_pixel.variant import Device, VariantError

CASES = variant.load_cases(build.DELAY_CELL_SIZE_CASES)
TAKEN = [case for case in CASES if case.refused is None]
REFUSED = [case for case in CASES if case.refused is not None]
BASE = yaml.safe_load(build.VARIANT.read_text())
# one device of each role; m9 and m12 are listed as not covered
COVERED = ("m7", "m8", "m10", "m11", "mc1", "mc2")
RANGED = {f"delay_cell.{name}.{field}": bounds for name in COVERED for field, bounds in Device.RANGES.items()}


def single(case) -> tuple[str, float | int] | None:
    return case.changes[0] if len(case.changes) == 1 else None


# the list itself

def test_every_case_draws_the_delay_cell():
    assert {case.generator for case in CASES} == {"delay_cell"}
    assert all(case.cell.startswith("delay_cell_") for case in CASES)


@pytest.mark.parametrize("key", sorted(RANGED))
def test_each_range_at_both_ends(key):
    taken = {single(case) for case in TAKEN}
    low, high = RANGED[key]
    assert (key, low) in taken
    assert (key, high) in taken


@pytest.mark.parametrize("key", sorted(RANGED))
def test_each_range_refused_past_both_ends(key):
    past = [single(case) for case in REFUSED if single(case) and single(case)[0] == key]
    low, high = RANGED[key]
    assert any(value < low for _, value in past)
    assert any(value > high for _, value in past)


def test_config_lists_every_drawn_case(root):
    with open(root / "signoff" / "pfm_pixel.toml", "rb") as handle:
        config = tomllib.load(handle)
    cells = config["library"]["cells"]
    names = [case.cell for case in TAKEN]
    start = cells.index(names[0])
    assert cells[start:start + len(names)] == names


def test_build_writes_every_drawn_case():
    assert [name for name, _, _ in build.size_cells((build.DELAY_CELL_SIZE_CASES,))] == [case.cell for case in TAKEN]


def test_cases_are_ringed():
    ringed = {name for name, _, _ in build.ringed_cells()}
    assert {case.cell for case in TAKEN} <= ringed


# the loader's verdict on each case

@pytest.mark.parametrize("case", REFUSED, ids=lambda case: case.cell)
def test_refused_case_names_key_and_reason(case):
    key = case.changes[0][0]
    with pytest.raises(VariantError, match=rf"^{re.escape(key)}: .*{re.escape(case.refused)}"):
        variant.case_variant(case, BASE)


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
