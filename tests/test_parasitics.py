import pytest

from pallet_pixel.analysis import parasitics
from pallet_pixel.analysis.shrunk import ShrunkError

LINES = {"k_1na_hz_per_na": ("355.3", "Hz/nA"), "k_30na_hz_per_na": ("348.1", "Hz/nA"),
         "period_spread_1na_pct": ("0.24", "%"), "period_spread_30na_pct": ("0.35", "%"),
         "analysis_s_per_period": ("0.5", "s")}


def write_values(build, kind, lines=LINES, where="tt ends_only=1 temp=27"):
    folder = build / "signoff" / f"pixel-{kind}.sim.transfer" / "spec"
    folder.mkdir(parents=True)
    text = "row,where,value,unit,netlist\n" + "".join(
        f"{row},{where},{value},{unit},layout\n" for row, (value, unit) in lines.items())
    (folder / "values.csv").write_text(text)


def test_config_sets_the_extraction_and_the_rows():
    text = parasitics.config("rc")
    assert 'parasitics = "rc"' in text and 'name = "pixel-rc"' in text
    for row in parasitics.ROWS:
        assert f'figure = "transfer.{row}"' in text


def test_config_refuses_another_extraction():
    with pytest.raises(ShrunkError, match="not one of"):
        parasitics.config("r")


def test_figures_in_row_order(tmp_path):
    write_values(tmp_path, "c")
    assert parasitics.figures(tmp_path, "c") == [355.3, 348.1, 0.24, 0.35, 0.5]


def test_missing_run_fails(tmp_path):
    with pytest.raises(ShrunkError):
        parasitics.figures(tmp_path, "rc")


def test_missing_row_fails(tmp_path):
    lines = dict(LINES)
    del lines["analysis_s_per_period"]
    write_values(tmp_path, "rc", lines)
    with pytest.raises(ShrunkError, match="analysis_s_per_period"):
        parasitics.figures(tmp_path, "rc")


def test_other_conditions_fail(tmp_path):
    write_values(tmp_path, "rc", where="tt temp=27")
    with pytest.raises(ShrunkError, match="no k_1na_hz_per_na at 'tt ends_only=1 temp=27'"):
        parasitics.figures(tmp_path, "rc")


def test_garbled_value_fails(tmp_path):
    lines = dict(LINES, k_1na_hz_per_na=("fast", "Hz/nA"))
    write_values(tmp_path, "rc", lines)
    with pytest.raises(ShrunkError):
        parasitics.figures(tmp_path, "rc")
