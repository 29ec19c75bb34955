import klayout.db as db
import pytest

from pallet_pixel import build, layers
from pallet_pixel.primitives import guard_ring
from pallet_pixel.checks import ring_check
from pallet_pixel.cells import pfm_pixel, schmitt
from pallet_pixel.geometry import Drawing
from pallet_pixel.primitives.guard_ring import GuardRing
from pallet_pixel.checks.ring_check import CheckError

ACTIVE = db.Box(0, 0, 5000, 3000)
RING = GuardRing()


def new_layout() -> db.Layout:
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def guarded(layout: db.Layout, name: str, ring: bool = True, around: db.Box = ACTIVE) -> db.Cell:
    """A cell holding one diffusion box, with a guard ring drawn around `around`."""
    cell = layout.create_cell(name)
    drawing = Drawing(layout, cell)
    drawing.add("diff", ACTIVE)
    if ring:
        guard_ring.draw(drawing, around, RING)
    return cell


def top_with(layout: db.Layout, *cells: db.Cell) -> db.Cell:
    top = layout.create_cell("top")
    for number, cell in enumerate(cells):
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(number * 20000, 0)))
    return top


def write(layout: db.Layout, path) -> str:
    layout.write(str(path))
    return str(path)


def cut_tap(cell: db.Cell, box: db.Box) -> None:
    """Take a box out of the cell's tap."""
    index = layers.index(cell.layout(), "tap")
    tap = db.Region(cell.shapes(index)) - db.Region(box)
    cell.shapes(index).clear()
    cell.shapes(index).insert(tap)


def verdicts(findings) -> dict[str, bool]:
    return {finding.cell: finding.passed for finding in findings}


# rings

def test_closed_ring_passes(tmp_path):
    layout = new_layout()
    top_with(layout, guarded(layout, "dut"))
    findings = ring_check.check(write(layout, tmp_path / "a.gds"), ["dut"], [])
    assert [finding.passed for finding in findings] == [True]
    assert "closed ring" in findings[0].text


def test_one_segment_gap_is_named_with_its_place(tmp_path):
    layout = new_layout()
    cell = guarded(layout, "dut")
    middle = ACTIVE.center().y
    cut_tap(cell, db.Box(-2000, middle - 200, ACTIVE.left, middle + 200))
    top_with(layout, cell)
    [finding] = ring_check.check(write(layout, tmp_path / "gap.gds"), ["dut"], [])
    assert not finding.passed
    assert "ring is open, gap at" in finding.text
    # the gap is on the left side, about half way up
    x, y = (float(number) for number in finding.text.split("gap at (")[1].rstrip(")").split(", "))
    assert x < 0 and y == pytest.approx(middle / 1000, abs=0.01)


def test_missing_side_is_open(tmp_path):
    layout = new_layout()
    cell = guarded(layout, "dut")
    cut_tap(cell, db.Box(ACTIVE.right, -5000, ACTIVE.right + 5000, ACTIVE.top + 5000))
    top_with(layout, cell)
    [finding] = ring_check.check(write(layout, tmp_path / "side.gds"), ["dut"], [])
    assert not finding.passed and "ring is open" in finding.text


def test_closed_ring_too_small(tmp_path):
    layout = new_layout()
    half = db.Box(ACTIVE.left, ACTIVE.bottom, ACTIVE.left + 1000, ACTIVE.top)
    cell = guarded(layout, "dut", around=half)
    # the diffusion runs on under the ring and out of it; the ring is closed
    top_with(layout, cell)
    [finding] = ring_check.check(write(layout, tmp_path / "small.gds"), ["dut"], [])
    assert not finding.passed and "too small" in finding.text


def test_ring_without_contacts_on_a_side(tmp_path):
    layout = new_layout()
    cell = guarded(layout, "dut")
    index = layers.index(layout, "licon")
    kept = db.Region(cell.shapes(index)) - db.Region(db.Box(-5000, ACTIVE.top, 10000, 10000))
    cell.shapes(index).clear()
    cell.shapes(index).insert(kept)
    top_with(layout, cell)
    [finding] = ring_check.check(write(layout, tmp_path / "bare.gds"), ["dut"], [])
    assert not finding.passed and "without contacts on its top side" in finding.text


def test_no_ring(tmp_path):
    layout = new_layout()
    top_with(layout, guarded(layout, "dut", ring=False), guarded(layout, "other"))
    [finding] = ring_check.check(write(layout, tmp_path / "none.gds"), ["dut"], [])
    assert not finding.passed and "no p+ tap ring" in finding.text


def test_n_plus_ring_is_no_guard(tmp_path):
    layout = new_layout()
    cell = guarded(layout, "dut")
    psdm = layers.index(layout, "psdm")
    cell.shapes(layers.index(layout, "nsdm")).insert(cell.shapes(psdm))
    cell.shapes(psdm).clear()
    top_with(layout, cell, guarded(layout, "other"))
    [finding] = ring_check.check(write(layout, tmp_path / "nplus.gds"), ["dut"], [])
    assert not finding.passed


@pytest.mark.parametrize("order", [("ringed", "bare"), ("bare", "ringed")])
@pytest.mark.parametrize("placed", [("ringed", "bare"), ("bare", "ringed")])
def test_two_cells_only_one_ringed(tmp_path, order, placed):
    layout = new_layout()
    cells = {name: guarded(layout, name, ring=name == "ringed") for name in placed}
    top_with(layout, *cells.values())
    findings = ring_check.check(write(layout, tmp_path / "two.gds"), list(order), [])
    assert verdicts(findings) == {"ringed": True, "bare": False}
    assert [finding.cell for finding in findings] == list(order)


def test_every_placement_is_checked(tmp_path):
    layout = new_layout()
    ringed = guarded(layout, "dut")
    top = top_with(layout, ringed)
    # a second placement whose ring another shape closes over is still found
    top.insert(db.CellInstArray(ringed.cell_index(), db.Trans(0, 30000)))
    findings = ring_check.check(write(layout, tmp_path / "twice.gds"), ["dut"], [])
    assert [finding.passed for finding in findings] == [True, True]
    assert {finding.where.y for finding in findings} == {0.0, 30.0}


def test_schmitt_trigger_passes(tmp_path, base_variant):
    layout = new_layout()
    schmitt.draw(layout, base_variant)
    [finding] = ring_check.check(write(layout, tmp_path / "st.gds"), [schmitt.CELL], [])
    assert finding.passed


# inputs that stop the check

def test_missing_file(tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        ring_check.check(tmp_path / "absent.gds", ["dut"], [])


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a layout\n")
    with pytest.raises(CheckError, match="not a readable layout"):
        ring_check.check(path, ["dut"], [])


def test_no_such_cell(tmp_path):
    layout = new_layout()
    top_with(layout, guarded(layout, "dut"))
    with pytest.raises(CheckError, match="no cell other"):
        ring_check.check(write(layout, tmp_path / "a.gds"), ["other"], [])


def test_no_cell_named():
    with pytest.raises(CheckError, match="no cell to check"):
        ring_check.check("any.gds", [], [])


def test_empty_cell(tmp_path):
    layout = new_layout()
    top = top_with(layout, guarded(layout, "dut"))
    top.insert(db.CellInstArray(layout.create_cell("hollow").cell_index(), db.Trans()))
    with pytest.raises(CheckError, match="cell hollow is empty"):
        ring_check.check(write(layout, tmp_path / "a.gds"), ["hollow"], [])


@pytest.mark.parametrize("missing", ring_check.RING_LAYERS)
def test_layer_missing(tmp_path, missing):
    layout = new_layout()
    cell = guarded(layout, "dut")
    cell.shapes(layers.index(layout, missing)).clear()
    top_with(layout, cell)
    number, datatype = layers.DRAWING[missing]
    with pytest.raises(CheckError, match=rf"layer {missing} \({number}/{datatype}\) is not in the layout"):
        ring_check.check(write(layout, tmp_path / "a.gds"), ["dut"], [])


def test_no_diffusion_fails(tmp_path):
    layout = new_layout()
    cell = guarded(layout, "dut")
    cell.shapes(layers.index(layout, "diff")).clear()
    top = top_with(layout, cell)
    Drawing(layout, top).add("diff", db.Box(-90000, 0, -89000, 1000))
    [finding] = ring_check.check(write(layout, tmp_path / "a.gds"), ["dut"], [])
    assert not finding.passed and "no diffusion" in finding.text


# light windows

def windowed(layout: db.Layout, cover: str | None = None) -> db.Cell:
    cell = guarded(layout, "pd")
    drawing = Drawing(layout, cell)
    drawing.add("diode", ACTIVE)
    if cover:
        drawing.add(cover, db.Box(1000, 1000, 1500, 1500))
    return cell


def test_clear_window_passes(tmp_path):
    layout = new_layout()
    top_with(layout, windowed(layout))
    findings = ring_check.check(write(layout, tmp_path / "pd.gds"), ["pd"], ["pd"])
    assert [(finding.kind, finding.passed) for finding in findings] == [("ring", True), ("window", True)]


@pytest.mark.parametrize("cover", ring_check.OPAQUE)
def test_metal_over_window_fails(tmp_path, cover):
    layout = new_layout()
    top_with(layout, windowed(layout, cover))
    [finding] = ring_check.check(write(layout, tmp_path / "pd.gds"), [], ["pd"])
    assert not finding.passed and f"{cover} at (1.250, 1.250)" in finding.text


def test_metal_of_the_parent_over_window_fails(tmp_path):
    layout = new_layout()
    top = top_with(layout, windowed(layout))
    Drawing(layout, top).add("met4", db.Box(-10000, -10000, 10000, 10000))
    [finding] = ring_check.check(write(layout, tmp_path / "pd.gds"), [], ["pd"])
    assert not finding.passed and "met4" in finding.text


def test_window_cell_without_marker_fails(tmp_path):
    layout = new_layout()
    top_with(layout, windowed(layout), guarded(layout, "dark"))
    findings = ring_check.check(write(layout, tmp_path / "pd.gds"), [], ["dark", "pd"])
    assert verdicts(findings) == {"dark": False, "pd": True}


def test_window_layer_missing(tmp_path):
    layout = new_layout()
    top_with(layout, guarded(layout, "pd"))
    with pytest.raises(CheckError, match="layer diode"):
        ring_check.check(write(layout, tmp_path / "pd.gds"), [], ["pd"])


# the command

def test_command_exit_status(tmp_path, capsys):
    layout = new_layout()
    top_with(layout, guarded(layout, "ringed"), guarded(layout, "bare", ring=False))
    path = write(layout, tmp_path / "two.gds")
    assert ring_check.main([path, "--ring", "ringed"]) == 0
    assert ring_check.main([path, "--ring", "ringed", "--ring", "bare"]) == 1
    assert ring_check.main([str(tmp_path / "absent.gds"), "--ring", "ringed"]) == 1
    out = capsys.readouterr().out
    assert "FAIL ring: bare" in out and "cannot check" in out


def test_built_cells_are_listed():
    names = {name for name, _, _ in build.cells()}
    listed = list(build.ringed_cells())
    assert listed and {name for name, _, _ in listed} <= names
    assert schmitt.CELL in {name for name, _, _ in listed}
    for name, ringed, windowed in listed:
        if name == pfm_pixel.CELL:
            # the pixel's own copies of the four ringed cells, and the photodiode's window
            assert ringed == [f"pfm_pixel_{cell}" for cell in ("schmitt", "charge_path", "delay_cell", "photodiode")]
            assert windowed == ["pfm_pixel_photodiode"]
        else:
            assert ringed == [name]
