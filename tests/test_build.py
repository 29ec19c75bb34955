import os
import struct
import subprocess
import sys

import klayout.db as db
import pytest

from pallet_pixel import build, gallery, variant
from pallet_pixel.primitives import mim, photodiode
from pallet_pixel.cells import charge_path, delay_cell, pfm_pixel, schmitt
from pallet_pixel.variant import VariantError

CELLS = ([device.name for device in gallery.GALLERY_MOS]
         + [photodiode.cell_name(sizes, ring) for sizes, ring in gallery.GALLERY_PHOTODIODES]
         + [gallery.mim_name(array) for array in gallery.GALLERY_MIM]
         + [spec.name for spec in gallery.ROUTED]
         + [schmitt.CELL, photodiode.CELL, delay_cell.CELL, charge_path.CELL, mim.CELL, pfm_pixel.CELL]
         + [case.cell for path in build.SIZE_CASE_FILES for case in variant.load_cases(path)
            if case.refused is None])


def test_names_lists_every_cell(root):
    # the subprocess reads this checkout too, whichever one pip installed
    env = dict(os.environ, PYTHONPATH=str(root / "src"))
    result = subprocess.run([sys.executable, "-m", "pallet_pixel.build", "names"],
                            capture_output=True, text=True, cwd=root, check=True, env=env)
    assert result.stdout.split() == CELLS


@pytest.fixture
def few_cells(monkeypatch):
    """The gallery, the pixel's cells and the first taken case of each case file.

    Writing every case takes minutes, because the routed cells with 64 fingers
    are slow; make gds writes them all in CI.
    """
    chosen = [*build.gallery_cells(), *build.pixel_cells()]
    chosen += [next(iter(build.size_cells([path]))) for path in build.SIZE_CASE_FILES]
    monkeypatch.setattr(build, "cells", lambda: iter(chosen))
    return [name for name, _, _ in chosen]


@pytest.mark.parametrize("workers", [1, 2])
def test_write_gds(tmp_path, capsys, few_cells, workers):
    assert build.main(["gds", "--out", str(tmp_path)] + (["--workers", "1"] if workers == 1 else [])) == 0
    assert f"wrote {len(few_cells)} files" in capsys.readouterr().out

    written = sorted(path.name for path in (tmp_path / "gds").iterdir())
    assert written == sorted(f"{name}.gds" for name in few_cells)
    for name in few_cells:
        layout = db.Layout()
        layout.read(str(tmp_path / "gds" / f"{name}.gds"))
        assert [cell.name for cell in layout.top_cells()] == [name]


def gds_dates(path) -> list[int]:
    """The twelve date words of every BGNLIB and BGNSTR record of a GDS file."""
    data = path.read_bytes()
    dates = []
    offset = 0
    while offset < len(data):
        length, kind = struct.unpack(">HH", data[offset:offset + 4])
        if length < 4:
            raise ValueError(f"{path}: record of length {length} at {offset}")
        if kind in (0x0102, 0x0502):
            dates += struct.unpack(">12H", data[offset + 4:offset + 28])
        if kind == 0x0400:
            return dates
        offset += length
    raise ValueError(f"{path}: no ENDLIB record")


def test_parallel_gds_equals_serial(tmp_path, few_cells):
    serial = build.write_gds(tmp_path / "serial", workers=1)
    parallel = build.write_gds(tmp_path / "parallel", workers=2)
    assert [path.name for path in serial] == [path.name for path in parallel]
    for one, other in zip(serial, parallel):
        assert one.read_bytes() == other.read_bytes(), one.name


def test_gds_has_no_time_stamp(tmp_path, few_cells):
    for path in build.write_gds(tmp_path):
        dates = gds_dates(path)
        assert dates and not any(dates), path.name


def test_gds_dates_reader_sees_a_stamp(tmp_path):
    layout = build.new_layout()
    layout.create_cell("stamped")
    path = tmp_path / "stamped.gds"
    layout.write(str(path))
    assert any(gds_dates(path))


def test_write_netlists(tmp_path):
    assert build.main(["netlist", "--out", str(tmp_path)]) == 0

    written = sorted(path.name for path in (tmp_path / "spice").iterdir())
    assert written == sorted(f"{name}.spice" for name in CELLS)
    for name in CELLS:
        text = (tmp_path / "spice" / f"{name}.spice").read_text()
        assert f"\n.subckt {name} " in text
        assert text.rstrip().endswith(".ends")


def test_write_bench(tmp_path):
    assert build.main(["benches", "--out", str(tmp_path)]) == 0
    assert (tmp_path / "benches" / "mos_drive.sp").read_text() == gallery.mos_drive_deck()
    assert (tmp_path / "benches" / "mim_cap.sp").read_text() == gallery.mim_cap_deck()


def test_missing_variant_refused(tmp_path):
    with pytest.raises(VariantError, match="absent.yaml"):
        list(build.pixel_cells(tmp_path / "absent.yaml"))


def test_unknown_view_refused(tmp_path):
    with pytest.raises(SystemExit) as stop:
        build.main(["lef", "--out", str(tmp_path)])
    assert stop.value.code == 2


def test_no_workers_is_refused(tmp_path, capsys):
    with pytest.raises(SystemExit):
        build.main(["gds", "--out", str(tmp_path), "--workers", "0"])
    assert "--workers must be at least 1" in capsys.readouterr().err


def test_a_failing_cell_fails_the_parallel_build(tmp_path, monkeypatch):
    # the router's error holds klayout.db boxes, which do not pickle
    from pallet_pixel import route
    from pallet_pixel.geometry import Pin

    def blocked(layout):
        raise route.RouteError("MID", [Pin("MID", "met1", db.Box(0, 0, 320, 290))])

    good = next(iter(build.gallery_cells()))
    monkeypatch.setattr(build, "cells", lambda: iter([good, ("blocked_cell", blocked, "")]))
    with pytest.raises(RuntimeError, match="blocked_cell: RouteError: net MID: no route to 1 pin"):
        build.write_gds(tmp_path, workers=2)


def test_only_the_named_cells_are_drawn(tmp_path, capsys, few_cells):
    chosen = [few_cells[-1], few_cells[0]]
    assert build.main(["gds", "--out", str(tmp_path), "--cells", *chosen]) == 0
    assert "wrote 2 files" in capsys.readouterr().out
    assert sorted(path.name for path in (tmp_path / "gds").iterdir()) == sorted(f"{name}.gds" for name in chosen)


def test_an_unknown_cell_is_refused(tmp_path, capsys, few_cells):
    with pytest.raises(SystemExit) as stop:
        build.main(["gds", "--out", str(tmp_path), "--cells", few_cells[0], "nokit_cell"])
    assert stop.value.code == 2
    assert "not cells of the main set: nokit_cell" in capsys.readouterr().err
    assert not (tmp_path / "gds").exists() or not any((tmp_path / "gds").iterdir())


def test_cells_go_with_gds_only(tmp_path, capsys):
    with pytest.raises(SystemExit):
        build.main(["netlist", "--out", str(tmp_path), "--cells", "schmitt"])
    assert "--cells goes with gds only" in capsys.readouterr().err
