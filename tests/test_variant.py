import dataclasses
import re
import pathlib

import pytest
import yaml

from pallet_pixel import variant
from pallet_pixel.variant import VariantError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "variants"
LIMITS = yaml.safe_load((CASES / "limits.yaml").read_text())


def test_base_loads(base_variant):
    assert isinstance(base_variant, variant.Variant)
    assert (base_variant.name, base_variant.kit, base_variant.vdd) == ("base", "sky130", 1.8)
    assert base_variant.schmitt.m1 == variant.Device(8.0, 0.5, 1)
    assert base_variant.schmitt.m2 == variant.Device(8.0, 0.5, 1)
    assert base_variant.schmitt.m3 == variant.Device(7.2, 1.5, 1)
    assert base_variant.schmitt.m4 == variant.Device(0.42, 2.0, 1)
    assert base_variant.schmitt.m5 == variant.Device(6.0, 0.5, 1)
    assert base_variant.schmitt.m6 == variant.Device(3.0, 0.5, 1)
    assert base_variant.charge_path.mx == variant.Device(8.0, 0.5, 2)
    assert base_variant.charge_path.mr == variant.Device(5.3, 1.2, 1)
    assert (base_variant.delay_cell.m7, base_variant.delay_cell.m8) == \
        (variant.Device(0.42, 2.0, 1), variant.Device(1.0, 0.5, 1))
    assert base_variant.guard_ring == variant.GuardRing(0.41, 0.5)
    assert base_variant.mim == variant.Mim(4.2, 4.2, rows=7, columns=10, stacked=True)


def test_base_is_frozen(base_variant):
    with pytest.raises(dataclasses.FrozenInstanceError):
        base_variant.vdd = 1.6
    with pytest.raises(dataclasses.FrozenInstanceError):
        base_variant.schmitt.m3.w = 2.0
    with pytest.raises(dataclasses.FrozenInstanceError):
        base_variant.guard_ring.spacing = 1.0


@pytest.mark.parametrize("case, key", [
    ("unknown_key.yaml", "schmitt.m2.mult"),
    ("missing_key.yaml", "guard_ring.spacing"),
    ("missing_device.yaml", "schmitt.m5"),
    ("negative_width.yaml", "schmitt.m4.w"),
    ("fractional_fingers.yaml", "schmitt.m1.nf"),
    ("vdd_high.yaml", "vdd"),
    ("wrong_kit.yaml", "kit"),
    ("narrow_m3.yaml", "schmitt.m3.w"),
    ("narrow_m6.yaml", "schmitt.m6.w"),
    ("empty.yaml", "variant"),
])
def test_bad_variant_names_key(case, key):
    with pytest.raises(VariantError, match=rf"^{key}: "):
        variant.load(CASES / case)


def test_off_grid_width_names_key():
    with pytest.raises(VariantError, match=r"^schmitt\.m1\.w: "):
        variant.load(CASES / "off_grid.yaml")


def test_wrong_kit_names_kit():
    with pytest.raises(VariantError, match="'nokit'"):
        variant.load(CASES / "wrong_kit.yaml")


def test_garbled_file_names_file():
    with pytest.raises(VariantError, match="garbled.yaml: not YAML"):
        variant.load(CASES / "garbled.yaml")


def test_missing_file_names_file(tmp_path):
    path = tmp_path / "absent.yaml"
    with pytest.raises(VariantError, match="absent.yaml"):
        variant.load(path)


# range limits

def _key_value(loaded, key):
    for part in key.split("."):
        loaded = getattr(loaded, part)
    return loaded


def test_limits_cover_every_range():
    kinds = (variant.Variant, variant.Device, variant.Photodiode, variant.GuardRing, variant.Mim)
    expected = {(name, bound) for kind in kinds for name, bounds in kind.RANGES.items() for bound in bounds}
    covered = {(case["key"].split(".")[-1], case["inside"]) for case in LIMITS}
    assert covered == expected


@pytest.mark.parametrize("case", LIMITS, ids=lambda case: f"{case['key']}={case['inside']}")
def test_limit_inside_loads(variant_with, case):
    loaded = variant.load(variant_with(case["key"], case["inside"]))
    assert _key_value(loaded, case["key"]) == case["inside"]


@pytest.mark.parametrize("case", LIMITS, ids=lambda case: f"{case['key']}={case['past']}")
def test_limit_past_refused(variant_with, case):
    with pytest.raises(VariantError, match=rf"^{re.escape(case['key'])}: {case['past']} is outside"):
        variant.load(variant_with(case["key"], case["past"]))
