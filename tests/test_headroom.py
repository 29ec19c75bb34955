import pathlib

import pytest

from pallet_pixel.analysis import headroom
from pallet_pixel.analysis.headroom import Condition, Headroom, HeadroomError

# values.csv holds the rows the join reads, at tt and fs, 27 C, both supplies,
# plus a schematic line and a row of another figure that it must pass over
CASES = pathlib.Path(__file__).parent / "cases" / "headroom"
VALUES = CASES / "values.csv"
LIMITS = CASES / "limits.toml"
SUPPLIES = {"tt": 1.8, "ss": 1.8, "fs": 1.8}
HEAD = "row,where,value,unit,netlist\n"


def write(tmp_path, text: str) -> pathlib.Path:
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def edited(tmp_path, old: str, new: str) -> pathlib.Path:
    text = VALUES.read_text()
    assert old in text
    return write(tmp_path, text.replace(old, new))


def without(tmp_path, line: str) -> pathlib.Path:
    return edited(tmp_path, line + "\n", "")


def run(capsys, values, limits=LIMITS) -> tuple[int, list[str]]:
    status = headroom.main(["--values", str(values), "--limits", str(limits)])
    return status, capsys.readouterr().out.splitlines()


# the join

def test_joins_each_condition():
    found = {(item.condition.corner, item.condition.vdd): round(item.margin, 6)
             for item in headroom.read(VALUES, SUPPLIES)}
    assert found == {("tt", 1.8): 0.29, ("fs", 1.8): 0.22, ("tt", 1.6): 0.16, ("fs", 1.6): 0.10}


def test_where_without_vdd_takes_the_corner_supply():
    assert headroom.condition("fs temp=37", {"fs": 1.8}) == Condition(1.8, "fs", 37.0)
    assert headroom.condition("fs temp=37 vdd=1.6", {"fs": 1.8}) == Condition(1.6, "fs", 37.0)


def test_supplies_from_the_locked_limits():
    assert headroom.corner_supplies() == {"tt": 1.8, "ss": 1.8, "ff": 1.8, "sf": 1.8, "fs": 1.8}


# the worst, whichever comes first

@pytest.mark.parametrize("first", ["fs", "ss"])
def test_worst_is_the_least_in_either_order(tmp_path, first):
    lines = {
        "fs": ("st_high_threshold,fs temp=27,0.84,V,layout\n"
               "charge_1ua_point,fs temp=27 vdd=1.8,1.05,V,layout\n"),
        "ss": ("st_high_threshold,ss temp=27,0.82,V,layout\n"
               "charge_1ua_point,ss temp=27 vdd=1.8,1.07,V,layout\n"),
    }
    second = "ss" if first == "fs" else "fs"
    rows = headroom.read(write(tmp_path, HEAD + lines[first] + lines[second]
                               + "st_high_threshold_1v6,tt temp=27 vdd=1.6,0.75,V,layout\n"
                               + "charge_1ua_point,tt temp=27 vdd=1.6,0.91,V,layout\n"), SUPPLIES)
    least = headroom.worst(rows, 1.8)
    assert least.condition.corner == "fs"
    assert least.margin == pytest.approx(0.21)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_list_in_either_order(order):
    items = [Headroom(Condition(1.6, "ss", 27), 0.76, 0.90), Headroom(Condition(1.6, "fs", 37), 0.78, 0.88)]
    least = headroom.worst(items[::order], 1.6)
    assert least.condition == Condition(1.6, "fs", 37)


# a condition missing from either bench

@pytest.mark.parametrize("line, message", [
    ("charge_1ua_point,fs temp=27 vdd=1.8,1.06,V,layout", r"fs 27 C 1.8 V has no 1 uA point"),
    ("charge_1ua_point,fs temp=27 vdd=1.6,0.88,V,layout", r"fs 27 C 1.6 V has no 1 uA point"),
    ("st_high_threshold,fs temp=27,0.84,V,layout", r"fs 27 C 1.8 V has no VH"),
    ("st_high_threshold_1v6,fs temp=27 vdd=1.6,0.78,V,layout", r"fs 27 C 1.6 V has no VH"),
])
def test_missing_condition_fails(tmp_path, line, message):
    with pytest.raises(HeadroomError, match=message):
        headroom.read(without(tmp_path, line), SUPPLIES)


def test_vh_at_1p6_is_never_taken_from_1p8(tmp_path):
    # every 1.6 V VH gone: the 1.8 V ones must not stand in
    path = edited(tmp_path, "st_high_threshold_1v6,tt temp=27 vdd=1.6,0.75,V,layout\n"
                            "st_high_threshold_1v6,fs temp=27 vdd=1.6,0.78,V,layout\n", "")
    with pytest.raises(HeadroomError, match="no st_high_threshold_1v6 row"):
        headroom.read(path, SUPPLIES)


def test_supply_with_no_figures_fails():
    items = [Headroom(Condition(1.8, "tt", 27), 0.8, 1.0)]
    with pytest.raises(HeadroomError, match="no figures at VDD 1.6 V"):
        headroom.worst(items, 1.6)


def test_one_condition_from_two_rows_fails(tmp_path):
    path = edited(tmp_path, "st_high_threshold,tt temp=27,0.80,V,layout\n",
                  "st_high_threshold,tt temp=27,0.80,V,layout\nst_high_threshold,tt temp=27 vdd=1.6,0.74,V,layout\n")
    with pytest.raises(HeadroomError, match="tt 27 C 1.6 V: given by both"):
        headroom.read(path, SUPPLIES)


def test_schematic_figures_are_not_taken(tmp_path):
    path = edited(tmp_path, "charge_1ua_point,fs temp=27 vdd=1.8,1.06,V,layout",
                  "charge_1ua_point,fs temp=27 vdd=1.8,1.06,V,schematic")
    with pytest.raises(HeadroomError, match="has no 1 uA point"):
        headroom.read(path, SUPPLIES)


# garbled input

@pytest.mark.parametrize("old, new, message", [
    ("0.88,V,layout", "n/a,V,layout", r"value 'n/a' of charge_1ua_point is not a number"),
    ("charge_1ua_point,tt temp=27 vdd=1.6,0.91,V,layout", "charge_1ua_point,tt temp=27",
     "expected 5 fields, got 2"),
    ("row,where,value,unit,netlist", "row,where,unit,value,netlist", "header is"),
    ("0.91,V,layout", "910,mV,layout", "charge_1ua_point is in 'mV', expected V"),
    ("tt temp=27 vdd=1.6,0.91", "tt temp=27 vdd=1.6 cload=1p,0.91", r"'cload=1p' is not a temp= or vdd= setting"),
    ("tt temp=27 vdd=1.6,0.91", "tt temp=hot vdd=1.6,0.91", r"'temp=hot' is not a number"),
    ("fs temp=27,0.84", "nn temp=27,0.84", "corner 'nn' is not one of tt, ss, fs"),
    ("fs temp=27,0.84", "fs vdd=1.8,0.84", "no temp="),
    ("charge_1ua_point,tt temp=27 vdd=1.8,1.09,V,layout",
     "charge_1ua_point,tt temp=27 vdd=1.8,1.09,V,layout\ncharge_1ua_point,tt temp=27 vdd=1.8,1.08,V,layout",
     "a second charge_1ua_point row"),
])
def test_garbled_values_fail(tmp_path, old, new, message):
    with pytest.raises(HeadroomError, match=message):
        headroom.read(edited(tmp_path, old, new), SUPPLIES)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(HeadroomError, match="No such file"):
        headroom.read(tmp_path / "values.csv", SUPPLIES)


@pytest.mark.parametrize("text, message", [
    ("[[corner]\nname = 'tt'\n", "not TOML"),
    ("kind = 'analog'\n", r"no \[\[corner\]\] table"),
    ("[[corner]]\nname = 'tt'\nvdd = 'high'\n", "without a name and a numeric vdd"),
])
def test_bad_limits_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(HeadroomError, match=message):
        headroom.corner_supplies(path)


# budgets, just past each

def budget_case(tmp_path, margin_1v8: float, margin_1v6: float) -> pathlib.Path:
    return write(tmp_path, HEAD
                 + "st_high_threshold,fs temp=27,0.8,V,layout\n"
                 + f"charge_1ua_point,fs temp=27 vdd=1.8,{0.8 + margin_1v8:.4f},V,layout\n"
                 + "st_high_threshold_1v6,fs temp=27 vdd=1.6,0.75,V,layout\n"
                 + f"charge_1ua_point,fs temp=27 vdd=1.6,{0.75 + margin_1v6:.4f},V,layout\n")


def test_both_budgets_met_just_inside(tmp_path, capsys):
    status, lines = run(capsys, budget_case(tmp_path, 0.201, 0.151))
    assert (status, lines[-1]) == (0, "headroom PASS")
    assert "worst at 1.8 V: +0.2010 V at fs, 27 C; budget 0.2 V: met" in lines


def test_just_past_the_1p8_budget_fails(tmp_path, capsys):
    status, lines = run(capsys, budget_case(tmp_path, 0.199, 0.151))
    assert status == 1
    assert lines[-1] == "headroom FAIL: +0.1990 V at fs 27 C 1.8 V against 0.2 V"


def test_just_past_the_1p6_budget_is_printed(tmp_path, capsys):
    status, lines = run(capsys, budget_case(tmp_path, 0.201, 0.149))
    assert status == 0
    assert "worst at 1.6 V: +0.1490 V at fs, 27 C; budget 0.15 V: MISS" in lines
    assert "headroom MISS (printed, gates nothing): +0.1490 V at fs 27 C 1.6 V against 0.15 V" in lines
    assert lines[-1] == "headroom PASS at 1.8 V"


def test_broken_input_errors(tmp_path, capsys):
    status, lines = run(capsys, tmp_path / "absent.csv")
    assert status == 2
    assert lines[-1].startswith("headroom ERROR: ")


def test_missing_limits_errors(tmp_path, capsys):
    status, lines = run(capsys, VALUES, tmp_path / "absent.toml")
    assert status == 2
    assert lines[-1].startswith("headroom ERROR: ") and "absent.toml" in lines[-1]


# our signoff run of signoff/pfm_pixel.toml at fbecbb0

def test_signoff_run_worst_corners():
    run = pathlib.Path(__file__).parent / "fixtures" / "charge" / "pfm_pixel.values.csv"
    items = headroom.read(run, headroom.corner_supplies())
    assert len(items) == 20
    at_1v8, at_1v6 = headroom.worst(items, 1.8), headroom.worst(items, 1.6)
    assert (at_1v8.condition, round(at_1v8.margin, 4)) == (Condition(1.8, "fs", 27), 0.2234)
    assert (at_1v6.condition, round(at_1v6.margin, 4)) == (Condition(1.6, "fs", 27), 0.0992)
