import klayout.db as db
import pytest

from pallet_pixel import layers, route
from pallet_pixel.cells import pfm_pixel
from pallet_pixel.checks import ring_check
from pallet_pixel.primitives import mim


def region(cell: db.Cell, name: str) -> db.Region:
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*layers.DRAWING[name]))).merged()


def texts(cell: db.Cell, recursive: bool) -> list[tuple[str, str]]:
    layout = cell.layout()
    found = []
    for metal, (layer, datatype) in layers.LABEL.items():
        index = layout.layer(layer, datatype)
        shapes = cell.begin_shapes_rec(index) if recursive else cell.shapes(index).each()
        if recursive:
            while not shapes.at_end():
                if shapes.shape().is_text():
                    found.append((shapes.shape().text_string, metal))
                shapes.next()
        else:
            found += [(shape.text_string, metal) for shape in shapes if shape.is_text()]
    return sorted(found)


@pytest.fixture(scope="module")
def pixel_layout(base_variant) -> db.Layout:
    layout = db.Layout()
    layout.dbu = 0.001
    pfm_pixel.draw(layout, base_variant)
    return layout


@pytest.fixture
def pixel(pixel_layout) -> db.Cell:
    return pixel_layout.cell(pfm_pixel.CELL)


# outline and floorplan

def test_pixel_fits_the_core(pixel):
    box = pixel.bbox()
    assert box.left >= 0 and box.bottom >= 0
    assert box.right <= pfm_pixel.CORE[0] and box.top <= pfm_pixel.CORE[1]


def test_only_the_top_cell_is_labelled(pixel):
    assert texts(pixel, recursive=True) == texts(pixel, recursive=False)
    assert sorted(net for net, _ in texts(pixel, recursive=False)) == sorted(pfm_pixel.PORTS)


def test_circuits_stay_below_met3(pixel):
    layout = pixel.layout()
    for name in pfm_pixel.RINGED:
        cell = layout.cell(name)
        for layer in ("via2", "met3", "via3", "met4", "met5", "capm", "cap2m"):
            assert region(cell, layer).is_empty(), f"{name} draws {layer}"


def test_slot_is_free_of_wiring(pixel):
    placed = region(pixel, "met1") + region(pixel, "met2") + region(pixel, "li1") + region(pixel, "diff")
    delay = pixel.layout().cell("pfm_pixel_delay_cell")
    strip_right = delay.bbox().transformed(pfm_pixel._placement(pixel, delay)).right
    # the slot starts one gap right of the delay cell's ring
    slot = db.Box(strip_right + pfm_pixel.GAP + route.PITCH, 0,
                  strip_right + pfm_pixel.GAP + pfm_pixel.SLOT[0], pfm_pixel.SLOT[1])
    assert (placed & db.Region(slot)).is_empty()


# VPD via stack

def test_one_unit_is_left_out_for_the_via_stack(base_variant):
    text = pfm_pixel.netlist(base_variant)
    units = base_variant.mim.rows * base_variant.mim.columns
    assert text.count(mim.M3_1) == units - 1
    assert text.count(mim.M3_2) == units - 1
    row, column = pfm_pixel.HOLE
    assert f"XMIM_C1_{row}_{column} " not in text


def test_via_stack_sits_in_a_hole_of_the_met3_plate(pixel, base_variant):
    layout = pixel.layout()
    array = layout.cell("pfm_pixel_mim")
    plate = region(array, "met3")
    where = mim.plan(base_variant.mim)
    hole = where.unit_at(*pfm_pixel.HOLE)
    assert (plate & db.Region(hole)).is_empty()
    assert (region(array, "capm") & db.Region(hole)).is_empty()

    # in the pixel: an island in the hole, via3 up to the plate and via2 down to met2
    shift = db.Trans(-where.outline.left, -where.outline.bottom)
    hole = hole.transformed(shift)
    island = region(pixel, "met3") & db.Region(hole)
    assert island.count() == 1
    assert not (region(pixel, "via3") & island).is_empty()
    assert not (region(pixel, "via2") & island).is_empty()
    assert not (region(pixel, "met2") & island).is_empty()


def test_unit_outside_the_array_is_refused(base_variant):
    where = mim.plan(base_variant.mim)
    with pytest.raises(ValueError, match="no active unit"):
        where.unit_at(base_variant.mim.rows, 0)
    with pytest.raises(ValueError, match="no active unit"):
        where.unit_at(0, -1)


# rings and window, by the project's ring check

def test_ring_check_passes_on_the_pixel(pixel, tmp_path):
    path = tmp_path / "pfm_pixel.gds"
    pixel.layout().write(str(path))
    findings = ring_check.check(path, list(pfm_pixel.RINGED), list(pfm_pixel.WINDOWED))
    assert len(findings) == len(pfm_pixel.RINGED) + len(pfm_pixel.WINDOWED)
    assert all(finding.passed for finding in findings), [finding.line() for finding in findings]


# flat netlist

def test_every_cell_is_flattened_onto_the_pixel_nets(base_variant):
    text = pfm_pixel.netlist(base_variant)
    lines = text.splitlines()
    assert lines[0] == ".subckt pfm_pixel VDD VSS OUT VPD"
    assert lines[-1] == ".ends"
    devices = [line.split() for line in lines if line.startswith("X")]
    assert len({words[0] for words in devices}) == len(devices)
    # ST input on VPD, ST output on STO, which gates Mr and feeds the delay cell
    assert ["XST_M1_0", "ST_X", "VPD", "VSS", "VSS"] == devices[0][:5]
    assert any(words[0] == "XCP_MR_0" and words[2] == "STO" and words[3] == "VPD" for words in devices)
    assert any(words[0] == "XDELAY_M7_0" and words[2] == "STO" for words in devices)


def test_flatten_refuses_a_garbled_subckt():
    with pytest.raises(ValueError, match="not one .subckt"):
        pfm_pixel.flatten("XM1 A B C D sky130_fd_pr__nfet_01v8 w=1 l=1\n", "xa", {"A": "A"})
    with pytest.raises(ValueError, match="ports and nets differ in B"):
        pfm_pixel.flatten(".subckt a A B\nXM1 A B A A sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n", "xa", {"A": "A"})


def test_flatten_prefixes_inner_nets():
    lines = pfm_pixel.flatten(".subckt a A B\nXM1 A N B B sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n",
                              "xcell", {"A": "VDD", "B": "VSS"})
    assert lines == ["XCELL_M1 VDD CELL_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1"]
