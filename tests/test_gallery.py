import tomllib

import pytest

from pallet_pixel import gallery, layers
from pallet_pixel.checks import mim_check
from pallet_pixel.primitives.mos import Mos

MOS_NAMES = [device.name for device in gallery.GALLERY_MOS]
MIM_NAMES = [gallery.mim_name(array) for array in gallery.GALLERY_MIM]
NAMES = MOS_NAMES + MIM_NAMES


def signed_off_cells(path) -> list[str]:
    with open(path, "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def sizes(device: str) -> set[tuple[float, float, int]]:
    return {(item.w, item.l, item.nf) for item in gallery.GALLERY_MOS if item.device == device}


def test_signoff_list_is_gallery(root):
    assert signed_off_cells(root / "signoff" / "primitives.toml") == NAMES


@pytest.mark.parametrize("case", ["dropped_cell.toml", "swapped_cells.toml"])
def test_changed_list_differs(cases, case):
    assert signed_off_cells(cases / "gallery" / case) != NAMES


def test_garbled_list_refused(cases):
    with pytest.raises(tomllib.TOMLDecodeError):
        signed_off_cells(cases / "gallery" / "garbled.toml")


def test_missing_list_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        signed_off_cells(tmp_path / "primitives.toml")


def test_names_unique():
    assert len(set(NAMES)) == len(NAMES)


@pytest.mark.parametrize("name, device", [
    ("m1", "nfet_01v8"), ("m2", "nfet_01v8"), ("m3", "nfet_01v8"),
    ("m4", "pfet_01v8"), ("m5", "pfet_01v8"), ("m6", "pfet_01v8"),
])
def test_schmitt_size_in_gallery(base_variant, name, device):
    size = getattr(base_variant.schmitt, name)
    assert (size.w, size.l, size.nf) in sizes(device)


@pytest.mark.parametrize("device, least", [("nfet_01v8", 5), ("pfet_01v8", 5), ("nfet_01v8_lvt", 3)])
def test_sizes_per_device(device, least):
    drawn = sizes(device)
    assert len(drawn) >= least
    assert (0.42, 0.15, 1) in drawn
    assert any(l >= 4 for _, l, _ in drawn)


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_many_fingers(device):
    assert any(nf >= 8 for _, _, nf in sizes(device))


def test_mos_drive_prints_figures():
    deck = gallery.mos_drive_deck().splitlines()
    for figure in ("nfet_err_pct", "nfet_lvt_err_pct", "pfet_err_pct"):
        assert f"print {figure}" in deck

    # one drawn cell per gallery size
    for name in MOS_NAMES:
        assert sum(line.startswith("x") and line.endswith(f" {name}") for line in deck) == 1


def label_texts(cell) -> set[str]:
    found = set()
    for layer, datatype in layers.LABEL.values():
        shapes = cell.begin_shapes_rec(cell.layout().layer(layer, datatype))
        while not shapes.at_end():
            found.add(shapes.shape().text_string)
            shapes.next()
    return found


@pytest.mark.parametrize("device, expected", [
    (Mos("nfet_01v8", 1.0, 0.8, body_tap=False), {"D", "G", "S"}),
    (Mos("pfet_01v8", 2.0, 0.15, nf=3, body_tap=False), {"D", "G", "S"}),
    (Mos("nfet_01v8", 1.0, 0.8), {"D", "G", "S", "B"}),
])
def test_cell_labels_only_its_pins(layout, device, expected):
    assert label_texts(gallery.mos_cell(layout, device)) == expected
    first = gallery.mos_netlist(device).splitlines()[0].split()
    assert set(first[2:]) == expected


# MiM arrays

def test_mim_names_unique_and_apart_from_size_cases():
    assert len(set(MIM_NAMES)) == len(MIM_NAMES)
    assert all(name.startswith("mim_w") for name in MIM_NAMES)


def test_base_array_in_gallery(base_variant):
    assert base_variant.mim in gallery.GALLERY_MIM


def test_gallery_holds_stacked_and_unstacked():
    assert {array.stacked for array in gallery.GALLERY_MIM} == {True, False}


def test_mim_cap_deck_prints_each_array():
    deck = gallery.mim_cap_deck().splitlines()
    assert deck[0].startswith("mim_cap: ")
    assert "set num_threads=1" in deck
    for array in gallery.GALLERY_MIM:
        name = gallery.mim_name(array)
        assert sum(line.startswith("x") and line.endswith(f" 0 {name}") for line in deck) == 1
        assert f"print {gallery.mim_figure(array)}" in deck


def test_mim_rows_read_the_figures_of_their_arrays(root):
    with open(root / "signoff" / "primitives.toml", "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    assert set(mim_check.ROWS) <= set(rows)
    for name, array in mim_check.ROWS.items():
        assert rows[name]["figure"] == f"mim_cap.{gallery.mim_figure(array)}"
        assert rows[name]["unit"] == "pF"
    assert sorted(map(gallery.mim_name, mim_check.ROWS.values())) == sorted(MIM_NAMES)


def test_pixel_array_row_holds_the_budget(root, base_variant):
    with open(root / "signoff" / "primitives.toml", "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    row = rows["mim_c_pixel_array"]
    assert row["figure"] == f"mim_cap.{gallery.mim_figure(base_variant.mim)}"
    assert (row["min"], row["max"]) == (5, 7)
    assert not row.get("stretch", False)
