import re
import tomllib

import klayout.db as db
import pytest
import yaml

from pallet_pixel import build, variant
from pallet_pixel.cells import delay_cell

NFETS = ("m7", "m9", "m11", "mc1")
PFETS = ("m8", "m10", "m12", "mc2")


def transistors(netlist: str) -> dict[str, tuple[str, ...]]:
    """Terminals (drain, gate, source, body), model, W and L of each transistor line, by instance name."""
    table = {}
    for line in netlist.splitlines():
        if line.startswith("X"):
            name, drain, gate, source, body, model, w, l = line.split()
            table[name] = (drain, gate, source, body, model, w.removeprefix("w="), l.removeprefix("l="))
    return table


@pytest.fixture(scope="module")
def delay_layout(base_variant) -> db.Layout:
    layout = db.Layout()
    layout.dbu = 0.001
    delay_cell.draw(layout, base_variant)
    return layout


@pytest.fixture(scope="module")
def cell(delay_layout) -> db.Cell:
    return delay_layout.cell(delay_cell.CELL)


# netlist

def test_netlist_ports(base_variant):
    first = delay_cell.netlist(base_variant).splitlines()[0]
    assert first.split() == [".subckt", "delay_cell", "IN", "OUT", "OUTI", "VDD", "VSS"]


def test_netlist_wiring(base_variant):
    found = transistors(delay_cell.netlist(base_variant))
    terminals = {name: found[name][:4] for name in ("XM7_0", "XM8_0", "XM9_0", "XM10_0", "XM11_0", "XM12_0",
                                                     "XMC1_0", "XMC2_0")}
    assert terminals == {
        "XM7_0": ("MID", "IN", "VSS", "VSS"), "XM8_0": ("MID", "IN", "VDD", "VDD"),
        "XM9_0": ("OUT", "MID", "VSS", "VSS"), "XM10_0": ("OUT", "MID", "VDD", "VDD"),
        "XM11_0": ("OUTI", "MID", "VSS", "VSS"), "XM12_0": ("OUTI", "MID", "VDD", "VDD"),
        "XMC1_0": ("VSS", "MID", "VSS", "VSS"), "XMC2_0": ("VDD", "MID", "VDD", "VDD"),
    }


def test_netlist_sizes(base_variant):
    found = transistors(delay_cell.netlist(base_variant))
    sizes = base_variant.delay_cell
    for name in NFETS + PFETS:
        size = getattr(sizes, name)
        fingers = [line for line in found if line.startswith(f"X{name.upper()}_")]
        assert len(fingers) == size.nf, name
        model = "sky130_fd_pr__nfet_01v8" if name in NFETS else "sky130_fd_pr__pfet_01v8"
        for finger in fingers:
            assert found[finger][4:] == (model, f"{size.w:g}", f"{size.l:g}"), name


# layout

def test_labels(cell, labels):
    assert labels(cell) == set(delay_cell.PORTS)


def test_drawn_gates(cell, base_variant, gate_sizes):
    sizes = [getattr(base_variant.delay_cell, name) for name in NFETS + PFETS]
    expected = sorted((round(size.w * 1000), round(size.l * 1000)) for size in sizes for _ in range(size.nf))
    assert gate_sizes(cell) == expected


def test_pfets_in_one_well(cell, merged, base_variant):
    well = merged(cell, "nwell")
    assert well.count() == 1
    inside = (merged(cell, "poly") & merged(cell, "diff")) & well
    assert inside.count() == sum(getattr(base_variant.delay_cell, name).nf for name in PFETS)


def test_no_metal_above_met2(cell, merged):
    for name in ("via2", "met3", "met4", "met5"):
        assert merged(cell, name).is_empty(), name


# the delay bench

def test_bench_mx_is_the_variants(base_variant):
    size = base_variant.charge_path.mx
    deck = delay_cell.bench(base_variant)
    mx = [line for line in deck.splitlines() if line.startswith("XMX_")]
    assert len(mx) == size.nf
    for finger, line in enumerate(mx):
        # fingers share diffusion, so drain and source alternate
        ends = ["vdd", "outi", "vpd"] if finger % 2 == 0 else ["vpd", "outi", "vdd"]
        assert line.split()[1:] == [*ends, "0", "sky130_fd_pr__nfet_01v8_lvt", f"w={size.w:g}", f"l={size.l:g}"]


def test_bench_follows_a_resized_mx(variant_with):
    chosen = variant.load(variant_with("charge_path.mx", {"w": 3.0, "l": 0.8, "nf": 2}))
    mx = [line.split()[-2:] for line in delay_cell.bench(chosen).splitlines() if line.startswith("XMX_")]
    assert mx == [["w=3", "l=0.8"], ["w=3", "l=0.8"]]


def test_built_bench_is_the_base_variants(tmp_path, base_variant):
    build.write_benches(tmp_path)
    assert (tmp_path / "delay.sp").read_text() == delay_cell.bench(base_variant)


def test_bench_prints_every_figure(base_variant):
    deck = delay_cell.bench(base_variant)
    printed = re.search(r"^print (.*)$", deck, re.M).group(1).split()
    assert printed == list(delay_cell.FIGURES)


def test_bench_is_sized_by_counts(base_variant):
    deck = delay_cell.bench(base_variant)
    assert re.search(r"^tran \$&step_time \$&stop_time 0 \$&step_time$", deck, re.M)
    assert "set num_threads=1" in deck
    assert not re.search(r"\d(us|ns|u|n)\b", deck.split(".control")[1])


# build and sign-off configuration

def test_build_lists_the_cell():
    assert delay_cell.CELL in [name for name, _, _ in build.pixel_cells()]
    assert "delay_cell" in build.RINGED
    assert ("delay_cell", ["delay_cell"], []) in list(build.ringed_cells())


@pytest.fixture(scope="module")
def config(root):
    with open(root / "signoff" / "pfm_pixel.toml", "rb") as handle:
        return tomllib.load(handle)


def test_config_cell(config):
    entry = [cell for cell in config["cell"] if cell["name"] == "delay_cell"]
    assert entry == [{"name": "delay_cell", "layout": "build/gds/delay_cell.gds",
                      "schematic": "build/spice/delay_cell.spice", "ports": " ".join(delay_cell.PORTS),
                      "parasitics": "rc"}]


def test_config_rows(config):
    assert {"name": "delay", "deck": "build/benches/delay.sp"} in config["bench"]
    rows = {row["figure"].removeprefix("delay."): row for row in config["spec"] if row["figure"].startswith("delay.")}
    assert sorted(rows) == sorted(delay_cell.FIGURES)
    for row in rows.values():
        assert row["stretch"] is True
        assert row["at"] == {"temp": [27, 37]}
    assert rows["r_on_ohm"]["max"] == 300 and "min" not in rows["r_on_ohm"]
    assert rows["out_peak_ratio"]["min"] == 0.97 and "max" not in rows["out_peak_ratio"]


def test_every_full_variant_has_the_section(cases):
    for path in sorted((cases / "variants").glob("*.yaml")):
        try:
            data = yaml.safe_load(path.read_text())
        except yaml.YAMLError:
            continue
        # the photodiode cases stop at their own section and carry no later one
        if isinstance(data, dict) and {"schmitt", "guard_ring", "mim"} <= set(data):
            assert sorted(data["delay_cell"]) == sorted(NFETS + PFETS), path.name
