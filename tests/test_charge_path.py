import klayout.db as db
import pytest

from pallet_pixel import build, layers, variant
from pallet_pixel.cells import charge_path

MODEL = "sky130_fd_pr__nfet_01v8_lvt"


def transistors(netlist: str) -> dict[str, tuple[str, ...]]:
    """Terminals, model, W and L of each transistor line, by instance name."""
    return {line.split()[0]: tuple(line.split()[1:]) for line in netlist.splitlines() if line.startswith("X")}


def labels(cell: db.Cell) -> dict[str, str]:
    """Each port label's text and the metal it sits on."""
    layout = cell.layout()
    found = {}
    for metal, (layer, datatype) in layers.LABEL.items():
        shapes = cell.begin_shapes_rec(layout.layer(layer, datatype))
        while not shapes.at_end():
            if shapes.shape().is_text():
                found[shapes.shape().text_string] = metal
            shapes.next()
    return found


def region(cell: db.Cell, name: str) -> db.Region:
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*layers.DRAWING[name]))).merged()


@pytest.fixture(scope="module")
def drawn_layout(base_variant) -> db.Layout:
    layout = db.Layout()
    layout.dbu = 0.001
    charge_path.draw(layout, base_variant)
    return layout


@pytest.fixture(scope="module")
def cell(drawn_layout) -> db.Cell:
    return drawn_layout.cell(charge_path.CELL)


# netlist

def test_netlist_ports(base_variant):
    first = charge_path.netlist(base_variant).splitlines()[0]
    assert first.split() == [".subckt", "charge_path", "VDD", "OUTI", "STO", "VPD", "VSS"]


def test_netlist_series_pair(base_variant):
    sizes = base_variant.charge_path
    expected = {}
    for name, device, ends in (("XMX", sizes.mx, ("VDD", "MID")), ("XMR", sizes.mr, ("MID", "VPD"))):
        gate = "OUTI" if name == "XMX" else "STO"
        for finger in range(device.nf):
            drain, source = ends if finger % 2 == 0 else ends[::-1]
            expected[f"{name}_{finger}"] = (drain, gate, source, "VSS", MODEL, f"w={device.w:g}", f"l={device.l:g}")
    assert transistors(charge_path.netlist(base_variant)) == expected


def test_netlist_repeats_each_finger(root):
    data = variant.read_yaml(root / "variants" / "base.yaml")
    data["charge_path"]["mr"]["nf"] = 3
    chosen = variant.parse(data)
    table = transistors(charge_path.netlist(chosen))
    assert sorted(name for name in table if name.startswith("XMR")) == ["XMR_0", "XMR_1", "XMR_2"]
    # fingers share diffusion, so drain and source alternate
    assert {table[name][:3] for name in ("XMR_0", "XMR_2")} == {("MID", "STO", "VPD")}
    assert table["XMR_1"][:3] == ("VPD", "STO", "MID")
    assert all("m=" not in line for line in charge_path.netlist(chosen).splitlines())


# layout

def test_labels_on_metal(cell):
    assert labels(cell) == {"VDD": "met1", "OUTI": "met1", "STO": "met1", "VPD": "met1", "VSS": "met1"}


def test_wiring_below_met3(cell):
    for name in ("met3", "via2", "via3", "capm", "cap2m"):
        assert region(cell, name).is_empty(), name


def test_drawn_gates(cell, gate_sizes, base_variant):
    sizes = base_variant.charge_path
    expected = sorted((round(device.w * 1000), round(device.l * 1000))
                      for device in (sizes.mx, sizes.mr) for _ in range(device.nf))
    assert gate_sizes(cell) == expected


def test_every_gate_is_low_threshold(cell, base_variant):
    gates = region(cell, "poly") & region(cell, "diff")
    assert gates.count() == base_variant.charge_path.mx.nf + base_variant.charge_path.mr.nf
    assert (gates - region(cell, "lvtn")).is_empty()


def test_ring_check_takes_the_cell():
    assert ("charge_path", ["charge_path"], []) in list(build.ringed_cells())


def test_same_cell_twice_is_identical(base_variant):
    def shapes(layout):
        top = charge_path.draw(layout, base_variant)
        return {name: region(top, name) for name in layers.DRAWING}

    first, second = db.Layout(), db.Layout()
    first.dbu = second.dbu = 0.001
    one, two = shapes(first), shapes(second)
    assert all((one[name] ^ two[name]).is_empty() for name in layers.DRAWING)
