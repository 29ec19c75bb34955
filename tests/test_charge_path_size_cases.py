import tomllib

import pytest
import yaml

from pallet_pixel import build, variant
from pallet_pixel.cells import charge_path
from pallet_pixel.variant import Device

CASES = variant.load_cases(build.CHARGE_PATH_SIZE_CASES)
TAKEN = [case for case in CASES if case.refused is None]
REFUSED = [case for case in CASES if case.refused is not None]
BASE = yaml.safe_load(build.VARIANT.read_text())
RANGED = {f"charge_path.{device}.{key}": bounds for device in ("mx", "mr") for key, bounds in Device.RANGES.items()}


def single(case) -> tuple[str, float | int] | None:
    return case.changes[0] if len(case.changes) == 1 else None


# the list itself

def test_every_case_draws_the_charge_path():
    assert {case.generator for case in CASES} == {"charge_path"}
    assert all(case.cell.startswith("charge_path_") for case in CASES)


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
    start = cells.index(TAKEN[0].cell)
    assert cells[start:start + len(TAKEN)] == [case.cell for case in TAKEN]


def test_config_signs_off_the_cell_with_its_ports(root):
    with open(root / "signoff" / "pfm_pixel.toml", "rb") as handle:
        config = tomllib.load(handle)
    entry = next(cell for cell in config["cell"] if cell["name"] == "charge_path")
    assert entry["ports"].split() == list(charge_path.PORTS)
    assert entry["parasitics"] == "rc"


def test_build_writes_every_drawn_case():
    assert [name for name, _, _ in build.size_cells((build.CHARGE_PATH_SIZE_CASES,))] == \
        [case.cell for case in TAKEN]


# each taken case, drawn

@pytest.mark.parametrize("case", TAKEN, ids=lambda case: case.cell)
def test_taken_case_draws_its_sizes(layout, case, gate_sizes):
    chosen = variant.case_variant(case, BASE)
    key, value = single(case)
    _, device, field = key.split(".")
    assert getattr(getattr(chosen.charge_path, device), field) == value

    cell = charge_path.draw(layout, chosen, case.cell)
    assert cell.name == case.cell
    sizes = chosen.charge_path
    assert gate_sizes(cell) == sorted((round(size.w * 1000), round(size.l * 1000))
                                      for size in (sizes.mx, sizes.mr) for _ in range(size.nf))
    assert charge_path.netlist(chosen, case.cell).startswith(f".subckt {case.cell} ")
