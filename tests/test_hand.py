import csv
import json
import math
import os
import pathlib

import pytest

from pallet_pixel.analysis import hand
from pallet_pixel.analysis.fits import Fit
from pallet_pixel.analysis.hand import HandError, Thresholds

# The fixture and its source are described in fixtures/hand/README. fits_tt.json
# was written by python -m pallet_pixel.analysis.hand --write-fits for
# variants/base.yaml on that fixture (the fits need only the kit's models). The
# values_*.csv cases are edits of a values.csv of an earlier run, before the
# Schmitt trigger was resized, and test the reader only.
FIXTURE = pathlib.Path(__file__).parent / "fixtures" / "hand" / "pfm_pixel.values.csv"
CASES = pathlib.Path(__file__).parent / "cases" / "hand"
FITS = CASES / "fits_tt.json"


def fixture_rows() -> dict[str, float]:
    """The tt, 27 C layout rows of the fixture, read without the code under test."""
    found = {}
    with FIXTURE.open() as stream:
        for row in csv.DictReader(stream):
            if row["where"] == "tt temp=27" and row["netlist"] == "layout":
                found[row["row"]] = float(row["value"])
    return found


ROWS = fixture_rows()
BENCH = Thresholds(ROWS["st_high_threshold"], ROWS["st_low_threshold"])


# formulas

def test_textbook_forms_when_the_opposing_devices_are_off():
    # M4 off at VH and the pair off at VL leave M2 and M5 at threshold
    vt, off = 0.5, Fit(0.0, 1.8, 1e-6)
    m1, m3 = Fit(0.0, vt, 4e-4), Fit(0.0, vt, 1e-4)
    vh, _ = hand.high_threshold(1.8, m1, Fit(0.0, vt, 2e-4), m3, off)
    assert vh == pytest.approx(hand.high_threshold_equal(1.8, 2.0, vt)) == pytest.approx(2.8 / 3)
    m4, m6 = Fit(0.0, vt, 4e-6), Fit(0.0, vt, 1e-6)
    vl, _ = hand.low_threshold(1.8, off, off, m4, Fit(0.0, vt, 1e-6), m6)
    assert vl == pytest.approx(hand.low_threshold_equal(1.8, 2.0, vt)) == pytest.approx(2.6 / 3)


HIGH_CASES = [
    # M1, M2, M3, M4 as in the fitted case, then with other ratios and thresholds
    (Fit(0, 0.48, 3.7e-3), Fit(0.46, 0.31, 20e-6), Fit(0.46, 0.58, 875e-6), Fit(0, 0.80, 5.9e-6)),
    (Fit(0, 0.5, 4e-4), Fit(0.3, 0.6, 1e-4), Fit(0.3, 0.4, 1e-4), Fit(0, 0.7, 3e-5)),
]


@pytest.mark.parametrize("m1, m2, m3, m4", HIGH_CASES)
def test_high_threshold_balances_both_pairs(m1, m2, m3, m4):
    vh, x = hand.high_threshold(1.8, m1, m2, m3, m4)
    assert m1.beta * (vh - m1.vt) ** 2 == pytest.approx(m3.beta * (1.8 - x - m3.vt) ** 2)
    assert m2.beta * (vh - x - m2.vt) ** 2 == pytest.approx(m4.beta * (1.8 - vh - m4.vt) ** 2)
    assert vh - x > m2.vt


LOW_CASES = [
    (Fit(0, 0.22, 12.8e-6), Fit(0, 0.22, 12.8e-6), Fit(0, 0.90, 14.3e-6), Fit(0.63, 0.77, 4.1e-6),
     Fit(0.63, 1.02, 230e-6)),
    (Fit(0, 0.3, 40e-6), Fit(0, 0.3, 10e-6), Fit(0, 0.6, 4e-6), Fit(0.5, 0.7, 8e-6), Fit(0.5, 0.6, 1e-6)),
]


@pytest.mark.parametrize("m1, m2, m4, m5, m6", LOW_CASES)
def test_low_threshold_balances_both_pairs(m1, m2, m4, m5, m6):
    vl, y = hand.low_threshold(1.8, m1, m2, m4, m5, m6)
    pair = 1 / (1 / m1.beta + 1 / m2.beta)
    assert m4.beta * (1.8 - vl - m4.vt) ** 2 == pytest.approx(m6.beta * (y - m6.vt) ** 2)
    assert m5.beta * (y - vl - m5.vt) ** 2 == pytest.approx(pair * (vl - m1.vt) ** 2)
    assert y - vl > m5.vt


def test_stronger_pull_up_raises_vh():
    m1, m2, m3, m4 = HIGH_CASES[0]
    weak, _ = hand.high_threshold(1.8, m1, m2, m3, m4)
    strong, _ = hand.high_threshold(1.8, m1, m2, m3, Fit(m4.bias, m4.vt, 4 * m4.beta))
    assert strong > weak


def test_stronger_input_pair_lowers_vl():
    m1, m2, m4, m5, m6 = LOW_CASES[0]
    weak, _ = hand.low_threshold(1.8, m1, m2, m4, m5, m6)
    strong, _ = hand.low_threshold(1.8, *(Fit(m.bias, m.vt, 4 * m.beta) for m in (m1, m2)), m4, m5, m6)
    assert strong < weak


def test_equal_form_uses_rail_devices():
    fits = hand.read_fits(FITS)
    equal = hand.thresholds_equal(1.8, fits)
    m1, m3 = fits["vh"]["m1"], fits["vh"]["m3"]
    r_n = math.sqrt(m1.beta / m3.beta)
    assert equal.vh == pytest.approx((1.8 + r_n * m1.vt) / (1 + r_n))


# comparison with the bench

@pytest.mark.parametrize("figure", ["vh", "vl"])
@pytest.mark.parametrize("sign", [1, -1])
def test_tolerance_edges(figure, sign):
    def moved(offset):
        values = {"vh": BENCH.vh, "vl": BENCH.vl}
        values[figure] += sign * offset
        return Thresholds(**values)

    assert hand.compare(moved(0.99 * hand.TOLERANCE), BENCH) == []
    misses = hand.compare(moved(1.01 * hand.TOLERANCE), BENCH)
    assert misses and misses[0].startswith(f"{figure.upper()} hand ")


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_factor_of_two_on_vl_fails(factor):
    misses = hand.compare(Thresholds(BENCH.vh, factor * BENCH.vl), BENCH)
    assert any(miss.startswith("VL ") for miss in misses)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_factor_of_two_on_vh_fails(factor):
    misses = hand.compare(Thresholds(factor * BENCH.vh, BENCH.vl), BENCH)
    assert any(miss.startswith("VH ") for miss in misses)


def test_swapped_thresholds_fail():
    misses = hand.compare(Thresholds(BENCH.vl, BENCH.vh), BENCH)
    assert [miss.split()[0] for miss in misses] == ["VH", "VL", "Vhys"]


def test_tolerance_fails_halved_vl_with_margin():
    assert hand.TOLERANCE < 0.6 * (BENCH.vl / 2)


def test_fitted_case_is_within_tolerance():
    fits = hand.read_fits(FITS)
    assert hand.compare(hand.thresholds(1.8, fits), hand.read_bench(FIXTURE)) == []


# values file

def test_reads_extracted_tt_rows():
    bench = hand.read_bench(FIXTURE)
    assert (bench.vh, bench.vl) == (BENCH.vh, BENCH.vl)
    assert bench.vhys == pytest.approx(ROWS["st_hysteresis"])


@pytest.mark.parametrize("case, message", [
    ("values_missing_row.csv", r"no st_low_threshold row at 'tt temp=27'"),
    ("values_empty_value.csv", r":12: value '' of st_low_threshold is not a number"),
    ("values_cut_line.csv", r":2: expected 5 fields, got 2"),
    ("values_wrong_header.csv", r"header is 'row,where,unit,value,netlist'"),
    ("values_swapped.csv", r"st_hysteresis 0.5702122 is not st_high_threshold - st_low_threshold"),
])
def test_bad_values_file_names_the_fault(case, message):
    with pytest.raises(HandError, match=message):
        hand.read_bench(CASES / case)


def test_missing_values_file(tmp_path):
    with pytest.raises(HandError, match="No such file"):
        hand.read_bench(tmp_path / "values.csv")


def test_row_from_schematic_netlist_is_not_taken(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(edited({"st_low_threshold": lambda fields: [*fields[:4], "schematic"]}))
    with pytest.raises(HandError, match="no st_low_threshold row .* from the layout netlist"):
        hand.read_bench(path)


def edited(changes) -> str:
    """The fixture with the fields of each named row at tt, 27 C from the layout passed through its change."""
    lines = []
    for line in FIXTURE.read_text().splitlines():
        fields = line.split(",")
        if fields[0] in changes and fields[1] == "tt temp=27" and fields[4] == "layout":
            fields = changes[fields[0]](fields)
        lines.append(",".join(fields))
    return "\n".join(lines) + "\n"


# command line

def run(capsys, *arguments) -> tuple[int, list[str]]:
    status = hand.main(["--variant", str(CASES.parents[2] / "variants" / "base.yaml"), *arguments])
    return status, capsys.readouterr().out.splitlines()


def test_cli_passes_with_fitted_case(capsys, tmp_path):
    status, lines = run(capsys, "--values", str(FIXTURE), "--fits", str(FITS),
                        "--write-fits", str(tmp_path / "fits.json"))
    assert (status, lines[-1]) == (0, "hand check PASS")
    assert any(line.startswith("M6      pfet 3/0.5") for line in lines)
    assert hand.read_fits(tmp_path / "fits.json") == hand.read_fits(FITS)


def test_cli_fails_on_halved_vl(capsys, tmp_path):
    # Vhys follows the halved VL, so the file stays consistent
    vl = ROWS["st_low_threshold"] / 2
    vhys = ROWS["st_high_threshold"] - vl
    path = tmp_path / "values.csv"
    path.write_text(edited({"st_low_threshold": lambda fields: [*fields[:2], repr(vl), *fields[3:]],
                            "st_hysteresis": lambda fields: [*fields[:2], repr(vhys), *fields[3:]]}))
    status, lines = run(capsys, "--values", str(path), "--fits", str(FITS))
    assert status == 1
    assert lines[-1].startswith("hand check FAIL: VL hand ")


@pytest.mark.parametrize("case", ["values_missing_row.csv", "values_empty_value.csv", "values_wrong_header.csv"])
def test_cli_errors_on_bad_values(capsys, case):
    status, lines = run(capsys, "--values", str(CASES / case), "--fits", str(FITS))
    assert status == 2
    assert lines[-1].startswith("hand check ERROR: ")


def test_cli_errors_on_bad_fits(capsys, tmp_path):
    data = json.loads(FITS.read_text())
    data["vl"]["m6"]["beta"] = "12.3u"
    path = tmp_path / "fits.json"
    path.write_text(json.dumps(data))
    status, lines = run(capsys, "--values", str(FIXTURE), "--fits", str(path))
    assert status == 2
    assert lines[-1].endswith("vl.m6.beta is '12.3u', not a number")


@pytest.mark.parametrize("side, name", [("vh", None), ("vl", "m5")])
def test_fits_without_a_fold_or_device_fail(tmp_path, side, name):
    data = json.loads(FITS.read_text())
    if name:
        del data[side][name]
    else:
        del data[side]
    path = tmp_path / "fits.json"
    path.write_text(json.dumps(data))
    with pytest.raises(HandError, match="expected the fits of the folds" if name is None else f"{side} needs"):
        hand.read_fits(path)


# ngspice

def fake_ngspice(folder: pathlib.Path, script: str) -> str:
    folder.mkdir()
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script + "\n")
    path.chmod(0o755)
    return f"{folder}{os.pathsep}{os.environ['PATH']}"


def test_missing_ngspice(monkeypatch, tmp_path, base_variant):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(HandError, match="ngspice is not on PATH"):
        hand.run_sweep(base_variant, tmp_path / "runs")


def test_ngspice_crash(monkeypatch, tmp_path, base_variant):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "echo segfault; exit 139"))
    with pytest.raises(HandError, match="ngspice ended with status 139"):
        hand.run_sweep(base_variant, tmp_path / "runs")


def test_ngspice_without_output(monkeypatch, tmp_path, base_variant):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "exit 0"))
    with pytest.raises(HandError, match="ngspice wrote no sweep.txt, see .*fit.log"):
        hand.run_sweep(base_variant, tmp_path / "runs")


def test_ngspice_short_output(monkeypatch, tmp_path, base_variant):
    header = "v-sweep v(bias) " + " ".join(f"i(vm{index})" for index in range(1, 7))
    monkeypatch.setenv("PATH", fake_ngspice(
        tmp_path / "bin", f"printf '{header}\\n0 0 1 1 1 1 1 1\\n' > sweep.txt"))
    with pytest.raises(HandError, match="1 rows of 8"):
        hand.run_sweep(base_variant, tmp_path / "runs")


@pytest.fixture(scope="module")
def sweep(tmp_path_factory, base_variant):
    return hand.run_sweep(base_variant, tmp_path_factory.mktemp("runs"))


def test_m1_fit_is_sane(sweep):
    # nfet_01v8_lvt 8/0.5 in strong inversion
    fit = hand.fit_device(sweep, "m1", 0.0, 0.7, 0.9)
    assert 0.3 < fit.vt < 0.6
    assert 1e-3 < fit.beta < 1e-2


def test_solve_reproduces_fitted_case(sweep):
    fits = hand.solve(sweep, 1.8)
    for side, group in hand.read_fits(FITS).items():
        for name, fit in group.items():
            assert fits[side][name].vt == pytest.approx(fit.vt, abs=1e-3)
            assert fits[side][name].beta == pytest.approx(fit.beta, rel=1e-2)
            assert fits[side][name].bias == pytest.approx(fit.bias, abs=1e-3)
