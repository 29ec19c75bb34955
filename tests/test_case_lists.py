"""The size-case lists of the drawn sections: what each list holds, and where it is drawn and signed off."""

import tomllib

import pytest

from pallet_pixel import build, variant
from pallet_pixel.variant import Device, Mim, Photodiode

DELAY_DEVICES = ("m7", "m8", "m9", "m10", "m11", "m12", "mc1", "mc2")

LISTS = {
    "photodiode": (build.PHOTODIODE_SIZE_CASES,
                   {f"photodiode.{key}": bounds for key, bounds in Photodiode.RANGES.items()}),
    "mim": (build.MIM_SIZE_CASES, {f"mim.{key}": bounds for key, bounds in Mim.RANGES.items()}),
    "charge_path": (build.CHARGE_PATH_SIZE_CASES,
                    {f"charge_path.{name}.{key}": bounds for name in ("mx", "mr")
                     for key, bounds in Device.RANGES.items()}),
    "delay_cell": (build.DELAY_CELL_SIZE_CASES,
                   {f"delay_cell.{name}.{key}": bounds for name in DELAY_DEVICES
                    for key, bounds in Device.RANGES.items()}),
}
RANGED = [(generator, key) for generator, (_, keys) in LISTS.items() for key in sorted(keys)]


def cases(generator: str) -> tuple[list, list]:
    listed = variant.load_cases(LISTS[generator][0])
    return ([case for case in listed if case.refused is None],
            [case for case in listed if case.refused is not None])


def single(case):
    return case.changes[0] if len(case.changes) == 1 else None


@pytest.mark.parametrize("generator", LISTS)
def test_every_case_draws_its_section(generator):
    taken, refused = cases(generator)
    assert {case.generator for case in taken + refused} == {generator}
    assert all(case.cell.startswith(generator + "_") for case in taken + refused)


@pytest.mark.parametrize("generator, key", RANGED)
def test_each_range_at_both_ends(generator, key):
    taken, _ = cases(generator)
    low, high = LISTS[generator][1][key]
    found = {single(case) for case in taken}
    assert (key, low) in found
    assert (key, high) in found


@pytest.mark.parametrize("generator, key", RANGED)
def test_each_range_refused_past_both_ends(generator, key):
    _, refused = cases(generator)
    low, high = LISTS[generator][1][key]
    past = [single(case) for case in refused if single(case) and single(case)[0] == key]
    assert any(value < low for _, value in past)
    assert any(value > high for _, value in past)


@pytest.mark.parametrize("generator", LISTS)
def test_config_lists_every_drawn_case(root, generator):
    with open(root / "signoff" / "pfm_pixel.toml", "rb") as handle:
        library = tomllib.load(handle)["library"]
    taken, _ = cases(generator)
    assert [cell for cell in library["cells"] if cell.startswith(generator + "_")] == [case.cell for case in taken]
    assert library["parasitics"] == "c"


@pytest.mark.parametrize("generator", LISTS)
def test_build_writes_every_drawn_case(generator):
    taken, _ = cases(generator)
    assert [name for name, _, _ in build.size_cells((LISTS[generator][0],))] == [case.cell for case in taken]
