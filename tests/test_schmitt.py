import klayout.db as db
import pytest
import yaml

from pallet_pixel import layers, variant
from pallet_pixel.cells import schmitt

NFETS = ("m1", "m2", "m3")
PFETS = ("m4", "m5", "m6")
INPUT_PAIR = ("m1", "m2")


def transistors(netlist: str) -> dict[str, tuple[str, float, float]]:
    """Device, W and L of each transistor line, by instance name."""
    table = {}
    for line in netlist.splitlines():
        if line.startswith("X"):
            name, *_, model, w, l = line.split()
            table[name] = (model, float(w.removeprefix("w=")), float(l.removeprefix("l=")))
    return table


def expected(chosen: variant.Variant) -> dict[str, tuple[str, float, float]]:
    table = {}
    for name in NFETS + PFETS:
        size = getattr(chosen.schmitt, name)
        if name in INPUT_PAIR:
            model = "sky130_fd_pr__nfet_01v8_lvt"
        else:
            model = "sky130_fd_pr__nfet_01v8" if name in NFETS else "sky130_fd_pr__pfet_01v8"
        table[f"X{name.upper()}_0"] = (model, size.w, size.l)
    return table


def drawn_sizes(chosen: variant.Variant) -> list[tuple[int, int]]:
    sizes = [getattr(chosen.schmitt, name) for name in NFETS + PFETS]
    return sorted((round(size.w * 1000), round(size.l * 1000)) for size in sizes)


def used_layers(cell: db.Cell) -> set[str]:
    layout = cell.layout()
    named = {pair: name for name, pair in layers.DRAWING.items()}
    named |= {pair: name + ".pin" for name, pair in layers.PIN.items()}
    named |= {pair: name + ".label" for name, pair in layers.LABEL.items()}
    used = set()
    for index in layout.layer_indexes():
        if not cell.begin_shapes_rec(index).at_end():
            info = layout.get_info(index)
            used.add(named.get((info.layer, info.datatype), str(info)))
    return used


# netlist

def test_netlist_ports(base_variant):
    first = schmitt.netlist(base_variant).splitlines()[0]
    assert first.split() == [".subckt", "schmitt", "IN", "OUT", "VDD", "VSS"]


def test_netlist_sizes(base_variant):
    assert transistors(schmitt.netlist(base_variant)) == expected(base_variant)


def test_input_pair_is_lvt(base_variant):
    found = transistors(schmitt.netlist(base_variant))
    assert [name for name, (model, _, _) in sorted(found.items()) if model.endswith("_lvt")] == ["XM1_0", "XM2_0"]


# layout

def test_labels(schmitt_cell, labels):
    assert labels(schmitt_cell) == {"IN", "OUT", "VDD", "VSS"}


def test_wiring_below_met3(schmitt_cell):
    used = used_layers(schmitt_cell)
    wiring = {"li1", "met1", "met2", "met3", "met4", "met5"}
    assert used & wiring == {"li1", "met1", "met2"}
    assert not used & {"via2", "via3", "via4", "capm", "cap2m", "met3.pin", "met3.label",
                       "met4.pin", "met4.label"}
    assert all("/" not in name for name in used), f"unnamed layers {used}"


def test_drawn_gates(schmitt_cell, gate_sizes, base_variant):
    assert gate_sizes(schmitt_cell) == drawn_sizes(base_variant)


def test_lvt_implant_covers_the_input_pair_only(schmitt_cell, base_variant):
    layout = schmitt_cell.layout()

    def region(name):
        return db.Region(schmitt_cell.begin_shapes_rec(layout.find_layer(*layers.DRAWING[name]))).merged()

    gates = region("poly") & region("diff")
    implanted = gates.interacting(region("lvtn"))
    pair = [getattr(base_variant.schmitt, name) for name in INPUT_PAIR]
    assert sorted((gate.bbox().height(), gate.bbox().width()) for gate in implanted.each()) == \
        sorted((round(size.w * 1000), round(size.l * 1000)) for size in pair)


# a resized M3

@pytest.fixture(scope="module")
def resized(cases):
    return variant.load(cases / "variants" / "m3_resized.yaml")


def test_resized_m3_netlist(base_variant, resized):
    before = transistors(schmitt.netlist(base_variant))
    after = transistors(schmitt.netlist(resized))
    assert after == expected(resized)
    assert after["XM3_0"] != before["XM3_0"]
    assert {name: size for name, size in after.items() if name != "XM3_0"} == \
        {name: size for name, size in before.items() if name != "XM3_0"}


def test_resized_m3_layout(layout, gate_sizes, base_variant, resized):
    after = gate_sizes(schmitt.draw(layout, resized))
    before = drawn_sizes(base_variant)
    assert after == drawn_sizes(resized)
    assert (1500, 10000) in after and (1500, 10000) not in before
    assert (7200, 1500) in before and (7200, 1500) not in after


def test_two_finger_m1_draws(layout, gate_sizes, cases):
    chosen = variant.load(cases / "variants" / "m1_two_fingers.yaml")
    assert len(transistors(schmitt.netlist(chosen))) == 7
    assert len(gate_sizes(schmitt.draw(layout, chosen))) == 7


@pytest.mark.parametrize("key", ["width", "spacing"])
def test_least_ring_the_loader_takes_draws(layout, root, key):
    data = yaml.safe_load((root / "variants" / "base.yaml").read_text())
    data["guard_ring"][key] = variant.GuardRing.RANGES[key][0]
    chosen = variant.parse(data)
    assert schmitt.draw(layout, chosen).name == schmitt.CELL
