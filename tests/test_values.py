import pytest

from pallet_pixel.analysis import values
from pallet_pixel.analysis.values import ValuesError

HEAD = "row,where,value,unit,netlist\n"


def write(tmp_path, body: str):
    path = tmp_path / "values.csv"
    path.write_text(HEAD + body)
    return path


def test_reads_the_row_at_its_corner_and_netlist(tmp_path):
    path = write(tmp_path, "c,ss temp=27,2.0,pF,layout\nc,tt temp=27,1.5,pF,schematic\nc,tt temp=27,1.0,pF,layout\n")
    assert values.read(path, {"c": "pF"}, "tt temp=27", "layout") == {"c": 1.0}


def test_text_in_another_row_fails(tmp_path):
    path = write(tmp_path, "c,tt temp=27,1.0,pF,layout\nd,tt temp=27,n/a,pF,layout\n")
    with pytest.raises(ValuesError, match=":3: value 'n/a' of d is not a number"):
        values.read(path, {"c": "pF"}, "tt temp=27", "layout")


@pytest.mark.parametrize("body, message", [
    ("c,tt temp=27,1.0,fF,layout\n", "c is in 'fF', expected pF"),
    ("c,tt temp=27,inf,pF,layout\n", "is not finite"),
    ("", "no c row at 'tt temp=27' from the layout netlist"),
    ("c,tt temp=27,1.0,pF,layout\nc,tt temp=27,1.1,pF,layout\n", "2 c row"),
])
def test_bad_rows_fail(tmp_path, body, message):
    with pytest.raises(ValuesError, match=message):
        values.read(write(tmp_path, body), {"c": "pF"}, "tt temp=27", "layout")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValuesError, match="No such file"):
        values.read(tmp_path / "absent.csv", {"c": "pF"}, "tt temp=27", "layout")
