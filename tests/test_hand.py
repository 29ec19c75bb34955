import json
import math
import os
import pathlib

import pytest

from pallet_pixel.analysis import hand
from pallet_pixel.analysis.hand import HandError, Thresholds

# pfm_pixel.values.csv is a copy of build/signoff/pfm_pixel/spec/values.csv from
# our signoff run of the extracted hysteresis bench. The values_*.csv cases are
# edits of it, and fits_tt.json was written by --write-fits for variants/base.yaml.
CASES = pathlib.Path(__file__).parent / "cases" / "hand"
VALUES = CASES / "pfm_pixel.values.csv"
FITS = CASES / "fits_tt.json"
BENCH = Thresholds(0.8046055, 0.2343933)


# formulas

def test_equal_thresholds_give_textbook_form():
    assert hand.high_threshold_equal(1.8, 1.0, 0.5) == pytest.approx(1.15)
    assert hand.low_threshold_equal(1.8, 1.0, 0.5) == pytest.approx(0.65)
    assert hand.high_threshold(1.8, 2e-4, 2e-4, 0.5, 0.5, 0.5) == pytest.approx(1.15)
    assert hand.low_threshold(1.8, 3e-6, 3e-6, 0.5, 0.5, 0.5) == pytest.approx(0.65)

    # r = 2: VH = (1.8 + 1.0) / 3, VL = 2 * 1.3 / 3
    assert hand.high_threshold(1.8, 4e-4, 1e-4, 0.5, 0.5, 0.5) == pytest.approx(2.8 / 3)
    assert hand.low_threshold(1.8, 4e-6, 1e-6, 0.5, 0.5, 0.5) == pytest.approx(2.6 / 3)


@pytest.mark.parametrize("beta1, beta3, vt1, vt2, vt3", [
    (257e-6, 12e-6, 0.58, 0.60, 0.51),
    (4e-4, 1e-4, 0.5, 0.6, 0.4),
    (50e-6, 50e-6, 0.45, 0.7, 0.55),
])
def test_high_threshold_balances_m1_and_m3(beta1, beta3, vt1, vt2, vt3):
    vh = hand.high_threshold(1.8, beta1, beta3, vt1, vt2, vt3)
    x = vh - vt2
    assert beta1 * (vh - vt1) ** 2 == pytest.approx(beta3 * (1.8 - x - vt3) ** 2)


@pytest.mark.parametrize("beta4, beta6, vt4, vt5, vt6", [
    (5.6e-6, 97e-6, 0.90, 0.95, 0.98),
    (4e-6, 1e-6, 0.5, 0.6, 0.4),
])
def test_low_threshold_balances_m4_and_m6(beta4, beta6, vt4, vt5, vt6):
    vl = hand.low_threshold(1.8, beta4, beta6, vt4, vt5, vt6)
    y = vl + vt5
    assert beta4 * (1.8 - vl - vt4) ** 2 == pytest.approx(beta6 * (y - vt6) ** 2)


def test_equal_form_uses_rail_devices():
    fits = hand.read_fits(FITS)
    equal = hand.thresholds_equal(1.8, fits)
    r_n = math.sqrt(fits["m1"].beta / fits["m3"].beta)
    assert equal.vh == pytest.approx((1.8 + r_n * fits["m1"].vt) / (1 + r_n))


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
    assert hand.compare(hand.thresholds(1.8, fits), hand.read_bench(VALUES)) == []


# values file

def test_reads_extracted_tt_rows():
    bench = hand.read_bench(VALUES)
    assert (bench.vh, bench.vl) == (BENCH.vh, BENCH.vl)
    assert bench.vhys == pytest.approx(0.5702122)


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
    text = VALUES.read_text().replace("0.2343933,V,layout", "0.2343933,V,schematic")
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(HandError, match="no st_low_threshold row .* from the layout netlist"):
        hand.read_bench(path)


# command line

def run(capsys, *arguments) -> tuple[int, list[str]]:
    status = hand.main(["--variant", str(CASES.parents[2] / "variants" / "base.yaml"), *arguments])
    return status, capsys.readouterr().out.splitlines()


def test_cli_passes_with_fitted_case(capsys, tmp_path):
    status, lines = run(capsys, "--values", str(VALUES), "--fits", str(FITS),
                        "--write-fits", str(tmp_path / "fits.json"))
    assert (status, lines[-1]) == (0, "hand check PASS")
    assert any(line.startswith("M6      pfet 1/0.45") for line in lines)
    assert hand.read_fits(tmp_path / "fits.json") == hand.read_fits(FITS)


def test_cli_fails_on_halved_vl(capsys):
    status, lines = run(capsys, "--values", str(CASES / "values_vl_halved.csv"), "--fits", str(FITS))
    assert status == 1
    assert lines[-1].startswith("hand check FAIL: VL hand ")


@pytest.mark.parametrize("case", ["values_missing_row.csv", "values_empty_value.csv", "values_wrong_header.csv"])
def test_cli_errors_on_bad_values(capsys, case):
    status, lines = run(capsys, "--values", str(CASES / case), "--fits", str(FITS))
    assert status == 2
    assert lines[-1].startswith("hand check ERROR: ")


def test_cli_errors_on_bad_fits(capsys, tmp_path):
    data = json.loads(FITS.read_text())
    data["m3"]["beta"] = "12.3u"
    path = tmp_path / "fits.json"
    path.write_text(json.dumps(data))
    status, lines = run(capsys, "--values", str(VALUES), "--fits", str(path))
    assert status == 2
    assert lines[-1].endswith("m3.beta is '12.3u', not a number")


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
    fit = hand.fit_device(sweep, "m1", 0.0, 0.7, 0.9)
    assert 0.3 < fit.vt < 0.9
    assert 100e-6 < fit.beta < 500e-6


def test_solve_reproduces_fitted_case(sweep):
    fits = hand.solve(sweep, 1.8)
    for name, fit in hand.read_fits(FITS).items():
        assert fits[name].vt == pytest.approx(fit.vt, abs=1e-3)
        assert fits[name].beta == pytest.approx(fit.beta, rel=1e-2)
        assert fits[name].bias == pytest.approx(fit.bias, abs=1e-3)
