
import klayout.db as db
import pytest
import yaml

from pallet_pixel import build, layers, variant
from pallet_pixel.primitives import mim
from pallet_pixel.variant import Mim, VariantError

CASES = variant.load_cases(build.MIM_SIZE_CASES)
TAKEN = [case for case in CASES if case.refused is None]
REFUSED = [case for case in CASES if case.refused is not None]
BASE = yaml.safe_load(build.VARIANT.read_text())


def single(case) -> tuple[str, float | int | bool] | None:
    return case.changes[0] if len(case.changes) == 1 else None


def flat(cell: db.Cell, name: str) -> db.Region:
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*layers.DRAWING[name])))


# the list itself


def test_stacked_both_ways_and_refused_otherwise():
    taken = {single(case) for case in TAKEN}
    assert ("mim.stacked", True) in taken and ("mim.stacked", False) in taken
    assert any(key == "mim.stacked" and not isinstance(value, bool)
               for key, value in (single(case) for case in REFUSED))


# the loader's verdict on each case

@pytest.mark.parametrize("case", TAKEN, ids=lambda case: case.cell)
def test_taken_case_draws_its_sizes(layout, case):
    chosen = variant.case_variant(case, BASE).mim
    key, value = single(case)
    assert getattr(chosen, key.removeprefix("mim.")) == value

    cell = mim.draw(layout, variant.case_variant(case, BASE), case.cell)
    assert cell.name == case.cell
    capm = [polygon.bbox() for polygon in flat(cell, "capm").each()]
    assert len(capm) == (chosen.rows + 2) * (chosen.columns + 2)
    assert {(box.width(), box.height()) for box in capm} == {(round(chosen.w * 1000), round(chosen.l * 1000))}
    assert flat(cell, "cap2m").count() == (len(capm) if chosen.stacked else 0)


# cases with true or false

def test_bool_case_names_its_cell():
    case = variant.Case((("mim.stacked", False),), "low")
    assert case.cell == "mim_stacked_false"
    assert variant.case_variant(case, BASE).mim.stacked is False


def test_bool_on_a_number_key_refused_by_the_loader():
    case = variant.Case((("mim.rows", True),), "past")
    with pytest.raises(VariantError, match=r"^mim\.rows: expected a whole number, got True"):
        variant.case_variant(case, BASE)


def test_case_list_takes_true_and_false_but_not_text(tmp_path):
    path = tmp_path / "cases.yaml"
    path.write_text("- {set: {mim.stacked: false}, source: low}\n")
    assert variant.load_cases(path)[0].changes == (("mim.stacked", False),)
    path.write_text("- {set: {mim.stacked: 'no'}, source: low}\n")
    with pytest.raises(VariantError, match="is not a number or true or false"):
        variant.load_cases(path)


def test_case_of_two_sections_refused(tmp_path):
    path = tmp_path / "cases.yaml"
    path.write_text("- {set: {mim.rows: 2, schmitt.m1.w: 1.0}, source: combined}\n")
    with pytest.raises(VariantError, match="changes the keys of one drawn section only"):
        variant.load_cases(path)
