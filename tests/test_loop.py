import math
import pathlib

import pytest

from pallet_pixel.analysis import headroom, loop
from pallet_pixel.analysis.loop import Agreement, Join, LoopError, Supply

# values.csv holds every row the check reads at tt and fs, both temperatures,
# with the quarter step equal to the normal one and each VPD maximum 10 and
# 5 mV above VH, the 10 nA point at 1.6 V 8 (tt) and 4 mV (fs) above VH at
# 1.6 V, and the supply estimate's inputs at tt, 27 C, plus lines it must
# pass over
CASES = pathlib.Path(__file__).parent / "cases" / "loop"
VALUES = CASES / "values.csv"
LIMITS = CASES / "limits.toml"
SUPPLIES = {"tt": 1.8, "fs": 1.8, "low": 1.6}
QUARTER = "tt ends_only=1 step_div=8000"
PASS = "loop PASS: the quarter step and the supply estimate agree"


def edited(tmp_path, old: str, new: str) -> pathlib.Path:
    text = VALUES.read_text()
    assert old in text
    path = tmp_path / "values.csv"
    path.write_text(text.replace(old, new))
    return path


def run(capsys, values, limits=LIMITS) -> tuple[int, list[str]]:
    status = loop.main(["check", "--values", str(values), "--limits", str(limits)])
    return status, capsys.readouterr().out.splitlines()


def test_case_passes(capsys):
    status, lines = run(capsys, VALUES)
    assert status == 0
    assert lines[-1] == PASS
    assert "worst: the highest VPD maximum +10.0 mV from VH at tt, 27 C; budget 20 mV either way: met" in lines


def test_every_compared_row_at_both_temperatures():
    agreements = loop.convergence(VALUES, list(SUPPLIES))
    assert len(agreements) == 16
    assert {(item.row, item.temperature) for item in agreements} == {
        (normal, temperature) for normal, _, _, _ in loop.COMPARED for temperature in (27.0, 37.0)}
    assert all(item.met and item.difference == 0 for item in agreements)


def test_join_leaves_out_corners_at_another_supply():
    joins = loop.join(VALUES, SUPPLIES)
    assert [(item.corner, item.temperature) for item in joins] == [("tt", 27), ("tt", 37), ("fs", 27), ("fs", 37)]
    assert joins[0].margin("loop_vpd_max") == pytest.approx(0.010)
    assert joins[0].margin("loop_vpd_max_lowest") == pytest.approx(0.005)


def test_quarter_step_follows_the_bench():
    assert loop.QUARTER == {"step_div": 4.0 * loop.loop_bench.STEP_DIV, "ends_only": 1.0}


# convergence bounds, just inside and just past, either way

@pytest.mark.parametrize("row, normal, quarter, met", [
    ("loop_k_1na", 341.3, 341.3 * 1.0049, True),
    ("loop_k_1na", 341.3, 341.3 * 1.0051, False),
    ("loop_k_30na", 336.1, 336.1 * 0.9951, True),
    ("loop_k_30na", 336.1, 336.1 * 0.9949, False),
    ("loop_period_spread_1na", 0.03, 0.129, True),
    ("loop_period_spread_1na", 0.03, 0.131, False),
    ("loop_period_spread_30na", 0.13, 0.031, True),
    ("loop_period_spread_30na", 0.131, 0.03, False),
    ("loop_vpd_max_1na", 0.8505, 0.8524, True),
    ("loop_vpd_max_1na", 0.8505, 0.8526, False),
    ("loop_vpd_min_30na", 0.3233, 0.3214, True),
    ("loop_vpd_min_30na", 0.3233, 0.3212, False),
])
def test_convergence_bounds(tmp_path, capsys, row, normal, quarter, met):
    old = "\n".join(line for line in VALUES.read_text().splitlines()
                    if line.startswith((f"{row},tt temp=37,", f"{row}_quarter,tt ends_only=1 step_div=8000 temp=37,")))
    new = (f"{row},tt temp=37,{normal},{old.split(',')[3]},layout\n"
           f"{row}_quarter,{QUARTER} temp=37,{quarter},{old.split(',')[3]},layout")
    status, lines = run(capsys, edited(tmp_path, old, new))
    if met:
        assert (status, lines[-1]) == (0, PASS)
    else:
        assert status == 1
        assert lines[-1].startswith(f"loop FAIL: {row} at 37 C moved ")


def test_relative_difference_is_of_the_normal_step():
    item = Agreement("loop_k_1na", 27.0, 400.0, 402.0, "relative")
    assert item.difference == pytest.approx(0.5)
    assert item.met
    assert not Agreement("loop_k_1na", 27.0, 400.0, 402.1, "relative").met


# the VH budget, either way: a miss is printed and gates nothing

@pytest.mark.parametrize("row, offset, met", [
    ("loop_vpd_max", 0.0199, True),
    ("loop_vpd_max", 0.0201, False),
    ("loop_vpd_max_lowest", -0.0199, True),
    ("loop_vpd_max_lowest", -0.0201, False),
])
def test_vh_budget_either_way(tmp_path, capsys, row, offset, met):
    old = f"{row},fs temp=37,{0.8751 + (0.010 if row == 'loop_vpd_max' else 0.005):.4f},V,layout"
    status, lines = run(capsys, edited(tmp_path, old, f"{row},fs temp=37,{0.8751 + offset:.4f},V,layout"))
    assert status == 0
    worst = [line for line in lines if line.startswith("worst: ")]
    which = "highest" if row == "loop_vpd_max" else "lowest"
    assert worst == [f"worst: the {which} VPD maximum {1000 * offset:+.1f} mV from VH at fs, 37 C; "
                     f"budget 20 mV either way: {'met' if met else 'UNMET'}"]
    if met:
        assert lines[-1] == PASS
    else:
        assert f"loop UNMET (printed, gates nothing): the {which} VPD maximum {1000 * offset:+.1f} mV from VH " \
               "at fs, 37 C against 20 mV" in lines
        assert lines[-1] == PASS + ", the VH budget is unmet"


def test_a_convergence_miss_fails_beside_an_unmet_vh(tmp_path, capsys):
    path = edited(tmp_path, "loop_vpd_max,fs temp=37,0.8851", "loop_vpd_max,fs temp=37,0.9051")
    path.write_text(path.read_text().replace(f"loop_k_1na_quarter,{QUARTER} temp=27,341.3",
                                             f"loop_k_1na_quarter,{QUARTER} temp=27,345.0"))
    status, lines = run(capsys, path)
    assert status == 1
    assert lines[-2].startswith("loop UNMET")
    assert lines[-1].startswith("loop FAIL: loop_k_1na at 27 C moved +1.08")


# the worst, whichever comes first

def joined(vh: float, high: float, low: float, corner: str = "tt", temperature: float = 27.0) -> Join:
    return Join(corner, temperature, vh, {"loop_vpd_max": high, "loop_vpd_max_lowest": low})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_condition_in_either_order(order):
    items = [joined(0.85, 0.862, 0.860, "tt"), joined(0.87, 0.870, 0.855, "fs")]
    furthest = loop.worst_join(items[::order])
    assert (furthest.corner, furthest.worst) == ("fs", ("loop_vpd_max_lowest", pytest.approx(-0.015)))


@pytest.mark.parametrize("high, low, row", [(0.862, 0.845, "loop_vpd_max"), (0.851, 0.835, "loop_vpd_max_lowest")])
def test_worst_peak_row_of_one_condition(high, low, row):
    assert joined(0.85, high, low).worst[0] == row


@pytest.mark.parametrize("first", ["tt", "fs"])
def test_worst_in_either_file_order(tmp_path, capsys, first):
    text = VALUES.read_text().replace("loop_vpd_max,tt temp=27,0.8569", "loop_vpd_max,tt temp=27,0.8629")
    lines = text.splitlines()
    rows = [line for line in lines if line.startswith(("st_high_threshold,", "loop_vpd_max,", "loop_vpd_max_lowest,"))]
    others = [line for line in lines if line not in rows]
    rows.sort(key=lambda line: line.split(",")[1].split()[0] != first)
    path = tmp_path / "values.csv"
    path.write_text("\n".join(others + rows) + "\n")
    furthest = loop.worst_join(loop.join(path, SUPPLIES))
    assert (furthest.corner, furthest.temperature) == ("tt", 27.0)
    assert furthest.worst[1] == pytest.approx(0.016)


def test_no_join_fails():
    with pytest.raises(LoopError, match="no join"):
        loop.worst_join([])


# missing rows and corners

@pytest.mark.parametrize("line, message", [
    (f"loop_k_30na_quarter,{QUARTER} temp=37,336.1,Hz/nA,layout", "loop_k_30na_quarter: no figure at tt 37 C"),
    ("loop_vpd_min_1na,tt temp=27,0.3284,V,layout", "loop_vpd_min_1na: no figure at tt 27 C"),
    ("st_high_threshold,fs temp=37,0.8751,V,layout", "st_high_threshold: no figure at fs 37 C"),
    ("loop_vpd_max_lowest,tt temp=27,0.8519,V,layout", "loop_vpd_max_lowest: no figure at tt 27 C"),
])
def test_missing_line_fails(tmp_path, line, message):
    path = edited(tmp_path, line + "\n", "")
    with pytest.raises(LoopError, match=message):
        loop.convergence(path, list(SUPPLIES))
        loop.join(path, SUPPLIES)


def test_missing_row_fails(tmp_path, capsys):
    text = "\n".join(line for line in VALUES.read_text().splitlines() if not line.startswith("loop_vpd_max_lowest,"))
    path = tmp_path / "values.csv"
    path.write_text(text + "\n")
    status, lines = run(capsys, path)
    assert status == 2
    assert lines[-1] == f"loop ERROR: {path}: no loop_vpd_max_lowest row from the layout netlist"


def test_missing_corner_in_the_limits_fails(tmp_path):
    with pytest.raises(LoopError, match="corner 'fs' is not one of tt, low"):
        loop.join(VALUES, {"tt": 1.8, "low": 1.6})


def test_no_corner_at_1p8_fails():
    with pytest.raises(LoopError, match="no corner at 1.8 V"):
        loop.join(VALUES, {"low": 1.6})


def test_schematic_figures_are_not_taken(tmp_path):
    path = edited(tmp_path, "loop_k_1na,tt temp=37,341.3,Hz/nA,layout", "loop_k_1na,tt temp=37,341.3,Hz/nA,schematic")
    with pytest.raises(LoopError, match="loop_k_1na: no figure at tt 37 C"):
        loop.convergence(path, list(SUPPLIES))


# garbled input

@pytest.mark.parametrize("old, new, message", [
    ("loop_k_1na,tt temp=27,341.3,", "loop_k_1na,tt temp=27,n/a,", r"value 'n/a' of loop_k_1na is not a number"),
    ("loop_k_1na,tt temp=27,341.3,Hz/nA,layout", "loop_k_1na,tt temp=27,341.3", "expected 5 fields, got 3"),
    ("row,where,value,unit,netlist", "row,where,unit,value,netlist", "header is"),
    ("loop_vpd_max_1na,tt temp=27,0.8505,V,", "loop_vpd_max_1na,tt temp=27,850.5,mV,", "loop_vpd_max_1na is in 'mV'"),
    (f"loop_k_1na_quarter,{QUARTER} temp=27", "loop_k_1na_quarter,tt ends_only=1 step_div=2000 temp=27",
     "expected the settings ends_only=1 step_div=8000"),
    ("loop_k_1na,tt temp=27,", "loop_k_1na,tt step_div=8000 temp=27,", "expected the settings temp= alone"),
    ("loop_k_1na,tt temp=27,", "loop_k_1na,tt temp=hot,", "'temp=hot' is not a number"),
    ("loop_k_1na,tt temp=27,", "loop_k_1na,tt temp=27 temp=37,", "'temp=37' is not a NAME=number setting"),
    ("loop_k_1na,tt temp=27,", "loop_k_1na,tt ends_only,", "'ends_only' is not a NAME=number setting"),
    ("loop_k_1na,tt temp=27,", "loop_k_1na,tt step_div=2000,", "no temp="),
    ("loop_k_1na,tt temp=27,", "loop_k_1na,nn temp=27,", "corner 'nn' is not one of tt, fs, low"),
    ("loop_k_1na,tt temp=37,341.3,Hz/nA,layout", "loop_k_1na,tt temp=37,341.3,Hz/nA,layout\n"
     "loop_k_1na,tt temp=37,341.2,Hz/nA,layout", "a second loop_k_1na row"),
])
def test_garbled_values_fail(tmp_path, old, new, message):
    with pytest.raises(LoopError, match=message):
        path = edited(tmp_path, old, new)
        loop.convergence(path, list(SUPPLIES))
        loop.join(path, SUPPLIES)


def test_missing_values_file_errors(tmp_path, capsys):
    status, lines = run(capsys, tmp_path / "absent.csv")
    assert status == 2
    assert lines[-1].startswith("loop ERROR: ") and "No such file" in lines[-1]


def test_missing_limits_errors(tmp_path, capsys):
    status, lines = run(capsys, VALUES, tmp_path / "absent.toml")
    assert status == 2
    assert lines[-1].startswith("loop ERROR: ") and "absent.toml" in lines[-1]


# the cost per period from a run's log

LOG = """k_1na_hz_per_na = 3.41e+02
Total analysis time (seconds) = 6.5
simulated_periods = 2.5e+01
Total analysis time (seconds) = 15.0
"""


def cost_run(tmp_path, capsys, text: str | None, env: bool = True, monkeypatch=None) -> tuple[int, str, str]:
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    if monkeypatch is not None:
        if env:
            monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        else:
            monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    status = loop.main(["cost"])
    out = capsys.readouterr()
    return status, out.out, out.err


def test_cost_takes_the_last_analysis_time(tmp_path, capsys, monkeypatch):
    status, out, _ = cost_run(tmp_path, capsys, LOG, monkeypatch=monkeypatch)
    assert status == 0
    assert out.splitlines() == ["analysis_s = 15", "analysis_s_per_period = 0.6"]


@pytest.mark.parametrize("text, message", [
    (LOG.replace("Total analysis time", "Total elapsed time"), "no 'Total analysis time' line"),
    (LOG.replace("simulated_periods = 2.5e+01\n", ""), "0 simulated_periods lines"),
    (LOG + "simulated_periods = 3\n", "2 simulated_periods lines"),
    (LOG.replace("= 2.5e+01", "= 0"), "over 0 periods"),
    (LOG.replace("= 15.0", "= fast"), "is not a number"),
    (None, "No such file"),
])
def test_cost_refuses_a_bad_log(tmp_path, capsys, monkeypatch, text, message):
    status, out, err = cost_run(tmp_path, capsys, text, monkeypatch=monkeypatch)
    assert status == 2 and out == ""
    assert err.startswith("loop cost ERROR: ") and message in err


def test_cost_without_a_run_folder_errors(tmp_path, capsys, monkeypatch):
    status, _, err = cost_run(tmp_path, capsys, LOG, env=False, monkeypatch=monkeypatch)
    assert status == 2 and "no --log and no SIGNOFF_DIR" in err


# the 10 nA point at 1.6 V against VH at 1.6 V: a miss is printed and gates nothing

LOW_ROW = "loop_vpd_max_10na_1v6"
LOW_FS_37 = f"{LOW_ROW},fs lone_point=10 temp=37 vdd=1.6,0.7988,V,layout"


def low_joined(vh: float, peak: float, corner: str = "tt", temperature: float = 27.0) -> Join:
    return Join(corner, temperature, vh, {LOW_ROW: peak})


def test_low_join_at_each_corner_of_1p8():
    joins = loop.join_low(VALUES, SUPPLIES)
    assert [(item.corner, item.temperature) for item in joins] == [("tt", 27), ("tt", 37), ("fs", 27), ("fs", 37)]
    assert [round(item.margin(LOW_ROW), 6) for item in joins] == [0.008, 0.008, 0.004, 0.004]


def test_case_prints_the_low_join(capsys):
    _, lines = run(capsys, VALUES)
    assert "worst at 1.6 V: the VPD maximum at 10 nA +8.0 mV from VH at tt, 27 C; budget 20 mV either way: met" in lines


@pytest.mark.parametrize("offset, met", [(0.0199, True), (0.0201, False), (-0.0199, True), (-0.0201, False)])
def test_low_budget_either_way(tmp_path, capsys, offset, met):
    peak = f"{0.7948 + offset:.4f}"
    status, lines = run(capsys, edited(tmp_path, LOW_FS_37, LOW_FS_37.replace("0.7988", peak)))
    assert status == 0
    worst = [line for line in lines if line.startswith("worst at 1.6 V: ")]
    assert worst == [f"worst at 1.6 V: the VPD maximum at 10 nA {1000 * offset:+.1f} mV from VH at fs, 37 C; "
                     f"budget 20 mV either way: {'met' if met else 'MISS'}"]
    if met:
        assert lines[-1] == PASS
    else:
        assert (f"loop MISS at 1.6 V (printed, gates nothing): the VPD maximum at 10 nA {1000 * offset:+.1f} mV "
                "from VH at fs, 37 C, 1.6 V against 20 mV") in lines
        assert lines[-1] == PASS + ", missed at 1.6 V"


def test_a_convergence_miss_fails_beside_a_low_miss(tmp_path, capsys):
    path = edited(tmp_path, LOW_FS_37, LOW_FS_37.replace("0.7988", "0.8300"))
    path.write_text(path.read_text().replace(f"loop_k_1na_quarter,{QUARTER} temp=27,341.3",
                                             f"loop_k_1na_quarter,{QUARTER} temp=27,345.0"))
    status, lines = run(capsys, path)
    assert status == 1
    assert lines[-2].startswith("loop MISS at 1.6 V")
    assert lines[-1].startswith("loop FAIL: loop_k_1na at 27 C moved +1.08")


@pytest.mark.parametrize("order", [1, -1])
def test_low_worst_in_either_order(order):
    items = [low_joined(0.766, 0.778, "tt"), low_joined(0.795, 0.781, "fs", 37.0)]
    furthest = loop.worst_join(items[::order])
    assert (furthest.corner, furthest.temperature) == ("fs", 37.0)
    assert furthest.worst == (LOW_ROW, pytest.approx(-0.014))


@pytest.mark.parametrize("first", ["tt", "fs"])
def test_low_worst_in_either_file_order(tmp_path, first):
    text = VALUES.read_text().replace(f"{LOW_ROW},tt lone_point=10 temp=27 vdd=1.6,0.7740",
                                      f"{LOW_ROW},tt lone_point=10 temp=27 vdd=1.6,0.7820")
    lines = text.splitlines()
    rows = [line for line in lines if line.startswith(("st_high_threshold_1v6,", f"{LOW_ROW},"))]
    others = [line for line in lines if line not in rows]
    rows.sort(key=lambda line: line.split(",")[1].split()[0] != first)
    path = tmp_path / "values.csv"
    path.write_text("\n".join(others + rows) + "\n")
    furthest = loop.worst_join(loop.join_low(path, SUPPLIES))
    assert (furthest.corner, furthest.temperature) == ("tt", 27.0)
    assert furthest.worst[1] == pytest.approx(0.016)


@pytest.mark.parametrize("line, message", [
    (LOW_FS_37, f"{LOW_ROW}: no figure at fs 37 C"),
    ("st_high_threshold_1v6,fs temp=27 vdd=1.6,0.7948,V,layout", "st_high_threshold_1v6: no figure at fs 27 C"),
])
def test_low_missing_condition_fails(tmp_path, capsys, line, message):
    path = edited(tmp_path, line + "\n", "")
    with pytest.raises(LoopError, match=message):
        loop.join_low(path, SUPPLIES)
    status, lines = run(capsys, path)
    assert (status, lines[-1]) == (2, f"loop ERROR: {message}")


def test_low_vh_is_never_taken_from_1p8(tmp_path):
    text = "\n".join(line for line in VALUES.read_text().splitlines() if not line.startswith("st_high_threshold_1v6,"))
    path = tmp_path / "values.csv"
    path.write_text(text + "\n")
    with pytest.raises(LoopError, match="no st_high_threshold_1v6 row from the layout netlist"):
        loop.join_low(path, SUPPLIES)


@pytest.mark.parametrize("old, new, message", [
    (LOW_FS_37, LOW_FS_37.replace("0.7988", "n/a"), f"value 'n/a' of {LOW_ROW} is not a number"),
    (LOW_FS_37, LOW_FS_37.replace("0.7988,V", "798.8,mV"), f"{LOW_ROW} is in 'mV'"),
    (LOW_FS_37, LOW_FS_37.replace("vdd=1.6", "vdd=1.8"), "expected the settings lone_point=10 vdd=1.6"),
    (LOW_FS_37, LOW_FS_37.replace("lone_point=10 ", ""), "expected the settings lone_point=10 vdd=1.6"),
    ("st_high_threshold_1v6,fs temp=27 vdd=1.6,", "st_high_threshold_1v6,fs temp=27,", "expected the settings vdd=1.6"),
    (LOW_FS_37, LOW_FS_37.replace("temp=37", "temp=warm"), "'temp=warm' is not a number"),
    (LOW_FS_37, LOW_FS_37 + "\n" + LOW_FS_37.replace("0.7988", "0.7990"), f"a second {LOW_ROW} row"),
])
def test_low_garbled_values_fail(tmp_path, old, new, message):
    with pytest.raises(LoopError, match=message):
        loop.join_low(edited(tmp_path, old, new), SUPPLIES)


# the supply current at 10 nA against its hand estimate

def test_supply_estimate_by_hand():
    item = Supply(bench_ua=1.0, iph_na=10.0, k_hz_per_na=340.0, st_mean_ua=0.9, i0_mean_ua=50.0, td_fall_ns=10.0,
                  driver_ohm=200.0, plates_pf=0.5)
    # f 3400 Hz, Iph T = 2.94 pC charged at 50 uA in 58.8 ns, plus Td_f
    pulse = 10e-9 + 10e-9 / 3400 / 50e-6
    electrode = 1e-9 * 1.8 * (1 - math.exp(-pulse / (10.2e3 * 1e-9)))
    assert item.pulse_s == pytest.approx(pulse)
    assert item.electrode_c == pytest.approx(electrode)
    assert 1e12 * item.electrode_c == pytest.approx(12.2, abs=0.1)
    assert item.hand_ua == pytest.approx(0.01 + 0.9 + 3400 * (electrode + 0.9e-12) * 1e6)
    assert item.error == pytest.approx(item.hand_ua - 1.0)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_supply_estimate_catches_a_factor_of_two(factor):
    item = Supply(1.0, 10.0, 340.0, 0.9, 50.0, 10.0, 200.0, 0.5)
    assert item.met
    assert not Supply(factor * item.hand_ua, 10.0, 340.0, 0.9, 50.0, 10.0, 200.0, 0.5).met


def test_supply_of_the_case():
    item = loop.supply(VALUES)
    assert (item.bench_ua, item.k_hz_per_na, item.st_mean_ua, item.i0_mean_ua) == (0.95, 338.6, 0.87, 60.5)
    assert (item.td_fall_ns, item.driver_ohm) == (9.6, 160.0)
    assert item.plates_pf == pytest.approx(0.415)


@pytest.mark.parametrize("error, met", [(0.249, True), (0.251, False), (-0.249, True), (-0.251, False)])
def test_supply_tolerance_either_way(tmp_path, capsys, error, met):
    hand = loop.supply(VALUES).hand_ua
    bench = hand / (1 + error)
    status, lines = run(capsys, edited(tmp_path, "loop_supply_current_10na,tt temp=27,0.95,",
                                       f"loop_supply_current_10na,tt temp=27,{bench:.9f},"))
    verdict = [line for line in lines if line.startswith("hand off the bench by ")]
    assert verdict == [f"hand off the bench by {100 * error:+.1f}% (tolerance 25%): {'met' if met else 'FAIL'}"]
    if met:
        assert (status, lines[-1]) == (0, PASS)
    else:
        assert status == 1
        assert lines[-1] == f"loop FAIL: the hand supply current at 10 nA is {100 * error:+.1f}% off the bench (tolerance 25%)"


@pytest.mark.parametrize("line, message", [
    ("loop_supply_current_10na,tt temp=27,0.95,uA,layout", "no loop_supply_current_10na row at 'tt temp=27'"),
    ("loop_k_10na,tt temp=27,338.6,Hz/nA,layout", "no loop_k_10na row at 'tt temp=27'"),
    ("st_fall_mean_current,tt temp=27,0.87,uA,layout", "no st_fall_mean_current row at 'tt temp=27'"),
    ("charge_mean_current,tt temp=27 vdd=1.8,60.5,uA,layout", "no charge_mean_current row at 'tt temp=27 vdd=1.8'"),
    ("delay_td_fall,tt temp=27,9.6,ns,layout", "no delay_td_fall row at 'tt temp=27'"),
    ("delay_driver_resistance,tt temp=27,160,Ohm,layout", "no delay_driver_resistance row at 'tt temp=27'"),
])
def test_supply_missing_input_fails(tmp_path, capsys, line, message):
    path = edited(tmp_path, line + "\n", "")
    with pytest.raises(LoopError, match=message):
        loop.supply(path)
    status, lines = run(capsys, path)
    assert status == 2 and lines[-1].startswith("loop ERROR: ") and message in lines[-1]


@pytest.mark.parametrize("old, new, message", [
    ("delay_td_fall,tt temp=27,9.6,ns", "delay_td_fall,tt temp=27,fast,ns", "value 'fast' of delay_td_fall is not a number"),
    ("st_fall_mean_current,tt temp=27,0.87,uA", "st_fall_mean_current,tt temp=27,870,nA", "st_fall_mean_current is in 'nA'"),
    ("loop_k_10na,tt temp=27,338.6,", "loop_k_10na,tt temp=27,338.6,Hz/nA,layout\nloop_k_10na,tt temp=27,338.7,",
     "2 loop_k_10na row at 'tt temp=27'"),
])
def test_supply_garbled_input_fails(tmp_path, old, new, message):
    with pytest.raises(LoopError, match=message):
        loop.supply(edited(tmp_path, old, new))


def test_supply_without_the_variant_fails(tmp_path, capsys):
    with pytest.raises(LoopError, match="absent.yaml"):
        loop.supply(VALUES, tmp_path / "absent.yaml")
    status = loop.main(["check", "--values", str(VALUES), "--limits", str(LIMITS),
                        "--variant", str(tmp_path / "absent.yaml")])
    assert status == 2 and "absent.yaml" in capsys.readouterr().out


# our signoff run (tests/fixtures/loop/README)

def test_signoff_run():
    run = pathlib.Path(__file__).parent / "fixtures" / "loop" / "pfm_pixel.values.csv"
    supplies = headroom.corner_supplies()
    agreements = loop.convergence(run, list(supplies))
    assert all(item.met for item in agreements)
    joins = loop.join(run, supplies)
    assert len(joins) == 10
    furthest = loop.worst_join(joins)
    assert (furthest.corner, furthest.temperature) == ("fs", 37.0)
    assert furthest.worst == ("loop_vpd_max", pytest.approx(0.0190, abs=5e-5))
    low_joins = loop.join_low(run, supplies)
    assert len(low_joins) == 10
    low = loop.worst_join(low_joins)
    assert (low.corner, low.temperature) == ("sf", 27.0)
    assert low.worst == (LOW_ROW, pytest.approx(-0.0292, abs=5e-5))
    current = loop.supply(run)
    assert (current.bench_ua, current.hand_ua) == (pytest.approx(0.9802, abs=5e-5), pytest.approx(0.9167, abs=5e-5))
    lines, failing, unmet, missed = loop.report(agreements, joins, low_joins, current)
    assert failing == [] and unmet == []
    # the charge stalls under VH at sf, 1.6 V (PX3): printed, not failed
    assert missed == ["the VPD maximum at 10 nA -29.2 mV from VH at sf, 27 C, 1.6 V against 20 mV"]
