import pathlib

import pytest

from pallet_pixel import gallery
from pallet_pixel.checks import mim_check
from pallet_pixel.checks.mim_check import MimCheckError
from pallet_pixel.variant import Mim

# The fixture is build/signoff/primitives/spec/values.csv of a signoff run of
# signoff/primitives.toml on the branch that brought the MiM array (committed in
# 7107303), with the extracted mim_cap bench; the
# values_*.csv cases are our edits of it.
CASES = pathlib.Path(__file__).parent / "cases" / "mim"
VALUES = pathlib.Path(__file__).parent / "fixtures" / "mim" / "primitives.values.csv"
PIXEL_ROW = "mim_c_pixel_array"


def with_value(tmp_path, row: str, value: float) -> pathlib.Path:
    lines = VALUES.read_text().splitlines()
    for index, line in enumerate(lines):
        fields = line.split(",")
        if fields[0] == row and fields[1] == mim_check.WHERE and fields[4] == mim_check.NETLIST:
            fields[2] = repr(value)
            lines[index] = ",".join(fields)
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


# hand value

def test_hand_value_of_one_plate():
    assert mim_check.hand_pf(Mim(4.0, 5.0, 1, 1, stacked=False)) == pytest.approx((2.0 * 20 + 0.19 * 18) / 1000)


def test_hand_value_counts_units_and_layers():
    one = mim_check.hand_pf(Mim(4.2, 4.2, 1, 1, stacked=False))
    assert mim_check.hand_pf(Mim(4.2, 4.2, 7, 10, stacked=False)) == pytest.approx(70 * one)
    assert mim_check.hand_pf(Mim(4.2, 4.2, 7, 10, stacked=True)) == pytest.approx(140 * one)


def test_pixel_array_hand_value(base_variant):
    assert mim_check.ROWS[PIXEL_ROW] == base_variant.mim
    assert mim_check.hand_pf(base_variant.mim) == pytest.approx(5.38608)


# comparison

def test_extracted_run_passes():
    lines, misses = mim_check.compare(mim_check.read_values(VALUES))
    assert misses == []
    assert any(line.startswith(PIXEL_ROW) for line in lines)


@pytest.mark.parametrize("factor, passes", [
    (1 + mim_check.TOLERANCE - 0.001, True),
    (1 + mim_check.TOLERANCE + 0.001, False),
    (1 - mim_check.TOLERANCE + 0.001, True),
    (1 - mim_check.TOLERANCE - 0.001, False),
])
def test_tolerance_on_each_side(tmp_path, factor, passes):
    hand = mim_check.hand_pf(mim_check.ROWS[PIXEL_ROW])
    values = mim_check.read_values(with_value(tmp_path, PIXEL_ROW, hand * factor))
    _, misses = mim_check.compare(values)
    assert (misses == []) is passes
    if not passes:
        assert misses[0].startswith(f"{PIXEL_ROW} is ")


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_lost_plate_layer_or_doubled_array_fails(tmp_path, factor):
    hand = mim_check.hand_pf(mim_check.ROWS[PIXEL_ROW])
    _, misses = mim_check.compare(mim_check.read_values(with_value(tmp_path, PIXEL_ROW, hand * factor)))
    assert len(misses) == 1


def test_each_row_is_judged(tmp_path):
    for row, array in mim_check.ROWS.items():
        path = with_value(tmp_path, row, 2 * mim_check.hand_pf(array))
        _, misses = mim_check.compare(mim_check.read_values(path))
        assert [miss.split()[0] for miss in misses] == [row]


# values file

@pytest.mark.parametrize("case, message", [
    ("values_missing_row.csv", r"no mim_c_pixel_array row at 'tt temp=27' from the layout netlist"),
    ("values_cut_line.csv", r":\d+: expected 5 fields, got 3"),
    ("values_text_value.csv", r":\d+: value 'nan pF' of mim_c_small is not a number"),
    ("values_wrong_header.csv", r"header is 'row,where,unit,value,netlist'"),
    ("values_wrong_unit.csv", r"mim_c_stacked_row is in 'fF', expected pF"),
    ("values_repeated_row.csv", r"2 mim_c_pixel_array rows? at 'tt temp=27'"),
    ("garbled.csv", r"header is "),
])
def test_bad_values_file_names_the_fault(case, message):
    with pytest.raises(MimCheckError, match=message):
        mim_check.read_values(CASES / case)


def test_empty_values_file(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("")
    with pytest.raises(MimCheckError, match="header is 'nothing'"):
        mim_check.read_values(path)


def test_missing_values_file(tmp_path):
    with pytest.raises(MimCheckError, match="No such file"):
        mim_check.read_values(tmp_path / "values.csv")


def test_infinite_value_refused(tmp_path):
    with pytest.raises(MimCheckError, match="is not finite"):
        mim_check.read_values(with_value(tmp_path, PIXEL_ROW, float("inf")))


def test_row_from_schematic_netlist_is_not_taken(tmp_path):
    lines = VALUES.read_text().splitlines()
    text = "\n".join(line.replace(",pF,layout", ",pF,schematic") if line.startswith(f"{PIXEL_ROW},tt temp=27,")
                     else line for line in lines)
    path = tmp_path / "values.csv"
    path.write_text(text + "\n")
    with pytest.raises(MimCheckError, match=f"no {PIXEL_ROW} row"):
        mim_check.read_values(path)


# command line

def test_main_passes_on_the_run(capsys):
    assert mim_check.main(["--values", str(VALUES)]) == 0
    out = capsys.readouterr().out
    assert out.rstrip().endswith("mim check PASS")
    for array in gallery.GALLERY_MIM:
        assert gallery.mim_name(array) in out


def test_main_fails_past_the_tolerance(tmp_path, capsys):
    hand = mim_check.hand_pf(mim_check.ROWS[PIXEL_ROW])
    path = with_value(tmp_path, PIXEL_ROW, 0.5 * hand)
    assert mim_check.main(["--values", str(path)]) == 1
    assert "mim check FAIL: mim_c_pixel_array is -50.0%" in capsys.readouterr().out


def test_main_errors_on_a_missing_file(tmp_path, capsys):
    assert mim_check.main(["--values", str(tmp_path / "values.csv")]) == 2
    assert "mim check ERROR" in capsys.readouterr().out
