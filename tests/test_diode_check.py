import pathlib

import pytest

from pallet_pixel.checks import diode_check
from pallet_pixel.checks.diode_check import CheckError

CASES = pathlib.Path(__file__).parent / "cases" / "diodes"
SCHEMATIC = CASES / "schematic.spice"
EXTRACTED = CASES / "extracted.spice"


def extracted_with(tmp_path, old: str, new: str, count: int = 1) -> pathlib.Path:
    path = tmp_path / "extracted.spice"
    text = EXTRACTED.read_text()
    assert old in text
    path.write_text(text.replace(old, new, count))
    return path


def test_matching_segments_pass():
    assert diode_check.check_cell(SCHEMATIC, EXTRACTED, "photodiode") == []


@pytest.mark.parametrize("perim, fails", [("8.584", False), ("8.586", True), ("8.416", False), ("8.414", True)])
def test_perimeter_at_the_tolerance(tmp_path, perim, fails):
    path = extracted_with(tmp_path, "X2 VSS VPD sky130_fd_pr__diode_pw2nd_05v5 perim=8.5",
                          f"X2 VSS VPD sky130_fd_pr__diode_pw2nd_05v5 perim={perim}")
    problems = diode_check.check_cell(SCHEMATIC, path, "photodiode")
    assert bool(problems) == fails
    if fails:
        assert "perim" in problems[0]


@pytest.mark.parametrize("area", ["1.011", "0.989"])
def test_area_past_the_tolerance(tmp_path, area):
    path = extracted_with(tmp_path, "X3 VSS VPD sky130_fd_pr__diode_pw2nd_05v5 perim=8.5 area=1",
                          f"X3 VSS VPD sky130_fd_pr__diode_pw2nd_05v5 perim=8.5 area={area}")
    [problem] = diode_check.check_cell(SCHEMATIC, path, "photodiode")
    assert "area" in problem


def test_merged_segments_fail(tmp_path):
    # one diode of twice the size has the summed area that LVS compares, and
    # still is not two segments
    path = tmp_path / "extracted.spice"
    lines = [line for line in EXTRACTED.read_text().splitlines() if not line.startswith(("X2", "X3"))]
    lines.insert(2, "X9 VSS VPD sky130_fd_pr__diode_pw2nd_05v5 perim=17 area=2")
    path.write_text("\n".join(lines) + "\n")
    [problem] = diode_check.check_cell(SCHEMATIC, path, "photodiode")
    assert "4 in the schematic, 3 extracted" in problem


def test_reversed_diode_fails(tmp_path):
    path = extracted_with(tmp_path, "X0 VSS VPD", "X0 VPD VSS")
    problems = diode_check.check_cell(SCHEMATIC, path, "photodiode")
    assert any("VPD VSS: 0 in the schematic, 1 extracted" in problem for problem in problems)


def test_missing_file_fails(tmp_path):
    with pytest.raises(CheckError, match="missing"):
        diode_check.check_cell(SCHEMATIC, tmp_path / "absent.spice", "photodiode")


def test_other_cell_fails():
    with pytest.raises(CheckError, match="no subcircuit dark"):
        diode_check.check_cell(SCHEMATIC, EXTRACTED, "dark")


@pytest.mark.parametrize("old, new, message", [
    ("perim=8.5 area=1\nX1", "perim=8.5 area=one\nX1", "is not a number"),
    ("perim=8.5 area=1\nX1", "perim=8.5 1\nX1", "is not name=value"),
    ("perim=8.5 area=1\nX1", "perim=8.5\nX1", "lacks area or perim"),
    ("X0 VSS VPD", "X0 VSS", "has 1 nodes"),
])
def test_garbled_lines_fail(tmp_path, old, new, message):
    path = extracted_with(tmp_path, old, new)
    with pytest.raises(CheckError, match=message):
        diode_check.check_cell(SCHEMATIC, path, "photodiode")


def test_schematic_without_diodes_fails(tmp_path):
    path = tmp_path / "schematic.spice"
    path.write_text(".subckt photodiode VPD VSS\nR1 VPD VSS 1k\n.ends\n")
    assert diode_check.check_cell(path, EXTRACTED, "photodiode") == ["the schematic has no diode"]


def test_command_fails_without_signoff_netlists(tmp_path, capsys):
    assert diode_check.main(["--built", str(tmp_path)]) == 1
    assert "cannot check" in capsys.readouterr().out
