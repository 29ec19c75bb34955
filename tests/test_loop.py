import pathlib

import pytest

from pallet_pixel.analysis import headroom, loop
from pallet_pixel.analysis.loop import Agreement, Join, LoopError

# values.csv holds every row the check reads at tt and fs, both temperatures,
# with the quarter step equal to the normal one and each VPD maximum 10 and
# 5 mV above VH, plus lines it must pass over
CASES = pathlib.Path(__file__).parent / "cases" / "loop"
VALUES = CASES / "values.csv"
LIMITS = CASES / "limits.toml"
SUPPLIES = {"tt": 1.8, "fs": 1.8, "low": 1.6}
QUARTER = "tt ends_only=1 step_div=8000"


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
    assert lines[-1] == "loop PASS: the quarter step agrees"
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
        assert (status, lines[-1]) == (0, "loop PASS: the quarter step agrees")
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
        assert lines[-1] == "loop PASS: the quarter step agrees"
    else:
        assert f"loop UNMET (printed, gates nothing): the {which} VPD maximum {1000 * offset:+.1f} mV from VH " \
               "at fs, 37 C against 20 mV" in lines
        assert lines[-1] == "loop PASS: the quarter step agrees, the VH budget is unmet"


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
    assert furthest.worst == ("loop_vpd_max", pytest.approx(0.0144, abs=5e-5))
    lines, failing, unmet = loop.report(agreements, joins)
    assert failing == [] and unmet == []
