import pytest
import yaml

from pallet_pixel import build, variant

PIXEL_CELLS = ["schmitt", "photodiode", "delay_cell", "charge_path", "mim_array"]


def write(folder, stem: str, name: str) -> None:
    data = variant.read_yaml(build.VARIANT)
    data["name"] = name
    (folder / f"{stem}.yaml").write_text(yaml.safe_dump(data))


@pytest.mark.parametrize("name", sorted(build.pixel_attempts()))
def test_each_committed_attempt_loads_under_its_own_name(name):
    assert build.attempt_variant(name).name == f"attempts/{name}"
    assert [cell for cell, _, _ in build.set_cells(name)] == PIXEL_CELLS
    assert list(build.set_benches(name)) == ["delay.sp", "loop.sp"]


def test_attempt_named_after_another_file_is_refused(tmp_path):
    write(tmp_path, "headroom_1v6_9", "attempts/headroom_1v6_8")
    with pytest.raises(variant.VariantError, match="expected 'attempts/headroom_1v6_9'"):
        build.attempt_variant("headroom_1v6_9", tmp_path)


def test_unknown_attempt_is_refused(tmp_path):
    write(tmp_path, "headroom_1v6_9", "attempts/headroom_1v6_9")
    assert build.attempt_variant("headroom_1v6_9", tmp_path).name == "attempts/headroom_1v6_9"
    with pytest.raises(variant.VariantError, match="no attempt headroom_1v6_8"):
        build.attempt_variant("headroom_1v6_8", tmp_path)


def test_loop_deck_names_the_attempt_file():
    name = sorted(build.pixel_attempts())[0]
    deck = build.set_benches(name)["loop.sp"]()
    assert f"from variants/attempts/{name}.yaml;" in deck.splitlines()[1]
