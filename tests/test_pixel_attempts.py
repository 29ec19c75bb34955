import pathlib
import shutil

import pytest

from pallet_pixel.analysis import pixel_attempts
from pallet_pixel.analysis.pixel_attempts import AttemptError

# values.csv holds every row the attempt's table reads at tt and fs, both
# temperatures, with every budget met: the least headroom at fs, 27 C at both
# supplies, the VPD maximum furthest from VH at fs, 37 C (+15 mV), the worst
# period spread and VL shift at fs, 27 C and the worst ST current and cost at fs, 37 C
CASES = pathlib.Path(__file__).parent / "cases" / "pixel_attempts"
LIMITS = CASES / "limits.toml"
SET = "headroom_1v6_1"


def make_run(tmp_path, old: str | None = None, new: str | None = None, report: bool = True) -> pathlib.Path:
    run = pixel_attempts.run_folder(tmp_path, SET)
    (run / "spec").mkdir(parents=True)
    text = (CASES / "values.csv").read_text()
    if old is not None:
        assert text.count(old) == 1
        text = text.replace(old, new)
    (run / "spec" / "values.csv").write_text(text)
    if report:
        shutil.copy(CASES / "report.json", run / "report.json")
    return tmp_path


def budgets(tmp_path, old=None, new=None) -> dict[str, pixel_attempts.Budget]:
    run = pixel_attempts.run_folder(make_run(tmp_path, old, new), SET)
    supplies = pixel_attempts.headroom.corner_supplies(LIMITS)
    found, _ = pixel_attempts.budgets(run / "spec" / "values.csv", supplies)
    return {item.what: item for item in found}


def test_case_meets_every_budget(tmp_path):
    lines = pixel_attempts.table(make_run(tmp_path), SET, LIMITS)
    assert lines[0] == ("Run: make attempt-headroom-1 (`signoff run signoff/attempts/pfm_pixel.toml -D "
                        "set=headroom_1v6_1`, signoff 1.6c, verdict OPEN; inputs by sha256: benches/charge.sp "
                        "6af9cb2ca5ec, build/attempts/headroom_1v6_1/gds/charge_path.gds abcdef123456)")
    assert lines[-1] == "Every budget is met."
    assert "| headroom at 1.6 V | at least 0.15 V | +0.163 V | fs, 27 C | yes |" in lines
    assert "| headroom at 1.8 V | at least 0.2 V | +0.210 V | fs, 27 C | yes |" in lines
    assert ("| VPD maximum of the loop against VH (highest VPD maximum) | within 20 mV either way "
            "| +15.0 mV | fs, 37 C | yes |") in lines
    assert "| period spread | at most 1% | 0.100% | fs, 27 C | yes |" in lines
    assert "| ST current on the falling branch | at most 4 uA | 2.70 uA | fs, 37 C | yes |" in lines
    assert "| VL shift between 1 and 30 nA | at most 10 mV | 7.00 mV | fs, 27 C | yes |" in lines


def test_k_spread_and_charge_are_taken_per_corner(tmp_path):
    found = budgets(tmp_path)
    # 340 / 336 - 1 at tt against 330 / 326 - 1 at fs
    assert found["k spread over the four points"].value == pytest.approx(100 * (330 / 326 - 1))
    assert found["k spread over the four points"].where == "fs, 27 C"
    assert found["C_total * dV at tt, least"].value == pytest.approx(1000 / 340)
    assert found["C_total * dV at tt, greatest"].value == pytest.approx(1000 / 336)
    assert found["C_total * dV at tt, greatest"].where == "tt, 27 C, 30 nA"


def test_k_spread_and_charge_by_hand():
    assert pixel_attempts.k_spread({1: 300.0, 3: 310.0, 10: 320.0, 30: 330.0}) == pytest.approx(10.0)
    assert pixel_attempts.charge_pc(340.0) == pytest.approx(2.941, abs=1e-3)
    with pytest.raises(AttemptError, match="not positive"):
        pixel_attempts.charge_pc(0.0)
    with pytest.raises(AttemptError, match="two points"):
        pixel_attempts.k_spread({1: 340.0})


# each budget just inside and just past its bound

@pytest.mark.parametrize("old, new, what, met", [
    ("st_high_threshold_1v6,fs temp=27 vdd=1.6,0.787", "st_high_threshold_1v6,fs temp=27 vdd=1.6,0.8", "headroom at 1.6 V", True),
    ("st_high_threshold_1v6,fs temp=27 vdd=1.6,0.787", "st_high_threshold_1v6,fs temp=27 vdd=1.6,0.8001", "headroom at 1.6 V", False),
    ("charge_1ua_point,fs temp=27 vdd=1.8,1.08", "charge_1ua_point,fs temp=27 vdd=1.8,1.07", "headroom at 1.8 V", True),
    ("charge_1ua_point,fs temp=27 vdd=1.8,1.08", "charge_1ua_point,fs temp=27 vdd=1.8,1.0699", "headroom at 1.8 V", False),
    ("loop_period_spread,fs temp=27,0.1", "loop_period_spread,fs temp=27,1.0", "period spread", True),
    ("loop_period_spread,fs temp=27,0.1", "loop_period_spread,fs temp=27,1.001", "period spread", False),
    # 330 / 317.31 - 1 is 4%
    ("loop_k_30na,fs temp=27,326", "loop_k_30na,fs temp=27,317.4", "k spread over the four points", True),
    ("loop_k_30na,fs temp=27,326", "loop_k_30na,fs temp=27,317.2", "k spread over the four points", False),
    ("loop_k_1na,tt temp=27,340", "loop_k_1na,tt temp=27,370.3", "C_total * dV at tt, least", True),
    ("loop_k_1na,tt temp=27,340", "loop_k_1na,tt temp=27,370.4", "C_total * dV at tt, least", False),
    ("loop_k_30na,tt temp=37,336", "loop_k_30na,tt temp=37,303.1", "C_total * dV at tt, greatest", True),
    ("loop_k_30na,tt temp=37,336", "loop_k_30na,tt temp=37,303.0", "C_total * dV at tt, greatest", False),
    ("loop_time_per_period,fs temp=37,0.9", "loop_time_per_period,fs temp=37,1.0", "cost of one period at T / 2000", True),
    ("loop_time_per_period,fs temp=37,0.9", "loop_time_per_period,fs temp=37,1.01", "cost of one period at T / 2000", False),
    ("st_fall_current,fs temp=37,2.7", "st_fall_current,fs temp=37,4.0", "ST current on the falling branch", True),
    ("st_fall_current,fs temp=37,2.7", "st_fall_current,fs temp=37,4.01", "ST current on the falling branch", False),
    ("st_vl_shift,fs temp=27,7.0", "st_vl_shift,fs temp=27,10.0", "VL shift between 1 and 30 nA", True),
    ("st_vl_shift,fs temp=27,7.0", "st_vl_shift,fs temp=27,10.01", "VL shift between 1 and 30 nA", False),
])
def test_each_bound(tmp_path, old, new, what, met):
    assert budgets(tmp_path, old, new)[what].met is met


@pytest.mark.parametrize("value, met", [("0.8900", True), ("0.8901", False), ("0.8500", True), ("0.8499", False)])
def test_vpd_maximum_either_way(tmp_path, value, met):
    item = budgets(tmp_path, "loop_vpd_max,fs temp=37,0.885", f"loop_vpd_max,fs temp=37,{value}")[
        "VPD maximum of the loop against VH (highest VPD maximum)"]
    assert item.met is met


def test_cost_fails_where_the_quarter_step_disagrees(tmp_path):
    item = budgets(tmp_path, "loop_k_1na_quarter,tt ends_only=1 step_div=8000 temp=27,340,",
                   "loop_k_1na_quarter,tt ends_only=1 step_div=8000 temp=27,345,")["cost of one period at T / 2000"]
    assert not item.met
    assert "DISAGREES" in item.text


def test_missed_budgets_are_named(tmp_path):
    lines = pixel_attempts.table(make_run(tmp_path, "st_vl_shift,fs temp=27,7.0", "st_vl_shift,fs temp=27,11.0"),
                                 SET, LIMITS)
    assert lines[-1] == "Missed: VL shift between 1 and 30 nA."


# the worst of unequal figures, in both orders

@pytest.mark.parametrize("tt, where", [("0.2", "tt, 27 C"), ("0.05", "fs, 27 C")])
def test_period_spread_worst_in_both_orders(tmp_path, tt, where):
    item = budgets(tmp_path, "loop_period_spread,tt temp=27,0.05", f"loop_period_spread,tt temp=27,{tt}")["period spread"]
    assert item.where == where


@pytest.mark.parametrize("tt, where", [("2.8", "tt, 27 C"), ("2.6", "fs, 37 C")])
def test_st_current_worst_in_both_orders(tmp_path, tt, where):
    item = budgets(tmp_path, "st_fall_current,tt temp=27,2.5", f"st_fall_current,tt temp=27,{tt}")[
        "ST current on the falling branch"]
    assert item.where == where


@pytest.mark.parametrize("tt, where", [("0.930", "fs, 27 C"), ("0.9", "tt, 27 C")])
def test_least_headroom_in_both_orders(tmp_path, tt, where):
    item = budgets(tmp_path, "charge_1ua_point,tt temp=27 vdd=1.6,0.93", f"charge_1ua_point,tt temp=27 vdd=1.6,{tt}")[
        "headroom at 1.6 V"]
    assert item.where == where


# missing or garbled input fails

def test_missing_report_fails(tmp_path):
    with pytest.raises(AttemptError, match="report.json: missing"):
        pixel_attempts.table(make_run(tmp_path, report=False), SET, LIMITS)


def test_missing_corner_fails(tmp_path):
    with pytest.raises(AttemptError, match="st_vl_shift: no figure at fs, 27 C"):
        budgets(tmp_path, "st_vl_shift,fs temp=27,7.0,mV,layout\n", "")


def test_missing_t_wait_fails(tmp_path):
    with pytest.raises(AttemptError, match="delay_t_wait: no figure at tt, 37 C"):
        budgets(tmp_path, "delay_t_wait,tt temp=37,25.4,ns,layout\n", "")


def test_corner_table_gives_t_wait(tmp_path):
    lines = pixel_attempts.table(make_run(tmp_path), SET, LIMITS)
    row = next(line for line in lines if line.startswith("| fs | 37 | 330.0 |"))
    assert row.endswith("| 6.00 | 2.70 | 25.3 | 0.90 |")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(AttemptError, match="is not a number"):
        budgets(tmp_path, "loop_k_3na,fs temp=37,329", "loop_k_3na,fs temp=37,3x9")


def test_missing_row_fails(tmp_path):
    with pytest.raises(AttemptError, match="no st_high_threshold_1v6 row|has no VH"):
        budgets(tmp_path, "st_high_threshold_1v6,fs temp=37 vdd=1.6,0.787,V,layout\n", "")


def test_main_fails_without_a_run(tmp_path, capsys):
    assert pixel_attempts.main(["--set", SET, "--build", str(tmp_path), "--limits", str(LIMITS)]) == 1
    assert "report.json: missing" in capsys.readouterr().err


def test_main_prints_the_table(tmp_path, capsys):
    assert pixel_attempts.main(["--set", SET, "--build", str(make_run(tmp_path)), "--limits", str(LIMITS)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "Every budget is met."
