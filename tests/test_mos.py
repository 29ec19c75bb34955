import klayout.db as db
import pytest

from pallet_pixel.primitives import mos
from pallet_pixel.primitives.mos import Mos


def case_id(value):
    if isinstance(value, dict):
        return ",".join(f"{key}={item}" for key, item in value.items())
    return None


@pytest.mark.parametrize("changes, key", [
    ({"w": 0.41}, "w"),
    ({"w": -1.0}, "w"),
    ({"l": 0.145}, "l"),
    ({"l": 20.005}, "l"),
    ({"nf": 0}, "nf"),
    ({"dummies": -1}, "dummies"),
    ({"gate_contact": "left"}, "gate_contact"),
    ({"device": "xfet_01v8"}, "device"),
    ({"dummies": 1, "gate_contact": "both"}, "dummies"),
    ({"w": 0.423}, "w"),
    ({"l": 0.151}, "l"),
    ({"nf": 1.5}, "nf"),
], ids=case_id)
def test_bad_parameters_name_key(changes, key):
    parameters = {"device": "nfet_01v8", "w": 1.0, "l": 0.15} | changes
    with pytest.raises(ValueError, match=rf"^{key}: "):
        Mos(**parameters)


def test_limits_accepted():
    Mos("nfet_01v8", 0.42, 0.15)
    Mos("pfet_01v8", 0.42, 20.0)


# netlist

@pytest.mark.parametrize("device", [
    Mos("nfet_01v8", 0.42, 0.15),
    Mos("pfet_01v8", 1.0, 0.15, nf=2),
    Mos("nfet_01v8", 2.0, 0.5, nf=4, dummies=1),
    Mos("nfet_01v8_lvt", 1.0, 4.0, dummies=1),
])
def test_spice_line_per_finger(device):
    lines = device.spice_lines("M", "D", "G", "S", "B")

    # dummies are shorted devices in the extraction, which LVS drops, so only real fingers appear
    assert len(lines) == device.nf
    for finger, line in enumerate(lines):
        name, drain, gate, source, body, model, w, l = line.split()
        assert name == f"XM_{finger}"
        assert gate == "G" and body == "B"
        assert {drain, source} == {"D", "S"}
        assert model == f"sky130_fd_pr__{device.device}"
        assert (w, l) == (f"w={device.w:g}", f"l={device.l:g}")

    # neighbouring fingers share a diffusion, so source and drain swap sides
    ends = [(line.split()[1], line.split()[3]) for line in lines]
    assert all(left == right[::-1] for left, right in zip(ends, ends[1:]))


# layout

DRAWN = [
    Mos("nfet_01v8", 0.42, 0.15),
    Mos("nfet_01v8", 1.0, 0.15, nf=2, sd_contacts=4),
    Mos("nfet_01v8", 2.0, 0.5, nf=4, dummies=1, sd_contacts=3),
    Mos("nfet_01v8", 2.0, 0.15, nf=8, gate_contact="both", sd_contacts=6),
    Mos("nfet_01v8_lvt", 2.0, 0.5, nf=2, gate_contact="top", sd_contacts=3),
    Mos("pfet_01v8", 1.0, 4.0, dummies=2),
]


@pytest.mark.parametrize("device", DRAWN, ids=lambda device: device.name)
def test_draw_pins(layout, device):
    cell, pins = mos.draw(layout, device)
    assert cell.name == device.name + "_core"
    assert set(pins) == {"D", "G", "S", "B"}
    for net, pin in pins.items():
        assert pin.net == net
        assert pin.layer == "met1"
        assert not pin.box.empty()


def test_draw_without_tap_has_no_body_pin(layout):
    _, pins = mos.draw(layout, Mos("nfet_01v8", 1.0, 0.8, body_tap=False))
    assert set(pins) == {"D", "G", "S"}


@pytest.mark.parametrize("device", DRAWN, ids=lambda device: device.name)
def test_finger_count(layout, merged, device):
    cell, _ = mos.draw(layout, device)
    gates = merged(cell, "poly") & merged(cell, "diff")
    assert gates.count() == device.nf + 2 * device.dummies
    for gate in gates.each():
        assert gate.is_box()
        assert gate.bbox().height() == round(device.w * 1000)
        assert gate.bbox().width() == round(device.l * 1000)


def test_pins_follow_the_parameters_not_the_layout():
    # A layout read from a file already holds the core cell; its pins must be the
    # drawn device's, whatever layout object carried the cell before.
    device = Mos("nfet_01v8", 2.0, 0.5, nf=2, gate_contact="top")
    first = db.Layout()
    first.dbu = 0.001
    _, drawn = mos.draw(first, device)
    second = db.Layout()
    second.dbu = 0.001
    second.create_cell(device.name + "_core")
    _, reused = mos.draw(second, device)
    assert {net: (pin.layer, pin.box) for net, pin in reused.items()} == \
        {net: (pin.layer, pin.box) for net, pin in drawn.items()}
    other = Mos("nfet_01v8", 1.0, 0.5)
    _, other_pins = mos.draw(second, other)
    assert other_pins["G"].box != drawn["G"].box


def test_pins_are_copies():
    device = Mos("pfet_01v8", 1.0, 1.0)
    pins = mos.pins(device)
    pins["D"].box.move(1000, 0)
    assert mos.pins(device)["D"].box != pins["D"].box


def test_rows_of_a_variant_section():
    from types import SimpleNamespace
    size = SimpleNamespace(w=1.0, l=0.5, nf=2)
    table = mos.rows(SimpleNamespace(n1=size, p1=size), [("n1", "VSS")], [("p1", "VDD", "OUT")])
    assert table["n1"] == Mos("nfet_01v8", 1.0, 0.5, nf=2)
    assert table["p1"] == Mos("pfet_01v8", 1.0, 0.5, nf=2, body_tap=False)
