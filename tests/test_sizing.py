import os
import pathlib

import numpy as np
import pytest

from pallet_pixel.analysis import sizing
from pallet_pixel.analysis.fits import Fit, FitError
from pallet_pixel.analysis.sizing import Curve, SizingError

# fixtures/charge/pfm_pixel.values.csv is build/signoff/pfm_pixel/spec/values.csv of
# our run of signoff run signoff/pfm_pixel.toml at fbecbb0 (Mr 2/2), read by the
# reader's tests; the cases below are edits of it. The hand is compared with the
# run of the current sizes in fixtures/hand (see its README).
VALUES = pathlib.Path(__file__).parent / "fixtures" / "charge" / "pfm_pixel.values.csv"
CURRENT = pathlib.Path(__file__).parent / "fixtures" / "hand" / "pfm_pixel.values.csv"
VARIANT = pathlib.Path(__file__).parents[1] / "variants" / "base.yaml"
BENCH = {"charge_mean_current": 50.0, "charge_1ua_point": 1.1}


def rows(mean: float, point: float) -> list[sizing.Figure]:
    return sizing.figures({"charge_mean_current": mean, "charge_1ua_point": point})


# square law

def test_triode_meets_saturation_at_the_edge():
    fit = Fit(0.0, 0.5, 200e-6)
    assert sizing.triode(fit, 1.3, 0.8) == pytest.approx(sizing.saturated(fit, 1.3))
    assert sizing.triode(fit, 1.3, 1.2) == pytest.approx(sizing.saturated(fit, 1.3))
    assert sizing.triode(fit, 1.3, 0.4) < sizing.saturated(fit, 1.3)
    assert sizing.triode(fit, 0.4, 0.4) == 0.0 and sizing.saturated(fit, 0.4) == 0.0


@pytest.mark.parametrize("vpd", [0.0, 0.5, 0.9])
def test_middle_balances_the_two_devices(vpd):
    mx, mr = Fit(0.9, 0.55, 400e-6), Fit(vpd, 0.5, 50e-6)
    mid = sizing.middle(1.8, vpd, mx, mr)
    assert vpd < mid < 1.8 - mx.vt
    assert sizing.saturated(mx, 1.8 - mid) == pytest.approx(sizing.triode(mr, 1.8 - vpd, mid - vpd), rel=1e-6)


def test_curve_figures():
    vpd = np.round(np.arange(0, 1.2001, 0.002), 6)
    path = Curve(vpd, 100e-6 * (1.2 - vpd) ** 2)
    assert path.at(0.5) == pytest.approx(100e-6 * 0.49)
    assert path.falls_to(1e-6) == pytest.approx(1.1, abs=1e-4)
    low, high = sizing.WINDOW
    exact = 100e-6 * ((1.2 - low) ** 3 - (1.2 - high) ** 3) / 3 / (high - low)
    assert path.mean(low, high) == pytest.approx(exact, rel=1e-4)


@pytest.mark.parametrize("currents", [[2e-6, 1.5e-6, 1.2e-6], [0.5e-6, 0.2e-6, 0.0]])
def test_curve_that_never_falls_through_fails(currents):
    with pytest.raises(SizingError, match="does not fall through"):
        Curve(np.array([0.0, 0.5, 1.0]), np.array(currents)).falls_to(1e-6)


# the comparison

@pytest.mark.parametrize("sign", [1, -1])
def test_mean_just_past_the_tolerance(sign):
    assert sizing.compare(rows(50.0 * (1 + sign * 0.249), 1.1), BENCH) == []
    misses = sizing.compare(rows(50.0 * (1 + sign * 0.251), 1.1), BENCH)
    assert len(misses) == 1 and misses[0].startswith("I0 mean over VL..VH hand ")


@pytest.mark.parametrize("sign", [1, -1])
def test_point_just_past_the_tolerance(sign):
    assert sizing.compare(rows(50.0, 1.1 + sign * 0.099), BENCH) == []
    misses = sizing.compare(rows(50.0, 1.1 + sign * 0.101), BENCH)
    assert len(misses) == 1 and misses[0].startswith("1 uA point hand ")


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_factor_of_two_fails(factor):
    misses = sizing.compare(rows(factor * 50.0, factor * 1.1), BENCH)
    assert [miss.split(" hand")[0] for miss in misses] == ["I0 mean over VL..VH", "1 uA point"]


# bench figures

def test_reads_the_tt_figures_at_the_variant_supply():
    assert sizing.read_bench(VALUES, 1.8) == {"charge_mean_current": 52.04244,
                                                         "charge_1ua_point": 1.089066}


@pytest.mark.parametrize("old, new, message", [
    ("charge_1ua_point,tt temp=27 vdd=1.8,", "charge_1ua_point,tt temp=28 vdd=1.8,",
     "no charge_1ua_point row at 'tt temp=27 vdd=1.8'"),
    ("52.04244,uA", "52.0 uA,uA", "is not a number"),
    ("52.04244,uA,layout", "52.04244,uA", "expected 5 fields, got 4"),
    ("row,where,value,unit,netlist", "row,where,value,netlist", "header is"),
])
def test_bad_bench_output_fails(tmp_path, old, new, message):
    text = VALUES.read_text()
    assert old in text
    path = tmp_path / "values.csv"
    path.write_text(text.replace(old, new))
    with pytest.raises(SizingError, match=message):
        sizing.read_bench(path, 1.8)


def test_missing_bench_output_fails(tmp_path):
    with pytest.raises(SizingError, match="No such file"):
        sizing.read_bench(tmp_path / "values.csv", 1.8)


def test_bench_at_another_supply_is_not_taken():
    with pytest.raises(SizingError, match="no charge_mean_current row at 'tt temp=27 vdd=2'"):
        sizing.read_bench(VALUES, 2.0)


# command line

def run(capsys, *arguments) -> tuple[int, list[str]]:
    status = sizing.main(["--variant", str(VARIANT), *arguments])
    return status, capsys.readouterr().out.splitlines()


def test_cli_errors_on_missing_values(capsys, tmp_path):
    status, lines = run(capsys, "--values", str(tmp_path / "absent.csv"), "--runs", str(tmp_path / "runs"))
    assert status == 2
    assert lines[-1].startswith("sizing check ERROR: ")


def test_cli_errors_without_ngspice(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    status, lines = run(capsys, "--values", str(VALUES), "--runs", str(tmp_path / "runs"))
    assert (status, lines[-1]) == (2, "sizing check ERROR: ngspice is not on PATH")


def test_cli_errors_on_ngspice_crash(capsys, monkeypatch, tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text("#!/bin/sh\nexit 139\n")
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    status, lines = run(capsys, "--values", str(VALUES), "--runs", str(tmp_path / "runs"))
    assert status == 2
    assert lines[-1].startswith("sizing check ERROR: ngspice ended with status 139")


# one real fit

@pytest.fixture(scope="module")
def sweep(tmp_path_factory, base_variant):
    return sizing.fit_sweep(base_variant, tmp_path_factory.mktemp("runs"))


def test_fits_take_each_device_at_its_body_bias(sweep):
    # Mr's source is VPD and Mx's is MID, so Mx sees more body bias and a higher Vt
    i0, mid = sizing.current(sweep, 1.8, 0.5)
    mx = sizing.fit_device(sweep, "mx", mid, *sizing.window(sweep, 1.8 - mid))
    mr = sizing.fit_device(sweep, "mr", 0.5, *sizing.window(sweep, 1.3))
    assert 0.5 < mid < 1.8 - mx.vt
    assert mx.vt > mr.vt
    # Mx 8/0.5 x 2 and Mr 5.3/1.2 drive about 0.23 mA into VPD = 0.5 V
    assert 50e-6 < i0 < 1e-3


def test_hand_within_tolerance_of_the_bench(sweep, base_variant):
    lines, misses = sizing.report(base_variant, sweep, sizing.read_bench(CURRENT, 1.8))
    assert misses == []
    assert lines[0].startswith("Charging path at tt, 27 C, VDD 1.8 V")


def test_fits_fail_outside_the_sweep(sweep):
    with pytest.raises(FitError, match="body bias 2.000 V is outside"):
        sweep.at("mr", 2.0)
