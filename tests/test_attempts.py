import json
import pathlib

import pytest

from pallet_pixel import gallery
from pallet_pixel.analysis import attempts, results
from pallet_pixel.analysis.results import ResultsError

CASES = pathlib.Path(__file__).parent / "cases" / "attempts"
SET = "drive_first"
NAMES = [device.name for device in gallery.DRIVE_FIRST]
WIDE_NFET = "nfet_01v8_w2_l0p15_nf8_gboth_c6"
NARROW_NFET = "nfet_01v8_w0p42_l0p15_nf1_c4"


def drive_log(errors: dict[str, float]) -> str:
    return "".join(f"err_{name} = {value:.9e}\n" for name, value in errors.items())


def make_run(tmp_path, changed=None, report="report.json"):
    """A run of the first gallery; changed maps (corner, temp) to errors that differ from -1%."""
    run = attempts.run_folder(tmp_path, SET)
    run.mkdir(parents=True)
    if report:
        (run / "report.json").write_text((CASES / report).read_text())
    for corner in results.CORNERS:
        for temperature in results.TEMPERATURES:
            folder = run / "spec" / "mos_drive" / f"{corner}_temp_{temperature}"
            folder.mkdir(parents=True)
            errors = {name: -1.0 for name in NAMES} | (changed or {}).get((corner, temperature), {})
            (folder / "run.log").write_text(drive_log(errors))
    return tmp_path


def row(lines: list[str], first: str) -> str:
    return next(line for line in lines if line.startswith(f"| {first} |"))


def test_table_names_the_run_and_every_cell(tmp_path):
    lines = attempts.table(make_run(tmp_path), SET)
    assert lines[0] == ("Run: make attempt-drive-first (signoff 1.6c, verdict OPEN, deck sha256 "
                        "build/attempts/drive_first/benches/mos_drive.sp 6da24d13dbb2)")
    for name in NAMES:
        assert row(lines, name) == f"| {name} | -1.00 | tt 27 C |"


@pytest.mark.parametrize("first, second, worst", [
    (-9.2, 9.3, (9.3, "ff 37 C")),
    (9.3, -9.2, (9.3, "ff 27 C")),
    (-9.3, 9.2, (-9.3, "ff 27 C")),
])
def test_worst_over_corners_in_both_orders(tmp_path, first, second, worst):
    changed = {("ff", 27): {WIDE_NFET: first}, ("ff", 37): {WIDE_NFET: second}}
    bench = attempts.run_folder(make_run(tmp_path, changed), SET) / "spec" / "mos_drive"
    found = attempts.worst_errors(bench, gallery.DRIVE_FIRST)
    assert found[WIDE_NFET] == worst


@pytest.mark.parametrize("wide, narrow, cell", [(-9.2, -4.3, WIDE_NFET), (-4.3, -9.2, NARROW_NFET)])
def test_row_takes_the_worst_cell_in_both_orders(tmp_path, wide, narrow, cell):
    changed = {("ss", 37): {WIDE_NFET: wide, NARROW_NFET: narrow}}
    lines = attempts.table(make_run(tmp_path, changed), SET)
    assert row(lines, "nfet_drive") == f"| nfet_drive | 9.20 | ss 37 C | {cell} |"


def test_set_without_a_device_type_has_no_row(tmp_path, monkeypatch):
    monkeypatch.setitem(gallery.ATTEMPT_SETS, SET, tuple(d for d in gallery.DRIVE_FIRST if d.polarity == "n"))
    lines = attempts.table(make_run(tmp_path), SET)
    assert not any(line.startswith("| pfet_drive |") for line in lines)
    assert any(line.startswith("| nfet_drive |") for line in lines)


def test_missing_corner_log_fails(tmp_path):
    build_dir = make_run(tmp_path)
    (attempts.run_folder(build_dir, SET) / "spec" / "mos_drive" / "sf_temp_37" / "run.log").unlink()
    with pytest.raises(ResultsError, match="sf_temp_37/run.log: missing"):
        attempts.table(build_dir, SET)


def test_missing_cell_fails(tmp_path):
    build_dir = make_run(tmp_path)
    log = attempts.run_folder(build_dir, SET) / "spec" / "mos_drive" / "tt_temp_27" / "run.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if WIDE_NFET not in line))
    with pytest.raises(ResultsError, match=f"no value printed for err_{WIDE_NFET}"):
        attempts.table(build_dir, SET)


def test_garbled_value_fails(tmp_path):
    build_dir = make_run(tmp_path)
    log = attempts.run_folder(build_dir, SET) / "spec" / "mos_drive" / "fs_temp_27" / "run.log"
    log.write_text(log.read_text().replace(f"err_{WIDE_NFET} = -1.000000000e+00", f"err_{WIDE_NFET} = -1.0e+0x"))
    with pytest.raises(ResultsError, match="is not a number"):
        attempts.table(build_dir, SET)


def test_missing_report_fails(tmp_path):
    with pytest.raises(ResultsError, match="report.json: missing"):
        attempts.table(make_run(tmp_path, report=None), SET)


def test_report_without_the_deck_fails(tmp_path):
    report = json.loads((CASES / "report.json").read_text())
    del report["inputs"]["build/attempts/drive_first/benches/mos_drive.sp"]
    build_dir = make_run(tmp_path)
    (attempts.run_folder(build_dir, SET) / "report.json").write_text(json.dumps(report))
    with pytest.raises(ResultsError, match="no sha256 for build/attempts/drive_first/benches/mos_drive.sp"):
        attempts.table(build_dir, SET)


def test_main_exits_non_zero_without_a_run(tmp_path, capsys):
    assert attempts.main(["--set", SET, "--build", str(tmp_path)]) == 1
    assert "report.json: missing" in capsys.readouterr().err


def test_main_prints_the_table(tmp_path, capsys):
    assert attempts.main(["--set", SET, "--build", str(make_run(tmp_path))]) == 0
    assert f"| {WIDE_NFET} | -1.00 | tt 27 C |" in capsys.readouterr().out


def test_unknown_set_refused(tmp_path):
    with pytest.raises(SystemExit) as stop:
        attempts.main(["--set", "nokit", "--build", str(tmp_path)])
    assert stop.value.code == 2
