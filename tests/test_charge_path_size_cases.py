import tomllib

import pytest
import yaml

from pallet_pixel import build, variant
from pallet_pixel.cells import charge_path

CASES = variant.load_cases(build.CHARGE_PATH_SIZE_CASES)
TAKEN = [case for case in CASES if case.refused is None]
BASE = yaml.safe_load(build.VARIANT.read_text())


def single(case) -> tuple[str, float | int] | None:
    return case.changes[0] if len(case.changes) == 1 else None


# the list itself


def test_config_signs_off_the_cell_with_its_ports(root):
    with open(root / "signoff" / "pfm_pixel.toml", "rb") as handle:
        config = tomllib.load(handle)
    entry = next(cell for cell in config["cell"] if cell["name"] == "charge_path")
    assert entry["ports"].split() == list(charge_path.PORTS)
    assert entry["parasitics"] == "rc"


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
