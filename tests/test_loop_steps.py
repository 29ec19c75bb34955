import pytest

from pallet_pixel.analysis import loop_steps
from pallet_pixel.analysis.loop_steps import StepsError

DECK = "* run at ff\n.param k_target = 340\n.param step_div = 2000\n.param ends_only = 0\n.csparam step_div = {step_div}\n"
NAMES = [loop_steps.figure_name(point, kind) for point, kind, _, _ in loop_steps.FIGURES]
NORMAL = {name: 1.0 for name in NAMES} | {"k_1na_hz_per_na": 340.0, "k_30na_hz_per_na": 336.0,
                                          "period_spread_1na_pct": 0.05, "vpd_max_1na_v": 0.85}


def test_deck_sets_each_parameter():
    text = loop_steps.deck(DECK, {"step_div": 8000, "ends_only": 1})
    assert ".param step_div = 8000\n" in text and ".param ends_only = 1\n" in text
    assert ".csparam step_div = {step_div}" in text


@pytest.mark.parametrize("deck", [DECK.replace(".param ends_only = 0\n", ""), DECK + ".param ends_only = 1\n"])
def test_deck_without_one_parameter_line_fails(deck):
    with pytest.raises(StepsError, match="ends_only"):
        loop_steps.deck(deck, {"step_div": 8000, "ends_only": 1})


def test_printed_reads_each_name():
    log = "k_1na_hz_per_na = 3.4531e+02\nrise_1na_1          =  3.8e-03\nother = 1\n"
    assert loop_steps.printed(log, ["k_1na_hz_per_na"]) == {"k_1na_hz_per_na": 345.31}


@pytest.mark.parametrize("log, message", [
    ("", "printed 0 times"),
    ("k_1na_hz_per_na = 1\nk_1na_hz_per_na = 2\n", "printed 2 times"),
    ("k_1na_hz_per_na = 3.4x\n", "not a number"),
    ("k_1na_hz_per_na = nan\n", "not finite"),
])
def test_printed_missing_twice_or_garbled_fails(log, message):
    with pytest.raises(StepsError, match=message):
        loop_steps.printed(log, ["k_1na_hz_per_na"])


@pytest.mark.parametrize("name, quarter, verdict", [
    ("k_1na_hz_per_na", 340.0 * 1.0051, "MISS"), ("k_1na_hz_per_na", 340.0 * 0.9949, "MISS"),
    ("k_1na_hz_per_na", 340.0 * 1.0049, "met"), ("k_30na_hz_per_na", 336.0 * 0.9949, "MISS"),
    ("period_spread_1na_pct", 0.151, "MISS"), ("period_spread_1na_pct", 0.149, "met"),
    ("vpd_max_1na_v", 0.8521, "MISS"), ("vpd_max_1na_v", 0.8479, "MISS"), ("vpd_max_1na_v", 0.8519, "met"),
])
def test_each_figure_just_past_or_inside_its_bound(name, quarter, verdict):
    agreements = loop_steps.compare("ff", NORMAL, NORMAL | {name: quarter})
    table = loop_steps.rows("ff", agreements)
    verdicts = {line[2]: line[-1] for line in table}
    assert verdicts[name] == verdict
    assert [line[-1] for line in table].count("MISS") == (verdict == "MISS")


def signoff_rows(k_1na: float, k_30na: float) -> dict[str, dict[str, float]]:
    return {"loop_k_1na": {"ff temp=27": k_1na}, "loop_k_30na": {"ff temp=27": k_30na}}


def test_normal_step_repeats_signoff():
    loop_steps.repeats("ff", NORMAL, signoff_rows(340.02, 335.98))


@pytest.mark.parametrize("k_1na, k_30na", [(340.05, 336.0), (340.0, 335.95)])
def test_normal_step_off_signoff_fails(k_1na, k_30na):
    with pytest.raises(StepsError, match="in signoff's run"):
        loop_steps.repeats("ff", NORMAL, signoff_rows(k_1na, k_30na))


def test_signoff_without_the_corner_fails():
    with pytest.raises(StepsError, match="no loop_k_1na at 'ff temp=27'"):
        loop_steps.repeats("ff", NORMAL, {"loop_k_1na": {"tt temp=27": 340.0}, "loop_k_30na": {}})


def test_missing_signoff_run_fails(tmp_path, capsys):
    status = loop_steps.main(["--signoff", str(tmp_path / "none"), "--out", str(tmp_path / "out"),
                              "--table", str(tmp_path / "table.tsv")])
    assert status == 2
    assert "loop steps ERROR" in capsys.readouterr().err
    assert not (tmp_path / "table.tsv").exists()
