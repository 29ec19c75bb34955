import pathlib

import numpy as np
import pytest

from pallet_pixel.analysis import delay_hand
from pallet_pixel.analysis.delay_hand import Delays
from pallet_pixel.analysis.hand import Fit, HandError

# The fixture and its source are described in fixtures/hand/README. The
# values_*.csv cases are our edits of an earlier run's values.csv (signoff/pfm_pixel.toml
# at 4be0146, before inverter 1 was resized) and test the reader only.
VALUES = pathlib.Path(__file__).parent / "fixtures" / "hand" / "pfm_pixel.values.csv"
CASES = pathlib.Path(__file__).parent / "cases" / "delay"
VARIANT = pathlib.Path(__file__).parents[1] / "variants" / "base.yaml"
TOLERANCE = delay_hand.TOLERANCE
HAND = Delays(td_r=25.0, td_f=9.5, t_wait=26.0, td_outi_f=9.0)
# each rising delay against the falling one of the same output
PAIRS = (("td_r", "td_f"), ("t_wait", "td_outi_f"))
BAND = (1 + TOLERANCE) / (1 - TOLERANCE)
NAMES = ("td_r", "td_f", "t_wait", "td_outi_f")


def scaled(delays: Delays, name: str, factor: float) -> Delays:
    figures = {key: getattr(delays, key) for key in NAMES}
    figures[name] *= factor
    return Delays(**figures)


# a stage driven by a ramp

FIT = Fit(0.0, 0.5, 20e-6)


def delivered(t: float, fit: Fit, vdd: float, ramp: float) -> float:
    """Charge by numerical integration of the saturation current under the ramp."""
    times = np.linspace(0, t, 200001)
    gate = np.minimum(vdd * times / ramp, vdd)
    current = fit.beta / 2 * np.clip(gate - fit.vt, 0, None) ** 2
    return float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(times)))


@pytest.mark.parametrize("charge", [1e-15, 20e-15, 200e-15])
def test_ramp_time_meets_the_charge(charge):
    t = delay_hand.ramp_time(charge, FIT, 1.8, 500e-9)
    assert delivered(t, FIT, 1.8, 500e-9) == pytest.approx(charge, rel=1e-3)


def test_ramp_time_is_continuous_at_the_end_of_the_ramp():
    ramp = 500e-9
    during = FIT.beta / 2 * (1.8 / ramp) ** 2 * (ramp - FIT.vt / 1.8 * ramp) ** 3 / 3
    assert delay_hand.ramp_time(during * (1 - 1e-9), FIT, 1.8, ramp) == pytest.approx(ramp, rel=1e-6)
    assert delay_hand.ramp_time(during * (1 + 1e-9), FIT, 1.8, ramp) == pytest.approx(ramp, rel=1e-6)


def test_ramp_time_grows_with_the_charge():
    times = [delay_hand.ramp_time(charge, FIT, 1.8, 100e-9) for charge in (10e-15, 100e-15, 1e-12)]
    assert times == sorted(times) and times[0] < times[-1]


# the tolerance

@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("sign", [1, -1])
def test_tolerance_edges(name, sign):
    inside = scaled(HAND, name, 1 / (1 + sign * (TOLERANCE - 0.001)))
    past = scaled(HAND, name, 1 / (1 + sign * (TOLERANCE + 0.001)))
    assert delay_hand.compare(HAND, inside) == []
    misses = delay_hand.compare(HAND, past)
    assert len(misses) == 1 and misses[0].startswith(delay_hand.LABELS[name] + " hand")


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_fails(name, factor):
    assert len(delay_hand.compare(HAND, scaled(HAND, name, factor))) == 1


@pytest.mark.parametrize("rise, fall", PAIRS)
def test_swapped_rise_and_fall_fail(rise, fall):
    figures = {name: getattr(HAND, name) for name in NAMES}
    figures[rise], figures[fall] = figures[fall], figures[rise]
    misses = delay_hand.compare(HAND, Delays(**figures))
    assert [miss.split(" hand")[0] for miss in misses] == [delay_hand.LABELS[rise], delay_hand.LABELS[fall]]


@pytest.mark.parametrize("value", [0.0, -5.0])
def test_bench_delay_that_is_not_positive_fails(value):
    bench = Delays(td_r=value, td_f=HAND.td_f, t_wait=HAND.t_wait, td_outi_f=HAND.td_outi_f)
    assert delay_hand.compare(HAND, bench) == [f"Td_r bench {value:.1f} ns is not a positive delay"]


# bench figures

def test_reads_extracted_tt_rows():
    bench = delay_hand.read_bench(VALUES)
    assert all(getattr(bench, name) > 0 for name in NAMES)


@pytest.mark.parametrize("rise, fall", PAIRS)
def test_bench_edges_are_far_enough_apart_to_catch_a_swap(rise, fall):
    bench = delay_hand.read_bench(VALUES)
    assert getattr(bench, rise) / getattr(bench, fall) > BAND


@pytest.mark.parametrize("case, message", [
    ("values_missing_row.csv", "no delay_t_wait row at 'tt temp=27' from the layout netlist"),
    ("values_garbled.csv", "value 'nan-ish' of delay_td_rise is not a number"),
    ("values_wrong_unit.csv", "delay_td_fall is in 'us', expected ns"),
    ("values_wrong_header.csv", "header is"),
    ("values_cut_line.csv", "expected 5 fields, got 3"),
])
def test_bad_values_file_names_the_fault(case, message):
    with pytest.raises(HandError, match=message):
        delay_hand.read_bench(CASES / case)


def test_missing_values_file(tmp_path):
    with pytest.raises(HandError, match="absent.csv"):
        delay_hand.read_bench(tmp_path / "absent.csv")


def test_schematic_row_is_not_taken(tmp_path):
    lines = [line for line in VALUES.read_text().splitlines()
             if not (line.startswith("delay_td_rise,tt temp=27,") and line.endswith(",layout"))]
    lines.append("delay_td_rise,tt temp=27,87.0,ns,schematic")
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(HandError, match="no delay_td_rise row"):
        delay_hand.read_bench(path)


# the command line, errors before any simulation

def test_cli_errors_on_missing_values(capsys, tmp_path):
    assert delay_hand.main(["--variant", str(VARIANT), "--values", str(tmp_path / "absent.csv")]) == 2
    assert "delay hand check ERROR" in capsys.readouterr().out


def test_cli_errors_on_garbled_values(capsys):
    assert delay_hand.main(["--variant", str(VARIANT), "--values", str(CASES / "values_garbled.csv")]) == 2
    assert "is not a number" in capsys.readouterr().out


def test_missing_ngspice(monkeypatch, tmp_path, base_variant):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(HandError, match="ngspice is not on PATH"):
        delay_hand.run_sweep(base_variant, tmp_path / "runs")


# with the kit's models

@pytest.fixture(scope="module")
def sweep(tmp_path_factory, base_variant):
    return delay_hand.run_sweep(base_variant, tmp_path_factory.mktemp("runs"))


@pytest.fixture(scope="module")
def fitted(sweep, base_variant):
    return delay_hand.model(sweep, base_variant.vdd)


@pytest.fixture
def one_sweep(monkeypatch, sweep):
    """The command line on the module's sweep, so that ngspice runs once."""
    monkeypatch.setattr(delay_hand, "run_sweep", lambda variant, runs: sweep)


def test_switching_points_are_inside_the_swing(fitted):
    assert 0.6 < fitted.out_trip < 1.2
    assert 0.6 < fitted.outi_trip < 1.2


@pytest.mark.parametrize("rise, fall", PAIRS)
def test_rise_is_long_enough_to_tell_from_the_fall(fitted, base_variant, rise, fall):
    # a swap can only be caught if the two differ by more than the tolerance band
    ours = delay_hand.delays(base_variant, fitted)
    assert getattr(ours, rise) / getattr(ours, fall) > BAND


def test_hand_meets_the_extracted_bench(fitted, base_variant):
    assert delay_hand.compare(delay_hand.delays(base_variant, fitted), delay_hand.read_bench(VALUES)) == []


def test_cli_passes_on_the_fixture(capsys, tmp_path, one_sweep):
    assert delay_hand.main(["--variant", str(VARIANT), "--values", str(VALUES), "--runs", str(tmp_path)]) == 0
    assert capsys.readouterr().out.rstrip().endswith("delay hand check PASS")


def test_cli_fails_on_swapped_rows(capsys, tmp_path, one_sweep):
    # the fixture with Td_r and Td_f swapped at tt, 27 C
    figures = {}
    for line in VALUES.read_text().splitlines():
        fields = line.split(",")
        if fields[0] in ("delay_td_rise", "delay_td_fall") and fields[1] == "tt temp=27" and fields[4] == "layout":
            figures[fields[0]] = fields[2]
    swap = {"delay_td_rise": figures["delay_td_fall"], "delay_td_fall": figures["delay_td_rise"]}
    lines = []
    for line in VALUES.read_text().splitlines():
        fields = line.split(",")
        if fields[0] in swap and fields[1] == "tt temp=27" and fields[4] == "layout":
            fields[2] = swap[fields[0]]
        lines.append(",".join(fields))
    swapped = tmp_path / "values.csv"
    swapped.write_text("\n".join(lines) + "\n")
    status = delay_hand.main(["--variant", str(VARIANT), "--values", str(swapped), "--runs", str(tmp_path)])
    assert status == 1
    last = capsys.readouterr().out.rstrip().splitlines()[-1]
    assert last.startswith("delay hand check FAIL: Td_r hand") and "Td_f hand" in last
