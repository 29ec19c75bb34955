import json
import pathlib

import pytest

from pallet_pixel.analysis import delay_hand, hand, kit, pixel_hand
from pallet_pixel.analysis.pixel_hand import Compared, Loop, PixelHandError
from pallet_pixel.analysis.sizing import Curve

HERE = pathlib.Path(__file__).parent
CASES = HERE / "cases" / "pixel_hand"
CONFIG = CASES / "config.toml"
VALUES = CASES / "values.csv"
VARIANT = HERE.parent / "variants" / "base.yaml"
# build/signoff/pfm_pixel.sim.cap/spec/values.csv of our runs of `signoff sim
# signoff/pfm_pixel.toml cap --corner tt`, with --schematic and without (see README)
FIXTURES = HERE / "fixtures" / "cap"

# the hand figures of make hand, make sizing and make delay-hand at tt, 27 C, rounded
PARTS = pixel_hand.Parts(hand.Thresholds(0.85, 0.30), 190.6e-6, 151.7e-6,
                         delay_hand.Delays(td_r=27.08, td_f=9.81, t_wait=28.67, td_outi_f=9.44))
FALL = 7e-9


def loop(**changes) -> Loop:
    figures = dict(c_total=5.6e-12, vh=0.85, vl=0.30, i0_mean=190e-6, i0_charge=150e-6, t_wait=28.7e-9,
                   td_r=27.1e-9, td_f=9.8e-9, t_fall=FALL)
    figures.update(changes)
    return Loop(**figures)


@pytest.fixture(scope="module")
def library():
    return kit.library("tt")


# C_total

def test_junction_mean_is_the_local_capacitance_over_a_narrow_window():
    assert pixel_hand.junction_mean(1e-15, 0.8, 0.5, 1.3, 1.3001) == pytest.approx(1e-15 / (1 + 1.3 / 0.8) ** 0.5,
                                                                                    rel=1e-4)
    assert pixel_hand.junction_mean(1e-15, 0.8, 0.0, 0.3, 1.6) == pytest.approx(1e-15)


@pytest.mark.parametrize("low, high", [(0.3, 1.6), (1.6, 0.3)])
def test_junction_mean_takes_either_order(low, high):
    assert pixel_hand.junction_mean(1e-15, 0.8, 0.5, low, high) == pytest.approx(
        pixel_hand.junction_mean(1e-15, 0.8, 0.5, 0.3, 1.6))


def test_photodiode_segment_against_ngspice(library):
    # ngspice ac at 100 kHz, one segment (area=1 perim=8.5) at 1.3 V, the models signoff uses: 1.165912 fF
    assert pixel_hand.diode(library, 1, 8.5, 1.2999, 1.3001) == pytest.approx(1.165912e-15, rel=1e-3)


def test_capacitance_terms_of_the_base_pixel(base_variant, library):
    schematic = pixel_hand.capacitance(base_variant, library, (1.0, 1.6), "schematic")
    assert schematic.units == 7 * 10 - 1
    assert schematic.mim == pytest.approx(69 * 2 * 2e-15 * 4.35 ** 2)
    # M1, M2 nfet 8/0.5, M4 pfet 0.42/2, M5 pfet 6/0.5
    assert schematic.st_input == pytest.approx(delay_hand.COX["n"] * 8 + delay_hand.COX["p"] * (0.84 + 3))
    assert 4 * 1.0e-15 < schematic.photodiode < 4 * 1.3e-15
    assert schematic.wiring == 0
    layout = pixel_hand.capacitance(base_variant, library, (1.0, 1.6), "layout")
    assert layout.wiring == pytest.approx(69 * pixel_hand.PLATE_EDGE_PER_UNIT + pixel_hand.ROUTE)
    assert layout.total == pytest.approx(schematic.total + layout.wiring)


def test_capacitance_of_another_netlist_fails(base_variant, library):
    with pytest.raises(PixelHandError, match="netlist 'extracted' is not one of layout, schematic"):
        pixel_hand.capacitance(base_variant, library, (1.0, 1.6), "extracted")


def test_a_device_on_vpd_without_a_hand_term_fails(base_variant, library, monkeypatch):
    monkeypatch.setattr(pixel_hand.pfm_pixel, "netlist",
                        lambda chosen: ".subckt pfm_pixel VDD VSS OUT VPD\n"
                                       "XR1 VPD VSS sky130_fd_pr__res_high_po_0p35 l=10\n.ends\n")
    with pytest.raises(PixelHandError, match="XR1: no hand term for sky130_fd_pr__res_high_po_0p35 on VPD"):
        pixel_hand.capacitance(base_variant, library, (1.0, 1.6), "schematic")


@pytest.mark.parametrize("line, message", [
    ("XC1 VPD VSS W=4.2 L=4.2", "no kit model"),
    ("XC1 VPD VSS sky130_fd_pr__cap_mim_m3_1 W=4.2um L=4.2", "'W=4.2um' of XC1 is not a number"),
    ("XC1 VPD VSS sky130_fd_pr__cap_mim_m3_1 W L=4.2", "'W' of XC1 is not a key=value pair"),
])
def test_garbled_device_lines_fail(line, message):
    with pytest.raises(PixelHandError, match=message):
        pixel_hand.devices(line)


def test_cap_window_from_the_deck():
    assert pixel_hand.cap_window() == (1.0, 1.6)


@pytest.mark.parametrize("old, new", [
    (".param v_low = 1.0", ".param v_lower = 1.0"),
    (".param v_low = 1.0", ".param v_low = 1.7"),
    (".param v_low = 1.0", ".param v_low = 1.0V"),
])
def test_cap_deck_without_its_levels_fails(tmp_path, old, new):
    text = pixel_hand.CAP_DECK.read_text()
    assert old in text
    deck = tmp_path / "cap.sp"
    deck.write_text(text.replace(old, new))
    with pytest.raises(PixelHandError, match="cap.sp: "):
        pixel_hand.cap_window(deck)


def test_missing_cap_deck_fails(tmp_path):
    with pytest.raises(kit.KitError, match="No such file"):
        pixel_hand.cap_window(tmp_path / "cap.sp")


# the loop

def test_period_and_gain():
    chosen = loop()
    charge = 5.6e-12 * 0.55 / (150e-6 - 10e-9)
    assert chosen.period(10e-9) == pytest.approx(5.6e-12 * 0.55 / 10e-9 + 28.7e-9 + charge)
    assert chosen.k(10) == pytest.approx(1 / chosen.period(10e-9) / 10)


def test_pulse_carries_td_f_and_loses_td_r():
    base = loop().t_pulse(30e-9)
    assert loop(td_f=10.8e-9).t_pulse(30e-9) == pytest.approx(base + 1e-9)
    assert loop(td_r=28.1e-9).t_pulse(30e-9) == pytest.approx(base - 1e-9)
    assert base == pytest.approx(9.8e-9 + 28.7e-9 - 27.1e-9 + 5.6e-12 * 0.55 / (150e-6 - 30e-9) + FALL / 2)
    assert loop().t_pulse_plan() == pytest.approx(9.8e-9 + 5.6e-12 * 0.55 / 190e-6)


def test_charge_currents_of_a_falling_current():
    vpd = [0.2 + 0.01 * step for step in range(80)]
    path = Curve(pytest.importorskip("numpy").array(vpd),
                 pytest.importorskip("numpy").array([300e-6 * (1.0 - v) for v in vpd]))
    mean, charge = pixel_hand.charge_currents(path, 0.3, 0.85)
    assert mean == pytest.approx(300e-6 * (1 - 0.575), rel=1e-3)
    # the harmonic mean of 300 uA * (1 - V): 0.55 / (ln(0.7 / 0.15) / 300 uA)
    assert charge == pytest.approx(0.55 * 300e-6 / 1.540445, rel=1e-3)
    assert charge < mean


def test_charge_current_that_stops_inside_the_swing_fails():
    numpy = pytest.importorskip("numpy")
    vpd = numpy.round(numpy.arange(0, 1.2, 0.01), 6)
    path = Curve(vpd, numpy.clip(300e-6 * (0.7 - vpd), 0, None))
    with pytest.raises(PixelHandError, match="the hand I0 stops between VL 0.300 V and VH 0.850 V"):
        pixel_hand.charge_currents(path, 0.3, 0.85)


# tolerances

@pytest.mark.parametrize("tolerance", [pixel_hand.C_TOTAL_TOLERANCE, pixel_hand.K_TOLERANCE,
                                       pixel_hand.PULSE_TOLERANCE])
@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_each_tolerance(tolerance, sign):
    inside = Compared("figure", "bench.figure", "unit", 100 * (1 + sign * (tolerance - 0.001)), 100, tolerance)
    outside = Compared("figure", "bench.figure", "unit", 100 * (1 + sign * (tolerance + 0.001)), 100, tolerance)
    assert inside.miss() is None
    assert outside.miss().startswith("figure hand ")


@pytest.mark.parametrize("tolerance", [pixel_hand.C_TOTAL_TOLERANCE, pixel_hand.K_TOLERANCE,
                                       pixel_hand.PULSE_TOLERANCE])
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_a_factor_of_two_fails(tolerance, factor):
    assert Compared("figure", "bench.figure", "unit", factor * 100, 100, tolerance).miss() is not None


def test_pulse_catches_td_r_and_td_f_mixed_up(base_variant, library):
    capacity = pixel_hand.capacitance(base_variant, library, (0.30, 0.85), "layout")
    right = pixel_hand.loop_of(capacity, PARTS)
    bench = {pixel_hand.CAP_FIGURE: 1e12 * capacity.total, pixel_hand.PULSE_FIGURE: 1e6 * right.t_pulse(30e-9),
             **{pixel_hand.K_FIGURE.format(point=point): right.k(point) for point in pixel_hand.POINTS}}
    assert pixel_hand.misses(pixel_hand.compared(capacity, right, bench)) == []
    td_r, td_f = right.td_r, right.td_f
    for wrong in (loop_with(right, td_f=td_r), loop_with(right, td_r=td_f), loop_with(right, td_r=td_f, td_f=td_r)):
        rows = pixel_hand.compared(None, wrong, bench)
        # the comparison catches the mix-up; T_pulse is a listed miss that gates nothing
        assert pixel_hand.misses(rows) == []
        found = pixel_hand.listed_misses(rows)
        assert [miss.split(" hand")[0] for miss in found] == ["T_pulse at 30 nA"]


def loop_with(chosen: Loop, **changes) -> Loop:
    return Loop(**{**chosen.__dict__, **changes})


def test_bench_that_is_not_positive_fails():
    assert Compared("C_total", "cap.c_total_pf", "pF", 5.6, 0.0, 0.05).miss() == "C_total bench 0 pF is not positive"


# bench figures

def test_reads_every_figure_through_its_rows():
    bench = pixel_hand.read_bench(VALUES, pixel_hand.bench_units(False), "layout", CONFIG)
    assert bench[pixel_hand.CAP_FIGURE] == 5.6245
    assert bench["transfer.k_1na_hz_per_na"] == 351.8
    # the quarter-step row gives k at 30 nA under another where column only
    assert bench["transfer.k_30na_hz_per_na"] == 346.0
    assert bench[pixel_hand.PULSE_FIGURE] == 0.0411
    assert len(bench) == 12


def test_reads_the_schematic_figure_when_asked():
    assert pixel_hand.read_bench(VALUES, pixel_hand.bench_units(True), "schematic", CONFIG) == {
        pixel_hand.CAP_FIGURE: 5.3022}


@pytest.mark.parametrize("old, new, message", [
    ("transfer_k_7na,tt temp=27,", "transfer_k_7na,tt temp=28,", "no row gives transfer.k_7na_hz_per_na at 'tt temp=27'"),
    ("346.1,Hz/nA", "346.1 Hz/nA,Hz/nA", "is not a number"),
    ("pulse_width,tt temp=27,0.0411,us,layout", "pulse_width,tt temp=27,0.0411,us", "expected 5 fields, got 4"),
    ("cap_c_total_quarter_step,tt ramp_steps=8000", "cap_c_total_quarter_step,tt temp=27",
     "the rows of cap.c_total_pf disagree at 'tt temp=27'"),
    ("5.6245,pF,layout\ncap_c_total,tt temp=37", "5.6245,nF,layout\ncap_c_total,tt temp=37", "in 'nF', expected pF"),
    ("row,where,value,unit,netlist", "row,where,value,netlist", "header is"),
])
def test_bad_bench_output_fails(tmp_path, old, new, message):
    text = VALUES.read_text()
    assert old in text
    path = tmp_path / "values.csv"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(PixelHandError, match=message):
        pixel_hand.read_bench(path, pixel_hand.bench_units(False), "layout", CONFIG)


def test_missing_bench_output_fails(tmp_path):
    with pytest.raises(PixelHandError, match="No such file"):
        pixel_hand.read_bench(tmp_path / "values.csv", pixel_hand.bench_units(False), "layout", CONFIG)


def test_schematic_run_without_transfer_figures_fails():
    with pytest.raises(PixelHandError, match="no transfer_k_1na row from the schematic netlist"):
        pixel_hand.read_bench(VALUES, pixel_hand.bench_units(False), "schematic", CONFIG)


@pytest.mark.parametrize("old, new, message", [
    ('figure = "transfer.k_5na_hz_per_na"', 'figure = "transfer.k_5na"', "no \\[\\[spec\\]\\] of .* prints transfer.k_5na_hz_per_na"),
    ('unit = "pF"', 'unit = "fF"', "row cap_c_total gives cap.c_total_pf in 'fF', expected pF"),
    ('include = "tests/cases/pixel_hand/limits.toml"', 'include = "tests/cases/pixel_hand/absent.toml"',
     "absent.toml: No such file"),
    ('name = "cap_c_total"\n', '', "a \\[\\[spec\\]\\] without a name and a figure"),
    ('stretch = true', 'stretch = true =', "not TOML"),
])
def test_bad_configuration_fails(tmp_path, old, new, message):
    text = CONFIG.read_text()
    assert old in text
    config = tmp_path / "config.toml"
    config.write_text(text.replace(old, new, 1))
    with pytest.raises(PixelHandError, match=message):
        pixel_hand.read_bench(VALUES, pixel_hand.bench_units(False), "layout", config)


def test_quarter_step_figure():
    assert pixel_hand.quarter_step(VALUES, "layout", CONFIG) == 5.6244
    assert pixel_hand.quarter_step(FIXTURES / "pfm_pixel.schematic.values.csv", "schematic",
                                   pixel_hand.ROOT / "signoff" / "pfm_pixel.toml") == 5.3021885


@pytest.mark.parametrize("new, message", [
    ("", "no cap_c_total_quarter_step row from the layout netlist"),
    ("cap_c_total_quarter_step,ss ramp_steps=8000,5.6244,pF,layout", "0 values of cap.c_total_pf at a quarter"),
    ("cap_c_total_quarter_step,tt ramp_steps=8000,5.6244,pF,layout\ncap_c_total,tt ramp_steps=8000,5.6,pF,layout",
     "2 values of cap.c_total_pf at a quarter"),
])
def test_quarter_step_figure_missing_or_doubled_fails(tmp_path, new, message):
    old = "cap_c_total_quarter_step,tt ramp_steps=8000,5.6244,pF,layout"
    text = VALUES.read_text()
    assert old in text
    path = tmp_path / "values.csv"
    path.write_text(text.replace(old, new))
    with pytest.raises(PixelHandError, match=message):
        pixel_hand.quarter_step(path, "layout", CONFIG)


@pytest.mark.parametrize("sign", [1, -1])
def test_quarter_step_just_past_its_bound(sign):
    bound = pixel_hand.STEP_BOUND
    assert pixel_hand.step_miss(5.0, 5.0 * (1 + sign * 0.99 * bound)) is None
    assert pixel_hand.step_miss(5.0, 5.0 * (1 + sign * 1.01 * bound)).startswith(
        "C_total at a quarter of the cap bench's step moves by")


def test_the_project_configuration_prints_the_cap_figure():
    rows = pixel_hand.figure_rows()
    assert ("cap_c_total", "pF") in rows[pixel_hand.CAP_FIGURE]
    assert rows[pixel_hand.PULSE_FIGURE] == [("pulse_width", "us")]


# command line

def run(capsys, monkeypatch, *arguments, config=CONFIG) -> tuple[int, list[str]]:
    monkeypatch.setattr(pixel_hand, "CONFIG", config)
    monkeypatch.setattr(pixel_hand, "parts", lambda variant, runs: PARTS)
    status = pixel_hand.main(["--variant", str(VARIANT), *arguments])
    return status, capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("netlist", ["schematic", "layout"])
def test_cli_cap_alone_on_our_runs(capsys, monkeypatch, netlist):
    status, lines = run(capsys, monkeypatch, "--values", str(FIXTURES / f"pfm_pixel.{netlist}.values.csv"),
                        "--netlist", netlist, "--only-cap", config=pixel_hand.ROOT / "signoff" / "pfm_pixel.toml")
    assert (status, lines[-1]) == (0, "pixel hand check PASS (C_total alone)")
    assert any(line.startswith("C_total ") and "pF" in line for line in lines)


def test_cli_compares_all_figures(capsys, monkeypatch, tmp_path):
    record = tmp_path / "pixel.json"
    status, lines = run(capsys, monkeypatch, "--values", str(VALUES), "--json", str(record))
    assert (status, lines[-1]) == (0, "pixel hand check PASS")
    data = json.loads(record.read_text())
    assert data["netlist"] == "layout"
    assert [row["figure"] for row in data["compared"]] == [
        pixel_hand.CAP_FIGURE, *(pixel_hand.K_FIGURE.format(point=point) for point in pixel_hand.POINTS),
        pixel_hand.PULSE_FIGURE]
    assert all(row["met"] for row in data["compared"])


def test_cli_fails_on_a_quarter_step_miss(capsys, monkeypatch, tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.read_text().replace("tt ramp_steps=8000,5.6244,", "tt ramp_steps=8000,5.64,"))
    status, lines = run(capsys, monkeypatch, "--values", str(path))
    assert status == 1
    assert lines[-1].startswith("pixel hand check FAIL: C_total at a quarter of the cap bench's step moves by +0.276%")


def test_cli_fails_on_a_miss(capsys, monkeypatch, tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.read_text().replace("cap_c_total,tt temp=27,5.6245,", "cap_c_total,tt temp=27,5.0,"))
    status, lines = run(capsys, monkeypatch, "--values", str(path))
    assert status == 1
    assert lines[-1].startswith("pixel hand check FAIL: C_total hand 5.62")


@pytest.mark.parametrize("arguments", [["--netlist", "schematic"], []])
def test_cli_errors_on_missing_or_absent_figures(capsys, monkeypatch, tmp_path, arguments):
    values = VALUES if arguments else tmp_path / "absent.csv"
    status, lines = run(capsys, monkeypatch, "--values", str(values), *arguments)
    assert status == 2
    assert lines[-1].startswith("pixel hand check ERROR: ")


def test_cli_errors_without_the_kit(capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    status, lines = run(capsys, monkeypatch, "--values", str(VALUES))
    assert (status, lines[-1]) == (2, "pixel hand check ERROR: PDK_ROOT is not set")
