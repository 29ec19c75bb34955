import subprocess
import tomllib

import klayout.db as db
import pytest

from pallet_pixel import build, gallery, layers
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
    ("m1", "nfet_01v8_lvt"), ("m2", "nfet_01v8_lvt"), ("m3", "nfet_01v8"),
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


# drive-row attempts

def swept(device: str, w: str, nf: int, counts: range, gate: str = "") -> list[str]:
    return [f"{device}_w{w}_l0p15_nf{nf}{gate}" + (f"_c{count}" if count > 1 else "") for count in counts]


# the contact-column sweep as its record lists it
SWEPT_NAMES = (swept("nfet_01v8", "0p42", 1, range(1, 5)) + swept("nfet_01v8", "1", 2, range(1, 5))
               + swept("nfet_01v8", "2", 1, range(1, 7)) + swept("nfet_01v8", "2", 8, range(1, 7), "_gboth")
               + swept("pfet_01v8", "0p42", 1, range(1, 5)) + swept("pfet_01v8", "1", 2, range(1, 5))
               + swept("pfet_01v8", "2", 8, range(1, 5), "_gboth"))
LVT_NAMES = ["nfet_01v8_lvt_w0p42_l0p15_nf1_c4", "nfet_01v8_lvt_w2_l0p5_nf2_gtop_c3", "nfet_01v8_lvt_w1_l4_nf1_d1"]
# the signoff cell list of commit d47432d
FIRST_NAMES = [
    "nfet_01v8_w0p42_l0p15_nf1_c4", "nfet_01v8_w1_l0p15_nf2_c4", "nfet_01v8_w2_l0p5_nf4_d1_c3", "nfet_01v8_w1_l4_nf1",
    "nfet_01v8_w2_l0p15_nf8_gboth_c6", *LVT_NAMES, "pfet_01v8_w0p42_l0p15_nf1_c6", "pfet_01v8_w1_l0p15_nf2_c6",
    "pfet_01v8_w2_l0p5_nf4_d1_c4", "pfet_01v8_w1_l4_nf1", "pfet_01v8_w2_l0p15_nf8_gboth_c8",
]
ATTEMPT_NAMES = {"drive_sweep": SWEPT_NAMES + LVT_NAMES, "drive_first": FIRST_NAMES}


def test_sweep_is_its_record():
    assert len(SWEPT_NAMES) == 32
    assert [device.name for device in gallery.SWEPT_COLUMNS] == SWEPT_NAMES
    assert all(device.l == 0.15 for device in gallery.SWEPT_COLUMNS)


@pytest.mark.parametrize("name", ["drive_sweep", "drive_first"])
def test_attempt_set_names(name):
    names = [device.name for device in gallery.ATTEMPT_SETS[name]]
    assert names == ATTEMPT_NAMES[name]
    assert len(set(names)) == len(names)


@pytest.mark.parametrize("name", ["drive_sweep", "drive_first"])
def test_attempt_deck_lists_every_cell(name):
    devices = gallery.ATTEMPT_SETS[name]
    deck = gallery.mos_drive_deck(devices).splitlines()
    assert deck[0].startswith("mos_drive: ")
    for device in devices:
        assert sum(line.startswith("x") and line.endswith(f" {device.name}") for line in deck) == 1
        assert f"print err_{device.name}" in deck
    for figure in ("nfet_err_pct", "nfet_lvt_err_pct", "pfet_err_pct"):
        assert f"print {figure}" in deck


def test_deck_without_a_device_type_prints_no_figure():
    deck = gallery.mos_drive_deck(gallery.SWEPT_COLUMNS).splitlines()
    assert "print nfet_err_pct" in deck and "print pfet_err_pct" in deck
    assert not any("nfet_lvt_err_pct" in line for line in deck)


def test_gallery_deck_is_the_default():
    assert gallery.mos_drive_deck(gallery.GALLERY_MOS) == gallery.mos_drive_deck()


@pytest.mark.parametrize("name", ["drive_sweep", "drive_first"])
def test_attempt_signoff_list_is_its_set(root, name):
    with open(root / "signoff" / "attempts" / f"{name}.toml", "rb") as handle:
        library = tomllib.load(handle)["library"]
    assert library["cells"] == ATTEMPT_NAMES[name]
    assert library["layout"] == f"build/attempts/{name}/gds/{{cell}}.gds"
    assert library["schematic"] == f"build/attempts/{name}/spice/{{cell}}.spice"


def test_attempt_configuration_keeps_the_primitives_name(root):
    # signoff keys pending rows by the file's name, and writes its logs under name
    path = root / "signoff" / "attempts" / "primitives.toml"
    with open(path, "rb") as handle:
        configuration = tomllib.load(handle)
    assert path.stem == "primitives"
    assert configuration["name"] == "primitives-$set"
    assert configuration["include"] == ["signoff/primitives.limits.toml", "signoff/attempts/$set.toml"]


def test_attempt_set_builds(tmp_path, capsys):
    out = tmp_path / "drive_sweep"
    for view in ("gds", "netlist", "benches"):
        assert build.main([view, "--set", "drive_sweep", "--out", str(out)]) == 0
    assert "wrote 1 files" in capsys.readouterr().out

    assert sorted(path.stem for path in (out / "gds").iterdir()) == sorted(ATTEMPT_NAMES["drive_sweep"])
    assert sorted(path.stem for path in (out / "spice").iterdir()) == sorted(ATTEMPT_NAMES["drive_sweep"])
    assert [path.name for path in (out / "benches").iterdir()] == ["mos_drive.sp"]
    assert (out / "benches" / "mos_drive.sp").read_text() == gallery.mos_drive_deck(gallery.DRIVE_SWEEP)
    for name in ATTEMPT_NAMES["drive_sweep"]:
        layout = db.Layout()
        layout.read(str(out / "gds" / f"{name}.gds"))
        assert [cell.name for cell in layout.top_cells()] == [name]


def test_unknown_set_refused(tmp_path):
    with pytest.raises(SystemExit) as stop:
        build.main(["gds", "--set", "nokit", "--out", str(tmp_path)])
    assert stop.value.code == 2
    assert not (tmp_path / "gds").exists()


def make_plan(root, target: str) -> str:
    return subprocess.run(["make", "-n", target], capture_output=True, text=True, cwd=root, check=True).stdout


@pytest.mark.parametrize("target", ["test", "all"])
def test_ci_does_not_run_the_attempts(root, target):
    plan = make_plan(root, target)
    assert "signoff run signoff/primitives.toml" in plan
    assert "attempts" not in plan
    assert "--set" not in plan


def test_attempt_target_runs_its_set(root):
    plan = make_plan(root, "attempt-drive-sweep")
    assert "signoff run signoff/attempts/primitives.toml -D set=drive_sweep" in plan
    assert "--set drive_sweep --out build/attempts/drive_sweep" in plan
