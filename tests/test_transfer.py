import pathlib
import re

import pytest

from pallet_pixel import transfer_bench
from pallet_pixel.analysis import headroom, transfer
from pallet_pixel.analysis.transfer import Agreement, DeadTime, TransferError

# values.csv holds every row the check reads at tt and fs, both temperatures,
# from the schematic as config.toml lists the pixel, with the quarter step
# equal to the normal one, the dead time at 30 nA 0.78 to 1.94% of the period
# (fs, 27 C the most), a 1.6 V corner that the joins leave out, a schematic
# Vhys and a row of the loop that the check passes over
CASES = pathlib.Path(__file__).parent / "cases" / "transfer"
VALUES = CASES / "values.csv"
LIMITS = CASES / "limits.toml"
CONFIG = CASES / "config.toml"
SUPPLIES = {"tt": 1.8, "fs": 1.8, "low": 1.6}
QUARTER = "tt ends_only=1 step_div=8000"
PASS = "transfer PASS: the quarter step agrees and the dead time is within budget"
UNMET_PASS = "transfer PASS: the quarter step agrees, the dead-time budget is unmet"
FS_37_FALL = "transfer_vpd_fall_30na,fs temp=37,97.0,us,schematic"


def edited(tmp_path, old: str, new: str, source: pathlib.Path = VALUES) -> pathlib.Path:
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


def set_value(path: pathlib.Path, row: str, where: str, value: str) -> None:
    lines = []
    for line in path.read_text().splitlines():
        fields = line.split(",")
        lines.append(",".join([*fields[:2], value, *fields[3:]]) if fields[:2] == [row, where] else line)
    path.write_text("\n".join(lines) + "\n")


def run(capsys, values=VALUES, limits=LIMITS, config=CONFIG) -> tuple[int, list[str]]:
    status = transfer.main(["check", "--values", str(values), "--limits", str(limits), "--config", str(config)])
    return status, capsys.readouterr().out.splitlines()


def test_case_passes(capsys):
    status, lines = run(capsys)
    assert status == 0
    assert lines[0] == "Transfer bench on the pixel's schematic netlist"
    assert lines[-1] == PASS
    assert "worst: +1.941% of the 30 nA period at fs, 27 C; budget 2%: met" in lines


def test_quarter_step_follows_the_bench():
    assert transfer.QUARTER == {"step_div": 4.0 * transfer_bench.STEP_DIV, "ends_only": 1.0}


# which netlist the pixel's figures come from

def test_drawn_pixel_takes_the_layout(tmp_path, capsys):
    config = edited(tmp_path, 'layout = ""', 'layout = "build/gds/pfm_pixel.gds"', CONFIG)
    assert transfer.pixel_netlist(config) == "layout"
    # the case's figures are the schematic's, which must not stand in for the layout's
    status, lines = run(capsys, config=config)
    assert status == 2
    assert lines[-1].startswith("transfer ERROR: ") and "no transfer_k_1na row from the layout netlist" in lines[-1]


@pytest.mark.parametrize("old, new, message", [
    ('name = "pfm_pixel"', 'name = "pfm_pixel_old"', "0 [[cell]] tables named pfm_pixel"),
    ('layout = ""\n', "", "the pfm_pixel cell has no layout key"),
    ("[[cell]]\nname = \"pfm_pixel\"", "[[cell]\nname = \"pfm_pixel\"", "not TOML"),
    ('name = "schmitt"', 'name = "pfm_pixel"', "2 [[cell]] tables named pfm_pixel"),
])
def test_garbled_config_fails(tmp_path, capsys, old, new, message):
    config = edited(tmp_path, old, new, CONFIG)
    with pytest.raises(TransferError, match=re.escape(message)):
        transfer.pixel_netlist(config)
    status, lines = run(capsys, config=config)
    assert status == 2 and message in lines[-1]


def test_missing_config_fails(tmp_path, capsys):
    status, lines = run(capsys, config=tmp_path / "absent.toml")
    assert status == 2 and "absent.toml" in lines[-1]


# convergence bounds, just inside and just past, either way

def test_every_compared_row_at_both_temperatures():
    agreements = transfer.convergence(VALUES, list(SUPPLIES), "schematic")
    assert len(agreements) == 16
    assert all(item.met and item.difference == 0 for item in agreements)


@pytest.mark.parametrize("row, normal, quarter, met", [
    ("transfer_k_1na", 360.5, 360.5 * 1.0049, True),
    ("transfer_k_1na", 360.5, 360.5 * 1.0051, False),
    ("transfer_k_30na", 348.0, 348.0 * 0.9951, True),
    ("transfer_k_30na", 348.0, 348.0 * 0.9949, False),
    ("transfer_period_spread_1na", 0.02, 0.519, True),
    ("transfer_period_spread_1na", 0.02, 0.521, False),
    ("transfer_period_spread_30na", 0.519, 0.02, True),
    ("transfer_period_spread_30na", 0.521, 0.02, False),
    ("transfer_vpd_max_1na", 0.85, 0.8519, True),
    ("transfer_vpd_max_1na", 0.85, 0.8521, False),
    ("transfer_vpd_min_30na", 0.331, 0.3291, True),
    ("transfer_vpd_min_30na", 0.331, 0.3289, False),
])
def test_convergence_bounds(tmp_path, capsys, row, normal, quarter, met):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.read_text())
    set_value(path, row, "tt temp=37", repr(normal))
    set_value(path, f"{row}_quarter", f"{QUARTER} temp=37", repr(quarter))
    status, lines = run(capsys, path)
    if met:
        assert (status, lines[-1]) == (0, PASS)
    else:
        assert status == 1
        assert lines[-1].startswith(f"transfer FAIL: {row} at 37 C moved ")


def test_relative_difference_is_of_the_normal_step():
    assert Agreement("transfer_k_1na", 27.0, 400.0, 402.0, "relative").difference == pytest.approx(0.5)
    assert Agreement("transfer_k_1na", 27.0, 400.0, 402.0, "relative").met
    assert not Agreement("transfer_k_1na", 27.0, 400.0, 402.1, "relative").met
    assert Agreement("transfer_vpd_max_1na", 27.0, 0.85, 0.8515, "vpd").difference == pytest.approx(1.5)


def test_quarter_step_row_at_the_wrong_step_fails(tmp_path):
    path = edited(tmp_path, f"transfer_k_1na_quarter,{QUARTER} temp=27",
                  "transfer_k_1na_quarter,tt ends_only=1 step_div=2000 temp=27")
    with pytest.raises(TransferError, match="expected the settings ends_only=1 step_div=8000"):
        transfer.convergence(path, list(SUPPLIES), "schematic")


def test_missing_quarter_step_fails(tmp_path, capsys):
    path = edited(tmp_path, f"transfer_vpd_min_30na_quarter,{QUARTER} temp=37,0.331,V,schematic\n", "")
    status, lines = run(capsys, path)
    assert (status, lines[-1]) == (2, "transfer ERROR: transfer_vpd_min_30na_quarter: no figure at tt 37 C")


# the dead time at 30 nA

def test_dead_time_by_hand():
    item = DeadTime("tt", 27.0, k_hz_per_na=350.0, fall_us=94.5, vpd_max=0.85, vpd_min=0.33, vhys=0.52)
    # T = 1 / (350 Hz/nA x 30 nA) = 95.238 us; the fall through 0.52 V of a 0.52 V swing takes all 94.5 us
    assert item.period_us == pytest.approx(95.2381, abs=1e-4)
    assert item.swing == pytest.approx(0.52)
    assert item.dead_us == pytest.approx(95.2381 - 94.5, abs=1e-4)
    assert item.share_pct == pytest.approx(0.7750, abs=1e-4)
    assert item.outside_fall_pct == pytest.approx(item.share_pct)
    # a swing 4% over Vhys counts 4% of the fall as dead time
    wider = DeadTime("tt", 27.0, 350.0, 94.5, 0.8708, 0.33, 0.52)
    assert wider.dead_us == pytest.approx(95.2381 - 94.5 / 1.04, abs=1e-4)


def test_case_dead_times():
    items = transfer.dead_times(VALUES, SUPPLIES, "schematic")
    assert [(item.corner, item.temperature) for item in items] == [("tt", 27), ("tt", 37), ("fs", 27), ("fs", 37)]
    assert [round(item.share_pct, 3) for item in items] == [0.775, 1.201, 1.941, 1.909]


def fall_for(share_pct: float, k: float, swing: float, vhys: float) -> float:
    period = 1e6 / (k * 30)
    return period * (1 - share_pct / 100) * swing / vhys


@pytest.mark.parametrize("share, met", [(1.999, True), (2.001, False)])
def test_dead_time_budget_just_either_side(tmp_path, capsys, share, met):
    fall = fall_for(share, 339.0, 0.53, 0.527)
    status, lines = run(capsys, edited(tmp_path, FS_37_FALL, f"transfer_vpd_fall_30na,fs temp=37,{fall!r},us,schematic"))
    worst = [line for line in lines if line.startswith("worst: ")]
    assert worst == [f"worst: +{share:.3f}% of the 30 nA period at fs, 37 C; budget 2%: {'met' if met else 'UNMET'}"]
    assert status == 0
    if met:
        assert lines[-1] == PASS
    else:
        assert lines[-2:] == [f"transfer UNMET (printed, gates nothing): the dead time at 30 nA is {share:.3f}% of "
                              "the period at fs, 37 C against 2%", UNMET_PASS]


def test_a_convergence_miss_fails_beside_a_dead_time_miss(tmp_path, capsys):
    path = edited(tmp_path, FS_37_FALL, f"transfer_vpd_fall_30na,fs temp=37,{fall_for(3.0, 339.0, 0.53, 0.527)!r},us,schematic")
    set_value(path, "transfer_k_1na_quarter", f"{QUARTER} temp=27", "366.0")
    status, lines = run(capsys, path)
    assert status == 1
    assert lines[-2].startswith("transfer UNMET (printed, gates nothing): the dead time at 30 nA is 3.000%")
    assert lines[-1] == "transfer FAIL: transfer_k_1na at 27 C moved +0.9655% (bound 0.5%)"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_dead_time_in_either_order(order):
    items = [DeadTime("tt", 27.0, 350.0, 94.0, 0.85, 0.33, 0.52), DeadTime("fs", 37.0, 340.0, 95.0, 0.88, 0.35, 0.53)]
    assert [item.corner for item in items] == ["tt", "fs"]
    assert items[1].share_pct > items[0].share_pct
    assert transfer.worst_dead_time(items[::order]).corner == "fs"


@pytest.mark.parametrize("first", ["tt", "fs"])
def test_worst_dead_time_in_either_file_order(tmp_path, first):
    lines = VALUES.read_text().splitlines()
    # tt, 37 C 2.5% of its period, past fs, 27 C
    lines = [line.replace("95.0,us", f"{fall_for(2.5, 348.0, 0.52, 0.518)!r},us") for line in lines]
    moved = [line for line in lines if line.startswith(("transfer_vpd_fall_30na,", "st_hysteresis,"))]
    others = [line for line in lines if line not in moved]
    moved.sort(key=lambda line: line.split(",")[1].split()[0] != first)
    path = tmp_path / "values.csv"
    path.write_text("\n".join(others + moved) + "\n")
    worst = transfer.worst_dead_time(transfer.dead_times(path, SUPPLIES, "schematic"))
    assert (worst.corner, worst.temperature, round(worst.share_pct, 3)) == ("tt", 37.0, 2.5)


@pytest.mark.parametrize("line, message", [
    (FS_37_FALL, "transfer_vpd_fall_30na: no figure at fs 37 C"),
    ("transfer_k_30na,tt temp=27,350.0,Hz/nA,schematic", "transfer_k_30na: no figure at tt 27 C"),
    ("transfer_vpd_max_30na,fs temp=27,0.88,V,schematic", "transfer_vpd_max_30na: no figure at fs 27 C"),
    ("transfer_vpd_min_30na,tt temp=37,0.331,V,schematic", "transfer_vpd_min_30na: no figure at tt 37 C"),
    ("st_hysteresis,fs temp=37,0.527,V,layout", "st_hysteresis: no figure at fs 37 C"),
    ("st_hysteresis,tt temp=27,0.52,V,layout", "st_hysteresis: no figure at tt 27 C"),
])
def test_missing_condition_fails(tmp_path, capsys, line, message):
    path = edited(tmp_path, line + "\n", "")
    with pytest.raises(TransferError, match=message):
        transfer.dead_times(path, SUPPLIES, "schematic")
    status, lines = run(capsys, path)
    assert (status, lines[-1]) == (2, f"transfer ERROR: {message}")


def test_vhys_is_never_taken_from_the_schematic(tmp_path):
    text = "\n".join(line for line in VALUES.read_text().splitlines() if not line.endswith(",V,layout"))
    path = tmp_path / "values.csv"
    path.write_text(text + "\n")
    with pytest.raises(TransferError, match="no st_hysteresis row from the layout netlist"):
        transfer.dead_times(path, SUPPLIES, "schematic")


@pytest.mark.parametrize("old, new, message", [
    (FS_37_FALL, FS_37_FALL.replace("97.0", "n/a"), "value 'n/a' of transfer_vpd_fall_30na is not a number"),
    (FS_37_FALL, FS_37_FALL.replace("97.0,us", "0.097,ms"), "transfer_vpd_fall_30na is in 'ms'"),
    (FS_37_FALL, FS_37_FALL.replace("temp=37", "temp=warm"), "'temp=warm' is not a number"),
    (FS_37_FALL, FS_37_FALL.replace("fs temp=37", "nn temp=37"), "corner 'nn' is not one of tt, fs, low"),
    (FS_37_FALL, FS_37_FALL.replace("fs temp=37", "fs vdd=1.8"), "no temp="),
    (FS_37_FALL, FS_37_FALL.replace("temp=37", "temp=37 vdd=1.6"), "expected the settings temp= alone"),
    (FS_37_FALL, FS_37_FALL + "\n" + FS_37_FALL.replace("97.0", "97.1"), "a second transfer_vpd_fall_30na row"),
    (FS_37_FALL, FS_37_FALL.replace(",schematic", ""), "expected 5 fields, got 4"),
    ("row,where,value,unit,netlist", "row,where,unit,value,netlist", "header is"),
    ("st_hysteresis,fs temp=37,0.527,", "st_hysteresis,fs temp=37,-0.527,", "must all be positive"),
    ("transfer_vpd_min_30na,fs temp=37,0.351,", "transfer_vpd_min_30na,fs temp=37,0.881,", "must all be positive"),
])
def test_garbled_values_fail(tmp_path, capsys, old, new, message):
    path = edited(tmp_path, old, new)
    with pytest.raises(TransferError, match=message):
        transfer.dead_times(path, SUPPLIES, "schematic")
    status, lines = run(capsys, path)
    assert status == 2 and lines[-1].startswith("transfer ERROR: ") and message in lines[-1]


def test_missing_values_file_fails(tmp_path, capsys):
    status, lines = run(capsys, tmp_path / "absent.csv")
    assert status == 2 and "No such file" in lines[-1]


def test_missing_limits_fails(tmp_path, capsys):
    status, lines = run(capsys, limits=tmp_path / "absent.toml")
    assert status == 2 and "absent.toml" in lines[-1]


def test_limits_without_a_corner_at_1p8_fails(tmp_path):
    with pytest.raises(TransferError, match="no corner at 1.8 V"):
        transfer.dead_times(VALUES, {"low": 1.6}, "schematic")


# the period spreads and the cost, printed

def test_every_spread_printed(capsys):
    _, lines = run(capsys)
    header = lines.index("Period spread of each point, %")
    assert lines[header + 1].split()[3:] == [str(point) for point in transfer_bench.POINTS]
    assert lines[header + 2].split() == ["tt", "27"] + [f"{0.010 + 0.001 * index:.3f}" for index in range(10)]
    assert "widest: 0.049% in transfer_period_spread_30na at fs, 37 C; the plan's 1%: within" in lines


@pytest.mark.parametrize("first, second", [("tt temp=27", "fs temp=37"), ("fs temp=37", "tt temp=27")])
def test_widest_spread_whichever_comes_first(tmp_path, capsys, first, second):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.read_text())
    set_value(path, "transfer_period_spread_7na", first, "1.2")
    set_value(path, "transfer_period_spread_3na", second, "1.1")
    _, lines = run(capsys, path)
    assert f"widest: 1.200% in transfer_period_spread_7na at {first.replace(' temp=', ', ')} C; the plan's 1%: outside" \
        in lines


@pytest.mark.parametrize("value, verdict", [("0.99", "within"), ("1.01", "over")])
def test_cost_at_the_budget_is_printed(tmp_path, capsys, value, verdict):
    path = edited(tmp_path, "transfer_time_per_period,tt temp=37,0.31,", f"transfer_time_per_period,tt temp=37,{value},")
    status, lines = run(capsys, path)
    assert status == 0
    assert (f"Cost per simulated period at T / 2000: highest {float(value):.3f} s at tt, 37 C, {verdict} the plan's 1 s"
            in lines)
    assert "at T / 8000 (tt): 1.100 s at 27 C, 1.050 s at 37 C" in lines


# the cost of one run, the bench's post

LOG = "simulated_periods = 5.0e+01\nTotal analysis time (seconds) = 4.1\nTotal analysis time (seconds) = 16.5\n"


def cost_run(tmp_path, capsys, monkeypatch, text, env=True):
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    if env:
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    else:
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status = transfer.main(["cost"])
    out = capsys.readouterr()
    return status, out.out, out.err


def test_cost_takes_the_last_analysis_time(tmp_path, capsys, monkeypatch):
    status, out, _ = cost_run(tmp_path, capsys, monkeypatch, LOG)
    assert (status, out.splitlines()) == (0, ["analysis_s = 16.5", "analysis_s_per_period = 0.33"])


@pytest.mark.parametrize("text, message", [
    (LOG.replace("simulated_periods = 5.0e+01\n", ""), "0 simulated_periods lines"),
    (LOG.replace("Total analysis", "Total elapsed"), "no 'Total analysis time' line"),
    (LOG.replace("5.0e+01", "0"), "over 0 periods"),
    (None, "No such file"),
])
def test_cost_refuses_a_bad_log(tmp_path, capsys, monkeypatch, text, message):
    status, out, err = cost_run(tmp_path, capsys, monkeypatch, text)
    assert status == 2 and out == ""
    assert err.startswith("transfer cost ERROR: ") and message in err


def test_cost_without_a_run_folder_errors(tmp_path, capsys, monkeypatch):
    status, _, err = cost_run(tmp_path, capsys, monkeypatch, LOG, env=False)
    assert status == 2 and "no --log and no SIGNOFF_DIR" in err


# our signoff run (tests/fixtures/transfer/README)

def test_signoff_run():
    run = pathlib.Path(__file__).parent / "fixtures" / "transfer" / "pfm_pixel.values.csv"
    supplies = headroom.corner_supplies()
    agreements = transfer.convergence(run, list(supplies), "schematic")
    assert all(item.met for item in agreements)
    k_30 = next(item for item in agreements if item.row == "transfer_k_30na" and item.temperature == 27)
    assert (k_30.normal, k_30.quarter) == (pytest.approx(357.769, abs=5e-4), pytest.approx(357.736, abs=5e-4))
    deads = transfer.dead_times(run, supplies, "schematic")
    assert len(deads) == 10
    worst = transfer.worst_dead_time(deads)
    assert (worst.corner, worst.temperature, round(worst.share_pct, 3)) == ("fs", 37.0, 5.072)
    # VPD falls for all but 0.09 to 0.12% of each period, and its swing lies 9 to 27 mV over the static
    # Vhys, which the formula counts as dead time
    assert all(0.09 < item.outside_fall_pct < 0.12 for item in deads)
    assert [item.corner for item in deads if item.met] == ["sf"]
    lines, failing, unmet = transfer.report("schematic", agreements, deads, transfer.spreads(run, supplies, "schematic"),
                                     transfer.times(run, supplies, "schematic"),
                                     transfer.quarter_times(run, supplies, "schematic"))
    assert failing == []
    assert unmet == ["the dead time at 30 nA is 5.072% of the period at fs, 37 C against 2%"]
