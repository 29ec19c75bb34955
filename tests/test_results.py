import hashlib
import json
import pathlib
import re
import shutil

import pytest

from pallet_pixel import build as build_module
from pallet_pixel import gallery, variant
from pallet_pixel.analysis import headroom, loop, results, transfer
from pallet_pixel.cells import delay_cell, pfm_pixel
from pallet_pixel.analysis.results import ResultsError

CASES = pathlib.Path(__file__).parent / "cases" / "results"
PIXEL_VALUES = pathlib.Path(__file__).parent / "fixtures" / "delay" / "pfm_pixel.values.csv"
# our run with the loop bench (tests/fixtures/loop/README)
LOOP_VALUES = pathlib.Path(__file__).parent / "fixtures" / "loop" / "pfm_pixel.values.csv"
# our run with the transfer bench (tests/fixtures/transfer/README)
TRANSFER_VALUES = pathlib.Path(__file__).parent / "fixtures" / "transfer" / "pfm_pixel.layout.values.csv"
TRANSFER_ROWS = ("transfer_", "linearity,", "gain", "duty_cycle,", "supply_current,", "pulse_width,", "line_gain,")
# build/signoff/pfm_pixel/spec/values.csv of our run of `signoff run signoff/pfm_pixel.toml
# --only spec` at 90c69a5, with the VH ramp of the hysteresis bench, without the loop
# rows, which make_build takes from the loop fixture
HYSTERESIS_VALUES = pathlib.Path(__file__).parent / "fixtures" / "hysteresis" / "pfm_pixel.values.csv"


def drive_log(errors: dict[str, float]) -> str:
    return "".join(f"err_{name} = {value:.9e}\n" for name, value in errors.items())


TAKEN = [case.cell for path in build_module.SIZE_CASE_FILES
         for case in variant.load_cases(path) if case.refused is None]
DIODE_LOG = ("pass photodiode: every diode segment matches in area and perimeter\n"
             "diode check: 1 passed, 0 failed\n")
FAULTS = {"primitives": [], "pfm_pixel": [{"name": "guard_ring_gap", "status": "pass",
                                           "text": "the command exited with 2 and printed 'ring is open'"}]}
RING_LOG = ("schmitt.gds: pass ring: schmitt at (0.000, 0.000): closed ring centred at (9.0, 7.0) holds "
            "the cell's diffusion\nring check: 1 passed, 0 failed\n")


def size_checks() -> dict:
    """drc and lvs items of the pixel run: every drawn size case passes."""
    items = [{"name": cell, "status": "pass", "text": "no violation"} for cell in ["schmitt", *TAKEN]]
    return {"drc": {"items": items}, "lvs": {"items": [dict(item, text="match") for item in items]},
            "faults": {"items": FAULTS["pfm_pixel"]}}


def pixel_values() -> str:
    """The delay fixture with the own rows of the hysteresis bench added from the hysteresis fixture."""
    own = {*results.HYSTERESIS_ROWS, *results.QUARTER_ROWS} - {"st_high_threshold", "st_low_threshold",
                                                                "st_hysteresis"}
    added = [line for line in HYSTERESIS_VALUES.read_text().splitlines(keepends=True)[1:]
             if line.split(",")[0] in own]
    return PIXEL_VALUES.read_text() + "".join(added)


# the layout rows of our run at 6b7b8d1 (build/signoff/pfm_pixel/spec/values.csv)
CORE_ROWS = ("core_width,the bounding box of pfm_pixel,69.71,um,layout\n"
             "core_height,the bounding box of pfm_pixel,46.08,um,layout\n")
_PIXEL_GDS = {}


def pixel_gds(folder: pathlib.Path) -> None:
    """The base pixel's GDS in folder/gds, drawn once per test session."""
    if "bytes" not in _PIXEL_GDS:
        import klayout.db as db
        layout = db.Layout()
        layout.dbu = 0.001
        pfm_pixel.draw(layout, variant.load(build_module.VARIANT))
        path = folder / "pixel_draw.gds"
        layout.write(str(path))
        _PIXEL_GDS["bytes"] = path.read_bytes()
        path.unlink()
    (folder / "gds").mkdir(exist_ok=True)
    (folder / "gds" / "pfm_pixel.gds").write_bytes(_PIXEL_GDS["bytes"])


def make_build(tmp_path, drive=None, checks=None, pixel=None, core=CORE_ROWS):
    """A build tree with both signoff runs; drive maps (corner, temp) to log text, pixel is values.csv text."""
    names = [device.name for device in gallery.GALLERY_MOS]
    for config in ("primitives", "pfm_pixel"):
        run = tmp_path / "signoff" / config
        (run / "spec").mkdir(parents=True)
        report = json.loads((CASES / "report.json").read_text())
        if config == "pfm_pixel":
            report["checks"] = size_checks() if checks is None else checks
        else:
            report["checks"] = {"faults": {"items": FAULTS["primitives"]}}
        (run / "report.json").write_text(json.dumps(report))
    for corner in results.CORNERS:
        for temperature in results.TEMPERATURES:
            folder = tmp_path / "signoff" / "primitives" / "spec" / "mos_drive" / f"{corner}_temp_{temperature}"
            folder.mkdir(parents=True)
            text = (drive or {}).get((corner, temperature)) or drive_log({name: -1.0 for name in names})
            (folder / "run.log").write_text(text)
    hand = tmp_path / "hand"
    hand.mkdir()
    (hand / "hand.txt").write_text("hand check PASS\n")
    (hand / "mim.txt").write_text("mim check PASS\n")
    for name in ("sizing.txt", "delay.txt", "headroom.txt"):
        (hand / name).write_text(f"{name[:-4]} check PASS\n")
    shutil.copy(pathlib.Path(__file__).parent / "fixtures" / "mim" / "primitives.values.csv",
                tmp_path / "signoff" / "primitives" / "spec" / "values.csv")
    values = pixel_values() if pixel is None else pixel
    # the delay fixture's run had no loop bench, so the loop rows of our later run go beside it
    values += "".join(line for line in LOOP_VALUES.read_text().splitlines(keepends=True) if line.startswith("loop_"))
    # and the transfer rows of the run with the transfer bench
    values += "".join(line for line in TRANSFER_VALUES.read_text().splitlines(keepends=True)
                      if line.startswith(TRANSFER_ROWS))
    (tmp_path / "signoff" / "pfm_pixel" / "spec" / "values.csv").write_text(values + core)
    pixel_hand_output(tmp_path)
    pixel_gds(tmp_path)
    (tmp_path / "logs").mkdir()
    (tmp_path / "logs" / "check-rings.log").write_text(RING_LOG)
    (tmp_path / "logs" / "check-diodes.log").write_text(DIODE_LOG)
    for config in ("primitives", "pfm_pixel"):
        record_commit(tmp_path / "signoff" / config)
    return tmp_path


def pixel_hand_output(build, change=None):
    """make pixel-hand's output for the pixel run's values.csv; change edits the figures first."""
    data = json.loads((CASES / "pixel_hand.json").read_text())
    data["values_sha256"] = hashlib.sha256((build / "signoff" / "pfm_pixel" / "spec" / "values.csv").read_bytes()).hexdigest()
    if change:
        change(data)
    (build / "hand" / "pixel.json").write_text(json.dumps(data))
    (build / "hand" / "pixel.txt").write_text("pixel hand check PASS\n")


def record_commit(run, commit="3bdf220", state="clean"):
    """The record of make's signoff target beside the run's folder."""
    report = hashlib.sha256((run / "report.json").read_bytes()).hexdigest()
    run.with_name(f"{run.name}.commit").write_text(f"{commit} {state} {report}\n")


def row_of(text: str, first_cell: str) -> str:
    return next(line for line in text.splitlines() if line.startswith(f"| {first_cell} |"))


def test_renders_all_sections(tmp_path):
    text = results.render(make_build(tmp_path))
    assert text.splitlines()[0].startswith("Generated by `make results`")
    for heading in ("## Primitive gallery", "## Schmitt trigger", "## Size cases", "### Schmitt trigger",
                    "## Loop of the drawn cells", "## Transfer of the whole pixel", "## Guard rings and light windows", "## Planted faults", "## MiM capacity of the pixel core", "## The hand figures against ngspice", "## Hand calculation", "## CI time"):
        assert heading in text


@pytest.mark.parametrize("order", ["ff first", "ss first"])
def test_drive_worst_over_corners(tmp_path, order):
    names = [device.name for device in gallery.GALLERY_MOS]
    cell = names[0]
    small, large = -3.0, -5.5
    first, second = (large, small) if order == "ff first" else (small, large)
    drive = {
        ("ff", 27): drive_log({name: (first if name == cell else -1.0) for name in names}),
        ("ss", 27): drive_log({name: (second if name == cell else -1.0) for name in names}),
    }
    text = results.render(make_build(tmp_path, drive=drive))
    where = "ff 27 C" if order == "ff first" else "ss 27 C"
    assert f"| -5.50 | {where} |" in row_of(text, cell)
    assert "| nfet_drive | 5.50 |" in text


@pytest.mark.parametrize("value, verdict", [(-5.01, "no, pending"), (-4.99, "yes")])
def test_drive_limit_edge(tmp_path, value, verdict):
    names = [device.name for device in gallery.GALLERY_MOS]
    pfets = {device.name for device in gallery.GALLERY_MOS if device.device == "pfet_01v8"}
    drive = {("tt", 27): drive_log({name: (value if name in pfets else -1.0) for name in names})}
    text = results.render(make_build(tmp_path, drive=drive))
    assert row_of(text, "pfet_drive").endswith(f"| {verdict} |")


def test_missing_report_fails(tmp_path):
    build = make_build(tmp_path)
    (build / "signoff" / "pfm_pixel" / "report.json").unlink()
    with pytest.raises(ResultsError, match="report.json: missing"):
        results.render(build)


def test_missing_hand_output_fails(tmp_path):
    build = make_build(tmp_path)
    (build / "hand" / "hand.txt").unlink()
    with pytest.raises(ResultsError, match="hand.txt: missing"):
        results.render(build)


def ci_times(build):
    (build / "ci").mkdir()
    shutil.copy(CASES / "steps.tsv", build / "ci" / "steps.tsv")
    shutil.copy(CASES / "targets.tsv", build / "ci" / "targets.tsv")


def test_ci_times(tmp_path):
    build = make_build(tmp_path)
    ci_times(build)
    text = results.render(build)
    assert "| signoff-pfm_pixel | 720 | ok |" in text
    assert "| make | 95 | ok |" in text
    assert "| total | 135 | |" in text
    # the run before .ci/run stopped running signoff twice
    assert "| test | 169 | ok |" in text
    assert "| total | 266 | |" in text


def test_missing_target_times_fail(tmp_path):
    build = make_build(tmp_path)
    ci_times(build)
    (build / "ci" / "targets.tsv").unlink()
    with pytest.raises(ResultsError, match="targets.tsv"):
        results.render(build)


def test_garbled_target_times_fail(tmp_path):
    build = make_build(tmp_path)
    ci_times(build)
    (build / "ci" / "targets.tsv").write_text("gds\t45\n")
    with pytest.raises(ResultsError, match="expected step, seconds and status"):
        results.render(build)


def test_missing_earlier_ci_times_fail(tmp_path):
    build = make_build(tmp_path)
    ci_times(build)
    with pytest.raises(ResultsError, match="none.tsv"):
        results.ci_section(build, tmp_path / "none.tsv")


def test_empty_earlier_ci_times_fail(tmp_path):
    build = make_build(tmp_path)
    ci_times(build)
    empty = tmp_path / "empty.tsv"
    empty.write_text("")
    with pytest.raises(ResultsError, match="no steps"):
        results.ci_section(build, empty)


def test_garbled_ci_times_fail(tmp_path):
    build = make_build(tmp_path)
    (build / "ci").mkdir()
    (build / "ci" / "steps.tsv").write_text("make\tninety\tok\n")
    with pytest.raises(ResultsError, match="is not a number"):
        results.render(build)


def test_drive_limits_from_the_locked_file():
    assert results.drive_limits() == {"nfet_drive": 5.0, "nfet_lvt_drive": 5.0, "pfet_drive": 5.0}


def test_drive_limits_missing_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(results.LIMITS.read_text().replace('name = "pfet_drive"', 'name = "pfet_strength"'))
    with pytest.raises(ResultsError, match="no max for every drive row"):
        results.drive_limits(path)


def test_drive_limits_garbled_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[spec]\nname = ")
    with pytest.raises(ResultsError, match="no max for every drive row"):
        results.drive_limits(path)


def test_drive_limits_missing_file_fails(tmp_path):
    with pytest.raises(ResultsError, match="no max for every drive row"):
        results.drive_limits(tmp_path / "absent.toml")


# size cases

def test_size_cases_listed(tmp_path):
    text = results.render(make_build(tmp_path))
    assert row_of(text, "schmitt_m2_l_5") == "| schmitt_m2_l_5 | schmitt.m2.l 5 | draw | taken | pass | pass |"
    assert row_of(text, "schmitt_m4_w_100").startswith(
        "| schmitt_m4_w_100 | schmitt.m4.w 100 | past | refused: schmitt.m4.w: 100.0 is outside 0.42 to 10.0")
    for cell in TAKEN:
        assert row_of(text, cell).endswith("| taken | pass | pass |")


def test_size_case_failure_shown(tmp_path):
    checks = size_checks()
    checks["drc"]["items"].append({"name": "schmitt_m2_l_20/m1.2", "status": "fail", "text": "1 of 'm1.2'"})
    text = results.render(make_build(tmp_path, checks=checks))
    assert row_of(text, "schmitt_m2_l_20").endswith("| fail (schmitt_m2_l_20/m1.2: 1 of 'm1.2') | pass |")
    # schmitt_m2_l_2 is a prefix of schmitt_m2_l_20 and keeps its own verdict
    assert row_of(text, "schmitt_m2_l_2").endswith("| taken | pass | pass |")


@pytest.mark.parametrize("check", ["drc", "lvs"])
def test_size_case_without_item_fails(tmp_path, check):
    checks = size_checks()
    checks[check]["items"] = [item for item in checks[check]["items"] if item["name"] != "schmitt_m3_nf_64"]
    with pytest.raises(ResultsError, match=f"the {check} check of the run has no item for schmitt_m3_nf_64"):
        results.render(make_build(tmp_path, checks=checks))


def test_size_case_refused_unexpectedly_fails(tmp_path):
    cases = tmp_path / "sizes.yaml"
    cases.write_text("- {set: {schmitt.m1.w: 5.0}, source: high, refused: above 4 um}\n")
    with pytest.raises(ResultsError, match="the loader takes it"):
        results.size_section(make_build(tmp_path), [cases])


def test_size_case_taken_unexpectedly_fails(tmp_path):
    cases = tmp_path / "sizes.yaml"
    cases.write_text("- {set: {schmitt.m1.w: 50.0}, source: high}\n")
    with pytest.raises(ResultsError, match="refused as schmitt.m1.w: 50.0 is outside"):
        results.size_section(make_build(tmp_path), [cases])


def test_garbled_size_cases_fail(tmp_path, cases):
    with pytest.raises(ResultsError, match="not YAML"):
        results.size_section(make_build(tmp_path), [cases / "variants" / "sizes_garbled.yaml"])


# Run lines and the inputs table

SIZE_CASE_INPUTS = {"build/gds/schmitt_m1_l_20.gds": "b" * 64, "build/spice/schmitt_m1_l_20.spice": "c" * 64}


def inputs_build(tmp_path, inputs=None, state="clean"):
    """A build whose pixel run read inputs (the schmitt layout and one size case unless given)."""
    build = make_build(tmp_path)
    run = build / "signoff" / "pfm_pixel"
    report = json.loads((run / "report.json").read_text())
    report["inputs"] = {"build/gds/schmitt.gds": "a" * 64, **SIZE_CASE_INPUTS} if inputs is None else inputs
    if inputs == "absent":
        del report["inputs"]
    (run / "report.json").write_text(json.dumps(report))
    record_commit(run, state=state)
    return build


def run_lines(text: str) -> list[str]:
    return [line for line in text.splitlines() if line.startswith("Run: ")]


def inputs_table(text: str) -> dict[str, list[tuple[str, str]]]:
    """The rows of the inputs table by the run cell that opens them."""
    runs: dict[str, list[tuple[str, str]]] = {}
    table = text[text.index("## Inputs"):].splitlines()
    for line in table[table.index("|---|---|---|") + 1:]:
        if not line.startswith("|"):
            break
        run, name, digest = (cell.strip() for cell in line.strip("|").split("|"))
        if run:
            current = runs.setdefault(run, [])
        current.append((name, digest))
    return runs


def test_run_line_names_command_commit_and_digest(tmp_path):
    text = results.render(inputs_build(tmp_path))
    rows = [("build/gds/schmitt.gds", "a" * 12),
            ("2 files of the size cases",
             hashlib.sha256("".join(f"{path} {digest}\n" for path, digest in SIZE_CASE_INPUTS.items()).encode())
             .hexdigest()[:12])]
    digest = hashlib.sha256("".join(sorted(f"{name} {value}\n" for name, value in rows)).encode()).hexdigest()[:12]
    assert (f"Run: `signoff run signoff/pfm_pixel.toml` at 3bdf220 (signoff 1.6c, verdict OPEN, "
            f"inputs {digest}).") in run_lines(text)
    assert len(run_lines(text)) == 10
    assert all(len(line) < 120 for line in run_lines(text))


def test_run_line_names_local_changes(tmp_path):
    text = results.render(inputs_build(tmp_path, state="modified"))
    assert "Run: `signoff run signoff/pfm_pixel.toml` at 3bdf220 with local changes (signoff 1.6c" in text


def test_every_run_line_digest_recomputed_from_the_inputs_table(tmp_path):
    text = results.render(inputs_build(tmp_path))
    table = inputs_table(text)
    assert len(table) == 2
    for line in run_lines(text):
        command, digest = re.fullmatch(r"Run: (.*) \(signoff .*, inputs ([0-9a-f]{12})\)\.", line).groups()
        run = f"{command}, inputs {digest}"
        assert run in table
        lines = "".join(sorted(f"{name} {value}\n" for name, value in table[run]))
        assert hashlib.sha256(lines.encode()).hexdigest()[:12] == digest
    pixel = next(rows for run, rows in table.items() if "pfm_pixel.toml" in run)
    assert [name for name, _ in pixel] == ["build/gds/schmitt.gds", "2 files of the size cases"]


def test_inputs_digest_follows_every_input_and_not_their_order():
    inputs = {"build/gds/schmitt.gds": "a" * 64, "benches/charge.sp": "d" * 64, **SIZE_CASE_INPUTS}
    digest = results.inputs_digest(results.input_rows({"inputs": inputs}, "pfm_pixel"))
    reordered = dict(reversed(list(inputs.items())))
    assert results.inputs_digest(results.input_rows({"inputs": reordered}, "pfm_pixel")) == digest
    for path in inputs:
        changed = dict(inputs, **{path: "e" + inputs[path][1:]})
        assert results.inputs_digest(results.input_rows({"inputs": changed}, "pfm_pixel")) != digest
    # a change past the 12 digits that the table shows reaches the run's digest through the size cases' row
    changed = dict(inputs, **{"build/gds/schmitt_m1_l_20.gds": "b" * 63 + "e"})
    assert results.inputs_digest(results.input_rows({"inputs": changed}, "pfm_pixel")) != digest


def test_input_rows_group_the_size_cases():
    report = {"inputs": {
        "build/gds/schmitt.gds": "a" * 64, "build/gds/schmitt_m1_l_20.gds": "b" * 64,
        "build/spice/schmitt_m1_l_20.spice": "c" * 64}}
    lines = f"build/gds/schmitt_m1_l_20.gds {'b' * 64}\nbuild/spice/schmitt_m1_l_20.spice {'c' * 64}\n"
    assert results.input_rows(report, "pfm_pixel") == [
        ("build/gds/schmitt.gds", "a" * 12),
        ("2 files of the size cases", hashlib.sha256(lines.encode()).hexdigest()[:12])]


@pytest.mark.parametrize("inputs", [{}, "absent", ["build/gds/schmitt.gds"]])
def test_run_without_inputs_fails(tmp_path, inputs):
    build = inputs_build(tmp_path, inputs=inputs)
    with pytest.raises(ResultsError, match="pfm_pixel: report.json lists no inputs"):
        results.render(build)


@pytest.mark.parametrize("digest", ["a" * 63, "A" * 64, None])
def test_input_without_sha256_fails(tmp_path, digest):
    build = inputs_build(tmp_path, inputs={"build/gds/schmitt.gds": digest})
    with pytest.raises(ResultsError, match="input build/gds/schmitt.gds has no sha256"):
        results.render(build)


def test_missing_commit_record_fails(tmp_path):
    build = make_build(tmp_path)
    (build / "signoff" / "primitives.commit").unlink()
    with pytest.raises(ResultsError, match="primitives.commit: missing; run make signoff-primitives"):
        results.render(build)


@pytest.mark.parametrize("record", ["", "3bdf220\n", "3bdf220 clean\n", "3bdf22 clean {}\n",
                                    "3bdf220 dirty {}\n", "3bdf220 clean {}0\n", "HEAD clean {}\n",
                                    "3bdf220 clean {} extra\n"])
def test_garbled_commit_record_fails(tmp_path, record):
    build = make_build(tmp_path)
    run = build / "signoff" / "pfm_pixel"
    report = hashlib.sha256((run / "report.json").read_bytes()).hexdigest()
    (build / "signoff" / "pfm_pixel.commit").write_text(record.format(report))
    with pytest.raises(ResultsError, match="pfm_pixel.commit: expected a commit, clean or modified"):
        results.render(build)


def test_binary_commit_record_fails(tmp_path):
    build = make_build(tmp_path)
    (build / "signoff" / "pfm_pixel.commit").write_bytes(b"\xff\xfe3bdf220 clean\n")
    with pytest.raises(ResultsError, match="pfm_pixel.commit: expected a commit, clean or modified"):
        results.render(build)


def test_commit_record_of_another_report_fails(tmp_path):
    build = make_build(tmp_path)
    report = build / "signoff" / "pfm_pixel" / "report.json"
    report.write_text(report.read_text().replace('"OPEN"', '"PASS"'))
    with pytest.raises(ResultsError, match="pfm_pixel.commit: the record belongs to another run than report.json"):
        results.render(build)


# guard rings and faults

def test_ring_findings_counted(tmp_path):
    text = results.render(make_build(tmp_path))
    assert "In this build 1 rings were closed and 0 light windows clear; 0 findings failed." in text


def test_failed_ring_listed(tmp_path):
    build = make_build(tmp_path)
    (build / "logs" / "check-rings.log").write_text(
        "schmitt.gds: FAIL ring: schmitt at (0.000, 0.000): ring is open, gap at (17.2, 7.0)\n"
        "ring check: 0 passed, 1 failed\n")
    text = results.render(build)
    assert "- schmitt.gds: FAIL ring: schmitt at (0.000, 0.000): ring is open, gap at (17.2, 7.0)" in text


@pytest.mark.parametrize("log", ["", "schmitt.gds: pass ring: x\n", "ring check: 2 passed, 0 failed\n"])
def test_ring_log_without_matching_summary_fails(tmp_path, log):
    build = make_build(tmp_path)
    (build / "logs" / "check-rings.log").write_text(log)
    with pytest.raises(ResultsError, match="check-rings.log"):
        results.render(build)


def test_missing_ring_log_fails(tmp_path):
    build = make_build(tmp_path)
    (build / "logs" / "check-rings.log").unlink()
    with pytest.raises(ResultsError, match="check-rings.log: missing"):
        results.render(build)


def test_faults_listed(tmp_path):
    text = results.render(make_build(tmp_path))
    assert "| pfm_pixel | guard_ring_gap | pass | the command exited with 2 and printed 'ring is open' |" in text


def test_run_without_faults_check_fails(tmp_path):
    checks = size_checks()
    del checks["faults"]
    with pytest.raises(ResultsError, match="pfm_pixel: the run has no faults check"):
        results.render(make_build(tmp_path, checks=checks))


def test_diode_segments_counted(tmp_path):
    text = results.render(make_build(tmp_path))
    assert "In this build 1 photodiode cells matched segment by segment and 0 did not." in text


def test_failed_diode_cell_listed(tmp_path):
    build = make_build(tmp_path)
    (build / "logs" / "check-diodes.log").write_text(
        "FAIL photodiode: sky130_fd_pr__diode_pw2nd_05v5 VSS VPD: 4 in the schematic, 3 extracted\n"
        "FAIL photodiode: sky130_fd_pr__diode_pw2nd_05v5 VSS VPD segment 0: perim 5 extracted against 8.5\n"
        "diode check: 0 passed, 1 failed\n")
    text = results.render(build)
    assert "In this build 0 photodiode cells matched segment by segment and 1 did not." in text
    assert "- FAIL photodiode: sky130_fd_pr__diode_pw2nd_05v5 VSS VPD: 4 in the schematic, 3 extracted" in text


@pytest.mark.parametrize("log", ["", "pass photodiode: ok\n", "pass a: ok\ndiode check: 2 passed, 0 failed\n"])
def test_diode_log_without_matching_summary_fails(tmp_path, log):
    build = make_build(tmp_path)
    (build / "logs" / "check-diodes.log").write_text(log)
    with pytest.raises(ResultsError, match="check-diodes.log"):
        results.render(build)


# MiM capacity

def test_capacity_of_the_core(tmp_path):
    text = results.render(make_build(tmp_path))
    assert row_of(text, "beside the photodiode") == "| beside the photodiode | 63.53 x 50.00 | 7 x 10 | 70 | 5.39 | yes |"
    assert row_of(text, "above the photodiode") == "| above the photodiode | 70.00 x 43.39 | 6 x 11 | 66 | 5.08 | yes |"
    assert "The most the core holds is 5.39 pF from the hand formula, 7 x 10 units beside the photodiode." in text


@pytest.mark.parametrize("core, expected", [((63.52 + 6.47, 50.0), "7 x 10"), ((63.515 + 6.47, 50.0), "7 x 9")])
def test_capacity_at_the_array_edge(base_variant, core, expected):
    # the 7 x 10 array is 63.52 um wide and the photodiode 6.47 um
    [(direction, array, _, _), _] = results.capacity(core, base_variant)
    assert direction == "beside the photodiode" and f"{array.rows} x {array.columns}" == expected


def test_capacity_when_nothing_fits(base_variant):
    assert [array for _, array, _, _ in results.capacity((10.0, 10.0), base_variant)] == [None, None]


def test_core_limits_from_the_locked_file():
    assert results.core_limits() == (70.0, 50.0)


def test_core_limits_missing_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(results.PIXEL_LIMITS.read_text().replace('name = "core_height"', 'name = "core_tall"'))
    with pytest.raises(ResultsError, match="no max for the core width and height"):
        results.core_limits(path)


def test_capacity_without_mim_values_fails(tmp_path):
    build = make_build(tmp_path)
    (build / "signoff" / "primitives" / "spec" / "values.csv").unlink()
    with pytest.raises(ResultsError, match="capacity: .*values.csv"):
        results.render(build)


def test_missing_mim_check_output_fails(tmp_path):
    build = make_build(tmp_path)
    (build / "hand" / "mim.txt").unlink()
    with pytest.raises(ResultsError, match="mim.txt: missing; run make mim-check"):
        results.render(build)


def test_size_case_inputs_of_every_generator_grouped():
    report = {"inputs": {
        "build/gds/photodiode.gds": "a" * 64, "build/gds/photodiode_pitch_5.gds": "b" * 64,
        "build/gds/mim_rows_8.gds": "c" * 64, "build/gds/schmitt_m1_l_20.gds": "d" * 64,
        "build/gds/mim_array.gds": "e" * 64, "build/spice/mim_array.spice": "f" * 64}}
    rows = results.input_rows(report, "pfm_pixel")
    # the base MiM array is a cell of the pixel, not a size case
    assert [name for name, _ in rows] == ["build/gds/mim_array.gds", "build/gds/photodiode.gds",
                                          "build/spice/mim_array.spice", "3 files of the size cases"]


def test_true_or_false_case_shown_as_such(tmp_path):
    text = results.render(make_build(tmp_path))
    assert row_of(text, "mim_stacked_false").startswith("| mim_stacked_false | mim.stacked false | low | taken |")


def test_charge_section_joins_by_corner_and_supply(tmp_path):
    text = "\n".join(results.charge_section(make_build(tmp_path)))
    # fs, 27 C from the pfm_pixel run at fbecbb0: 1 uA point 1.0600 V, VH 0.8366 V
    assert "| 1.8 | fs | 27 | 0.837 | 1.060 | +0.223 |" in text
    assert "| 1.6 | fs | 27 | 0.783 | 0.882 | +0.099 |" in text
    assert "At 1.8 V the least headroom is +0.223 V at fs, 27 C, within the 0.2 V budget." in text
    assert "At 1.6 V the least headroom is +0.099 V at fs, 27 C, short of the 0.15 V budget." in text
    # the sizes come from the base variant
    assert "Mx is 8/0.5 x 2 um and Mr 5.3/1.2 um, both nfet_01v8_lvt." in text


@pytest.mark.parametrize("section", [results.charge_section, results.delay_section])
def test_sections_without_the_variant_fail(tmp_path, section):
    with pytest.raises(ResultsError, match="absent.yaml"):
        section(make_build(tmp_path / "build"), tmp_path / "absent.yaml")


def test_charge_section_without_the_1v6_vh_fails(tmp_path):
    build = make_build(tmp_path)
    path = build / "signoff" / "pfm_pixel" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("st_high_threshold_1v6,")))
    with pytest.raises(ResultsError, match="charge: "):
        results.charge_section(build)


def test_charge_section_without_a_current_fails(tmp_path):
    build = make_build(tmp_path)
    path = build / "signoff" / "pfm_pixel" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not (line.startswith("charge_mean_current,") and "fs temp=37 vdd=1.6" in line)))
    with pytest.raises(ResultsError, match="no charge current at fs 37 C 1.6 V"):
        results.charge_section(build)


def test_delay_section_rows_and_driver_budgets(tmp_path):
    text = "\n".join(results.delay_section(make_build(tmp_path)))
    # sf, 37 C from the pfm_pixel run at 4be0146
    assert "| sf | 37 | 77.2 | 454.3 | 84.9 | 406.9 | 0.9866 | 180.1 |" in text
    assert "The least OUT peak over VDD is 0.9865 at ss, 37 C, within the plan's bound of 0.97." in text
    assert "The greatest driver resistance in Ohm is 181.5 at ss, 37 C, within the plan's bound of 300." in text
    # the load sizes come from the base variant
    assert "(mc1 and mc2, 5/5 and 5/5 um plates)" in text
    assert "(m7, 0.42/2 um)" in text and "(m8, 1/0.5 um)" in text
    # the IN edges come from the delay bench's ramps, 58 and 6 steps of 1 ns
    # the IN ramps of the bench are their 10-90% times over 0.8
    rise = 0.8 * delay_cell.STEP_NS * delay_cell.RISE_STEPS
    fall = 0.8 * delay_cell.STEP_NS * delay_cell.FALL_STEPS
    assert f"({rise:.3g} ns rise, {fall:.3g} ns fall, 10 to 90%)" in text


def rewrite_values(build, change):
    path = build / "signoff" / "pfm_pixel" / "spec" / "values.csv"
    path.write_text("".join(change(line) for line in path.read_text().splitlines(keepends=True)))


@pytest.mark.parametrize("first, second", [("tt temp=27", "ff temp=37"), ("ff temp=37", "tt temp=27")])
def test_delay_section_picks_the_worst_driver_whichever_comes_first(tmp_path, first, second):
    build = make_build(tmp_path)
    bad = {first: "301.5", second: "299.0"}
    rewrite_values(build, lambda line: ",".join(
        [*line.split(",")[:2], bad[line.split(",")[1]], *line.split(",")[3:]])
        if line.startswith("delay_driver_resistance,") and line.split(",")[1] in bad else line)
    text = "\n".join(results.delay_section(build))
    place = first.replace(" temp=", ", ")
    assert f"The greatest driver resistance in Ohm is 301.5 at {place} C, outside the plan's bound of 300." in text


def test_delay_section_peak_just_under_the_bound_is_outside(tmp_path):
    build = make_build(tmp_path)
    rewrite_values(build, lambda line: line.replace(line.split(",")[2], "0.9699")
                   if line.startswith("delay_out_peak,fs temp=37,") else line)
    text = "\n".join(results.delay_section(build))
    assert "The least OUT peak over VDD is 0.9699 at fs, 37 C, outside the plan's bound of 0.97." in text


def test_delay_section_missing_row_fails(tmp_path):
    build = make_build(tmp_path)
    rewrite_values(build, lambda line: "" if line.startswith("delay_t_wait,") else line)
    with pytest.raises(ResultsError, match="delay: .*delay_t_wait"):
        results.delay_section(build)


def test_delay_section_missing_corner_fails(tmp_path):
    build = make_build(tmp_path)
    rewrite_values(build, lambda line: "" if line.startswith("delay_td_fall,ss temp=37,") else line)
    with pytest.raises(ResultsError, match="delay_td_fall is not given at the same corners"):
        results.delay_section(build)


def test_delay_section_garbled_value_fails(tmp_path):
    build = make_build(tmp_path)
    rewrite_values(build, lambda line: line.replace(line.split(",")[2], "fast")
                   if line.startswith("delay_td_rise,tt temp=27,") else line)
    with pytest.raises(ResultsError, match="delay: .*not a number"):
        results.delay_section(build)


def test_hand_section_needs_every_output(tmp_path):
    build = make_build(tmp_path)
    (build / "hand" / "delay.txt").unlink()
    with pytest.raises(ResultsError, match="delay.txt: missing; run make delay-hand first"):
        results.render(build)


# the loop section, from our run with the loop bench

def loop_build(tmp_path, change=None):
    build = make_build(tmp_path)
    shutil.copy(LOOP_VALUES, build / "signoff" / "pfm_pixel" / "spec" / "values.csv")
    if change is not None:
        rewrite_values(build, change)
    return build


def set_value(row: str, where: str, value: str):
    def change(line: str) -> str:
        fields = line.split(",")
        return ",".join([*fields[:2], value, *fields[3:]]) if fields[:2] == [row, where] else line
    return change


def test_loop_section_rows_and_worst(tmp_path):
    text = "\n".join(results.loop_section(loop_build(tmp_path)))
    assert ("| fs | 37 | 331.7 | 330.5 | 329.0 | 326.4 | 1.49 | 1.60 | 0.023 | 0.3420 | 0.8850 | 0.8660 | +19.0 "
            "| 0.5372 | 1.208 |") in text
    assert "- The worst linearity is 1.82% at ss, 27 C." in text
    assert "- The worst k spread is 1.97% at ss, 27 C, within our own 4%." in text
    assert "- The worst period spread is 0.060% at sf, 27 C, within the plan's 1%." in text
    assert ("- The highest VPD maximum of the four points lies furthest from VH, +19.0 mV at fs, 37 C, "
            "within the plan's 20 mV either way.") in text
    assert "| loop_k_1na | 27 | 341.545 | 341.538 | -0.0021% | 0.5% | yes |" in text
    assert "with the maximum step at T / 2000" in text and "at tt with T / 8000" in text


def test_loop_section_supply_estimate(tmp_path):
    text = "\n".join(results.loop_section(loop_build(tmp_path)))
    assert "T_pulse = Td_f + Iph / (f I0_avg) = 58.3 ns, which is 10.3 pC or 0.035 uA at 3388 Hz" in text
    assert "The estimate of 0.917 uA lies -6.5% from the bench's 0.980 uA, within the check's 25%." in text


@pytest.mark.parametrize("error, verdict", [(0.249, "within"), (0.251, "outside")])
def test_loop_section_supply_estimate_at_the_tolerance(tmp_path, error, verdict):
    hand = loop.supply(LOOP_VALUES).hand_ua
    build = loop_build(tmp_path, set_value("loop_supply_current_10na", "tt temp=27", f"{hand / (1 - error):.9f}"))
    text = "\n".join(results.loop_section(build))
    assert f"lies {-100 * error:+.1f}% from the bench's {hand / (1 - error):.3f} uA, {verdict} the check's 25%." in text


def test_loop_section_at_1p6(tmp_path):
    text = "\n".join(results.loop_section(loop_build(tmp_path)))
    assert "| sf | 27 | 427.3 | 0.132 | 0.2820 | 0.6977 | 0.7269 | -29.2 | 0.4152 | 0.462 | 0.70 |" in text
    assert "213 mV above the highest VH at 1.6 V (0.787 V at fs, 27 C)" in text
    assert "At tt, 27 C k at 10 nA is 398.2 Hz/nA at 1.6 V against 338.8 at 1.8 V." in text
    assert ("- The VPD maximum lies furthest from VH at sf, 27 C, -29.2 mV, outside 20 mV either way "
            "(MISS, printed only).") in text


# sf at 1.6 V: VH 0.72691901944 V at 27 C and 0.723713075 V at 37 C
@pytest.mark.parametrize("offset, verdict", [(0.0199, "within"), (0.0201, "outside"), (-0.0199, "within"),
                                             (-0.0201, "outside")])
def test_loop_section_1p6_at_the_budget(tmp_path, offset, verdict):
    build = loop_build(tmp_path, set_value("loop_vpd_max_10na_1v6", "sf lone_point=10 temp=27 vdd=1.6",
                                           f"{0.72691901944 + offset:.9f}"))
    rewrite_values(build, set_value("loop_vpd_max_10na_1v6", "sf lone_point=10 temp=37 vdd=1.6", "0.7237"))
    text = "\n".join(results.loop_section(build))
    assert (f"- The VPD maximum lies furthest from VH at sf, 27 C, {1000 * offset:+.1f} mV, {verdict} 20 mV either "
            f"way{'' if verdict == 'within' else ' (MISS, printed only)'}.") in text


@pytest.mark.parametrize("first, second", [("tt temp=27", "ff temp=37"), ("ff temp=37", "tt temp=27")])
def test_loop_section_worst_k_spread_whichever_comes_first(tmp_path, first, second):
    build = loop_build(tmp_path, set_value("loop_k_spread", first, "3.5"))
    rewrite_values(build, set_value("loop_k_spread", second, "3.4"))
    text = "\n".join(results.loop_section(build))
    assert f"- The worst k spread is 3.50% at {first.replace(' temp=', ', ')} C, within our own 4%." in text


@pytest.mark.parametrize("value, verdict", [("3.99", "within"), ("4.01", "outside")])
def test_loop_section_k_spread_at_the_bound(tmp_path, value, verdict):
    text = "\n".join(results.loop_section(loop_build(tmp_path, set_value("loop_k_spread", "sf temp=37", value))))
    assert f"- The worst k spread is {float(value):.2f}% at sf, 37 C, {verdict} our own 4%." in text


@pytest.mark.parametrize("first, second", [("tt temp=27", "ff temp=37"), ("ff temp=37", "tt temp=27")])
def test_loop_section_worst_linearity_whichever_comes_first(tmp_path, first, second):
    build = make_build(tmp_path)
    shutil.copy(LOOP_VALUES, build / "signoff" / "pfm_pixel" / "spec" / "values.csv")
    rewrite_values(build, set_value("loop_linearity", first, "4.5"))
    rewrite_values(build, set_value("loop_linearity", second, "4.4"))
    text = "\n".join(results.loop_section(build))
    assert f"- The worst linearity is 4.50% at {first.replace(' temp=', ', ')} C." in text


@pytest.mark.parametrize("value, verdict", [("0.999", "within"), ("1.001", "outside")])
def test_loop_section_spread_at_the_budget(tmp_path, value, verdict):
    text = "\n".join(results.loop_section(loop_build(tmp_path, set_value("loop_period_spread", "sf temp=37", value))))
    assert f"- The worst period spread is {float(value):.3f}% at sf, 37 C, {verdict} the plan's 1%." in text


@pytest.mark.parametrize("value, verdict", [("0.99", "within"), ("1.01", "over")])
def test_loop_section_time_at_the_budget(tmp_path, value, verdict):
    text = "\n".join(results.loop_section(loop_build(tmp_path, set_value("loop_time_per_period", "ss temp=37", value))))
    assert f"At T / 2000 the highest is {float(value):.2f} s at ss, 37 C, {verdict} the plan's 1 s." in text


@pytest.mark.parametrize("value, verdict", [("0.8859", "within"), ("0.8861", "outside")])
def test_loop_section_vh_at_the_budget(tmp_path, value, verdict):
    # fs 37 C: VH 0.86597745938 V
    build = loop_build(tmp_path, set_value("loop_vpd_max", "fs temp=37", value))
    text = "\n".join(results.loop_section(build))
    assert f"{1000 * (float(value) - 0.86597745938):+.1f} mV at fs, 37 C, {verdict} the plan's 20 mV either way." in text


def test_loop_section_shows_a_quarter_step_miss(tmp_path):
    build = loop_build(tmp_path, set_value("loop_k_30na_quarter", "tt ends_only=1 step_div=8000 temp=37", "338.0"))
    text = "\n".join(results.loop_section(build))
    assert "| loop_k_30na | 37 | 335.195 | 338 | +0.8369% | 0.5% | no |" in text


@pytest.mark.parametrize("row", ["loop_linearity", "loop_time_per_period_quarter", "loop_k_30na_quarter", "loop_k_spread",
                                 "loop_supply_current_10na", "loop_vpd_max_10na_1v6", "loop_k_10na_1v6",
                                 "st_high_threshold_1v6", "st_fall_mean_current"])
def test_loop_section_missing_row_fails(tmp_path, row):
    build = loop_build(tmp_path, lambda line: "" if line.startswith(f"{row},") else line)
    with pytest.raises(ResultsError, match=f"loop: .*no {row} row"):
        results.loop_section(build)


def test_loop_section_missing_corner_fails(tmp_path):
    build = loop_build(tmp_path, lambda line: "" if line.startswith("loop_k_3na,ss temp=37,") else line)
    with pytest.raises(ResultsError, match="loop_k_3na is not given at the same corners"):
        results.loop_section(build)


def test_loop_section_missing_corner_at_1p6_fails(tmp_path):
    build = loop_build(tmp_path, lambda line: "" if line.startswith("loop_k_10na_1v6,ff lone_point=10 temp=37 ") else line)
    with pytest.raises(ResultsError, match="loop_k_10na_1v6 is not given at the same corners"):
        results.loop_section(build)


def test_loop_section_garbled_1p6_line_fails(tmp_path):
    build = loop_build(tmp_path, set_value("loop_supply_current_10na_1v6", "ss lone_point=10 temp=27 vdd=1.6", "n/a"))
    with pytest.raises(ResultsError, match="loop: .*value 'n/a' of loop_supply_current_10na_1v6 is not a number"):
        results.loop_section(build)


def test_loop_section_garbled_line_fails(tmp_path):
    build = loop_build(tmp_path, set_value("loop_vpd_min", "tt temp=27", "low"))
    with pytest.raises(ResultsError, match="loop: .*value 'low' of loop_vpd_min is not a number"):
        results.loop_section(build)


def test_loop_run_groups_only_the_size_cases():
    fragments, _ = results.size_case_files()
    assert "/mim_w_4." in fragments and "/schmitt_m1_w_10." in fragments
    assert not any(fragment in path for fragment in fragments
                   for path in ("build/gds/mim_array.gds", "build/spice/schmitt.spice", "build/benches/loop.sp"))
# the hysteresis section, on the values of our run at 90c69a5

def hysteresis_build(tmp_path, figures=None, dropped=()):
    """The run's values with figures {(row, where): value} put in and the lines of dropped (row, where) left out."""
    lines = []
    for line in HYSTERESIS_VALUES.read_text().splitlines(keepends=True):
        row, where, *rest = line.split(",")
        if (row, where) in dropped or (row, None) in dropped:
            continue
        if (row, where) in (figures or {}):
            line = ",".join([row, where, str(figures[row, where]), *rest[1:]])
        lines.append(line)
    return make_build(tmp_path, pixel="".join(lines))


def hysteresis_text(build) -> str:
    return "\n".join(results.hysteresis_section(build))


def test_hysteresis_section_rows_and_budgets(tmp_path):
    text = hysteresis_text(hysteresis_build(tmp_path))
    assert ("| tt | 27 | 0.8418 | 0.3289 | 0.5129 | 0.3282 | 0.3227 | 5.53 | 16.96 | 0.8809 | 39.12 | 2.25 "
            "| 0.87 | 224.87 |") in text
    assert ("| fs | 37 | 0.8660 | 0.3481 | 0.5179 | 0.3474 | 0.3414 | 6.01 | 11.41 | 0.9044 | 38.46 | 2.59 "
            "| 1.08 | 210.11 |") in text
    assert ("The greatest VL shift between the two slopes in mV is 7.317 at ss, 27 C, within the plan's "
            "bound of 10.") in text
    assert "The greatest ST current on the falling branch in uA is 2.73 at ff, 37 C, within the plan's bound of 4." in text
    assert "The least Vhys in V is 0.5025 at ff, 37 C, within the plan's bound of 0.5." in text
    assert "The greatest Vhys in V is 0.5223 at ss, 27 C, within the plan's bound of 0.65." in text
    assert "The highest VH, which sets the headroom of the NMOS charging path, is 0.870 V at fs, 27 C." in text
    assert ("VL at 0.18 mV/us moved by -0.012 mV, VL at 5.3 mV/us by -0.003 mV and the VL shift by -0.009 mV, "
            "to 5.521 mV. VH on the ramp moved by -0.019 mV and the VH shift by -0.019 mV, to 39.104 mV.") in text


@pytest.mark.parametrize("row, value, line", [
    ("st_vl_shift", 10.01, "The greatest VL shift between the two slopes in mV is 10.01 at tt, 37 C, outside"),
    ("st_vl_shift", 10.0, "The greatest VL shift between the two slopes in mV is 10 at tt, 37 C, within"),
    ("st_fall_current", 4.001, "The greatest ST current on the falling branch in uA is 4.001 at tt, 37 C, outside"),
    ("st_fall_current", 3.999, "The greatest ST current on the falling branch in uA is 3.999 at tt, 37 C, within"),
    ("st_hysteresis", 0.4999, "The least Vhys in V is 0.4999 at tt, 37 C, outside"),
    ("st_hysteresis", 0.6501, "The greatest Vhys in V is 0.6501 at tt, 37 C, outside"),
])
def test_hysteresis_section_budget_edges(tmp_path, row, value, line):
    text = hysteresis_text(hysteresis_build(tmp_path, {(row, "tt temp=37"): value}))
    assert line in text


@pytest.mark.parametrize("row, high, low, line", [
    ("st_vl_shift", 9.6, 9.5, "The greatest VL shift between the two slopes in mV is 9.6 at {}"),
    ("st_fall_current", 3.6, 3.5, "The greatest ST current on the falling branch in uA is 3.6 at {}"),
    ("st_hysteresis", 0.64, 0.63, "The greatest Vhys in V is 0.64 at {}"),
    ("st_hysteresis", 0.49, 0.48, "The least Vhys in V is 0.48 at {}"),
    ("st_high_threshold", 0.95, 0.94, "is 0.950 V at {}"),
])
@pytest.mark.parametrize("first, second", [("sf temp=27", "fs temp=37"), ("fs temp=37", "sf temp=27")])
def test_hysteresis_section_picks_the_worst_whichever_comes_first(tmp_path, row, high, low, line, first, second):
    text = hysteresis_text(hysteresis_build(tmp_path, {(row, first): high, (row, second): low}))
    picked = first if "least" not in line else second
    assert line.format(picked.replace(" temp=", ", ")) in text


@pytest.mark.parametrize("dropped, message", [
    ((("st_vl_shift", "sf temp=37"),), "st_vl_shift is not given at the same corners"),
    ((("st_fall_current", None),), "no st_fall_current row"),
    ((("st_vl_shift_quarter_step", None),), "no st_vl_shift_quarter_step row"),
    ((("st_vh_shift", "ff temp=27"),), "st_vh_shift is not given at the same corners"),
    ((("st_vh_ramp_current", None),), "no st_vh_ramp_current row"),
    ((("st_high_threshold_ramp_quarter_step", None),), "no st_high_threshold_ramp_quarter_step row"),
    (tuple((row, "tt temp=27") for row in results.HYSTERESIS_ROWS), "no figures at tt temp=27"),
])
def test_hysteresis_section_missing_figure_fails(tmp_path, dropped, message):
    with pytest.raises(ResultsError, match=f"hysteresis: .*{message}"):
        results.hysteresis_section(hysteresis_build(tmp_path, dropped=dropped))


@pytest.mark.parametrize("row", ["st_vl_shift_quarter_step", "st_vh_shift_quarter_step"])
def test_hysteresis_section_quarter_step_elsewhere_fails(tmp_path, row):
    build = hysteresis_build(tmp_path)
    rewrite_values(build, lambda line: line.replace(",tt ramp_steps=8000,", ",ss ramp_steps=8000,")
                   if line.startswith(f"{row},") else line)
    with pytest.raises(ResultsError, match=f"{row} must be given once, at tt"):
        results.hysteresis_section(build)


@pytest.mark.parametrize("row, where, value", [("st_low_threshold_fast", "ss temp=27", "0.32l"),
                                               ("st_high_threshold_ramp", "fs temp=37", "0.9o4"),
                                               ("st_vh_shift_quarter_step", "tt ramp_steps=8000", "")])
def test_hysteresis_section_garbled_value_fails(tmp_path, row, where, value):
    text_build = hysteresis_build(tmp_path, {(row, where): value})
    with pytest.raises(ResultsError, match="hysteresis: .*not a number"):
        results.hysteresis_section(text_build)


# pixel layout

def test_pixel_layout_gives_size_cells_and_slot(tmp_path):
    text = results.render(make_build(tmp_path))
    assert "The pixel measures 69.71 x 46.08 um against the core's 70 x 50 um." in text
    for cell in ("schmitt", "charge_path", "delay_cell", "photodiode"):
        assert f"| {cell} | " in text
    assert "A slot of 10 x 22 um" in text


@pytest.mark.parametrize("dropped", ["core_width", "core_height"])
def test_pixel_layout_without_a_core_row_fails(tmp_path, dropped):
    core = "".join(line + "\n" for line in CORE_ROWS.splitlines() if not line.startswith(dropped))
    with pytest.raises(ResultsError, match=f"no {dropped}"):
        results.render(make_build(tmp_path, core=core))


def test_pixel_layout_with_a_garbled_core_row_fails(tmp_path):
    with pytest.raises(ResultsError, match="core_width is not a number"):
        results.render(make_build(tmp_path, core=CORE_ROWS.replace("69.71", "wide")))


def test_pixel_layout_without_the_gds_fails(tmp_path):
    build = make_build(tmp_path)
    (build / "gds" / "pfm_pixel.gds").unlink()
    with pytest.raises(ResultsError, match="pfm_pixel.gds: missing"):
        results.render(build)


# the transfer section, from our run with the transfer bench

def transfer_build(tmp_path, change=None):
    build = make_build(tmp_path)
    shutil.copy(TRANSFER_VALUES, build / "signoff" / "pfm_pixel" / "spec" / "values.csv")
    if change is not None:
        rewrite_values(build, change)
    return build


def test_transfer_section_rows_and_bounds(tmp_path):
    text = "\n".join(results.transfer_section(transfer_build(tmp_path)))
    assert "every figure here is from its extracted layout" in text
    assert "| tt | 27 | 349.1 | 1.72 | 355.2 | 348.0 | 0.0532 | 0.0510 | 1.031 |" in text
    assert "- The worst linearity is 2.18% at ss, 27 C, within the specification's 5%." in text
    assert "- The gain at tt is 346.8 to 349.1 Hz/nA, within the specification's 100 to 400 Hz/nA." in text
    assert "- The largest duty is 0.0635% at ss, 27 C, within the specification's 5%." in text
    assert "- The largest supply current is 1.350 uA at ff, 37 C, within the specification's 10 uA." in text
    assert "Run: `signoff run signoff/pfm_pixel.toml` at 3bdf220" in text


def test_transfer_section_loop_against_the_pixel(tmp_path):
    text = "\n".join(results.transfer_section(transfer_build(tmp_path)))
    # tt, 27 C at 1 nA: the loop's 347.522 Hz/nA against the pixel's 355.244
    assert f"| 347.5 | 355.2 | {100 * (355.2443 - 347.5221) / 347.5221:+.2f} |" in text
    assert "the MiM unit that the pixel leaves out for its VPD via stack" in text


def test_transfer_section_dead_time(tmp_path):
    text = "\n".join(results.transfer_section(transfer_build(tmp_path)))
    assert ("| fs | 37 | 0.5179 | 0.5286 | 0.5368 | +18.9 | 99.673 | 99.579 | 0.094 | 3.612 |") in text
    assert ("- The largest dead time is 3.612% of the period at fs, 37 C, outside the plan's 2% "
            "(UNMET, printed only).") in text
    assert "- The swing at 30 nA lies -11.6 to +18.9 mV from the static Vhys" in text


@pytest.mark.parametrize("share, verdict", [(1.999, "within the plan's 2%."), (2.001, "outside the plan's 2% (UNMET")])
def test_transfer_section_dead_time_at_the_budget(tmp_path, share, verdict):
    # every condition at 1.5%, fs 37 C at the share
    build = transfer_build(tmp_path)
    path = build / "signoff" / "pfm_pixel" / "spec" / "values.csv"
    deads = transfer.dead_times(path, headroom.corner_supplies(), "layout")
    for item in deads:
        target = share if (item.corner, item.temperature) == ("fs", 37.0) else 1.5
        value = item.period_us * (1 - target / 100) * item.swing / item.vhys
        rewrite_values(build, set_value("transfer_vpd_fall_30na", f"{item.corner} temp={item.temperature:g}", repr(value)))
    text = "\n".join(results.transfer_section(build))
    assert f"- The largest dead time is {share:.3f}% of the period at fs, 37 C, {verdict}" in text


@pytest.mark.parametrize("first, second", [("tt temp=27", "ff temp=37"), ("ff temp=37", "tt temp=27")])
def test_transfer_section_worst_linearity_whichever_comes_first(tmp_path, first, second):
    build = transfer_build(tmp_path, set_value("linearity", first, "4.5"))
    rewrite_values(build, set_value("linearity", second, "4.4"))
    text = "\n".join(results.transfer_section(build))
    assert f"- The worst linearity is 4.50% at {first.replace(' temp=', ', ')} C, within the specification's 5%." in text


@pytest.mark.parametrize("row, value, sentence", [
    ("linearity", "5.01", "- The worst linearity is 5.01% at sf, 37 C, outside the specification's 5%."),
    ("duty_cycle", "5.01", "- The largest duty is 5.0100% at sf, 37 C, outside the specification's 5%."),
    ("supply_current", "10.01", "- The largest supply current is 10.010 uA at sf, 37 C, outside the specification's 10 uA."),
    ("transfer_time_per_period", "1.01", "At T / 2000 the highest is 1.01 s at sf, 37 C, over the plan's 1 s."),
    ("transfer_time_per_period", "0.99", "At T / 2000 the highest is 0.99 s at sf, 37 C, within the plan's 1 s."),
])
def test_transfer_section_just_past_each_bound(tmp_path, row, value, sentence):
    text = "\n".join(results.transfer_section(transfer_build(tmp_path, set_value(row, "sf temp=37", value))))
    assert sentence in text


def test_transfer_section_gain_outside_at_tt(tmp_path):
    text = "\n".join(results.transfer_section(transfer_build(tmp_path, set_value("gain_all_low", "tt temp=37", "400.1"))))
    assert "- The gain at tt is 349.1 to 400.1 Hz/nA, outside the specification's 100 to 400 Hz/nA." in text


def test_transfer_section_convergence(tmp_path):
    text = "\n".join(results.transfer_section(transfer_build(tmp_path)))
    assert "| transfer_k_30na | 27 | 348.044 | 348.028 | -0.0048% | 0.5% | yes |" in text
    assert "The widest period spread of any point is 0.391% (transfer_period_spread_20na at sf, 27 C)" in text
    # 0.578 s x 2940 periods = 1699 s
    assert "come to 28 CPU minutes, about 14 minutes on two cores" in text


def test_transfer_section_shows_a_quarter_step_miss(tmp_path):
    build = transfer_build(tmp_path, set_value("transfer_k_1na_quarter", "tt ends_only=1 step_div=8000 temp=27", "370.0"))
    text = "\n".join(results.transfer_section(build))
    assert "| transfer_k_1na | 27 | 355.244 | 370 | +4.1537% | 0.5% | no |" in text


@pytest.mark.parametrize("row", ["linearity", "gain_all_low", "duty_cycle", "pulse_width", "supply_current",
                                 "transfer_k_14na", "transfer_vpd_fall_30na", "transfer_k_30na_quarter",
                                 "transfer_time_per_period_quarter", "st_hysteresis", "loop_k_3na"])
def test_transfer_section_missing_row_fails(tmp_path, row):
    build = transfer_build(tmp_path, lambda line: "" if line.startswith(f"{row},") else line)
    with pytest.raises(ResultsError, match=f"transfer: .*no {row} row"):
        results.transfer_section(build)


@pytest.mark.parametrize("row, message", [
    ("duty_cycle", "duty_cycle is not given at the same corners"),
    ("loop_k_10na", "loop_k_10na is not given at the same corners"),
    ("transfer_vpd_fall_30na", "transfer_vpd_fall_30na: no figure at ss 37 C"),
])
def test_transfer_section_missing_corner_fails(tmp_path, row, message):
    build = transfer_build(tmp_path, lambda line: "" if line.startswith(f"{row},ss temp=37,") else line)
    with pytest.raises(ResultsError, match=message):
        results.transfer_section(build)


def test_transfer_section_garbled_line_fails(tmp_path):
    build = transfer_build(tmp_path, set_value("pulse_width", "tt temp=27", "short"))
    with pytest.raises(ResultsError, match="transfer: .*value 'short' of pulse_width is not a number"):
        results.transfer_section(build)


# the hand figures against ngspice

def test_pixel_hand_section_lists_every_figure_with_its_run(tmp_path):
    text = results.render(make_build(tmp_path))
    section = text.split("## The hand figures against ngspice")[1].split("## Hand calculations")[0]
    assert "| Schmitt trigger thresholds (VH, VL, Vhys) | `make hand` | hysteresis | pass |" in section
    assert "| C_total (pF) | 5.628 | 5.625 | +0.1% | 5% | yes |" in section
    assert "| f/Iph at 1 nA (Hz/nA) | 323 | 351.8 | -8.2% | 15% | yes |" in section
    assert "| T_pulse at 30 nA (us) | 0.03531 | 0.0411 | -14.1% | 30% | yes |" in section
    assert "302.9 fF of wiring, an estimate" in section
    assert "At a quarter of that step C is 5.6244 pF against 5.6245 pF (-0.0018%, bound 0.1%)." in section
    assert re.search(r"^Run: `signoff run signoff/pfm_pixel.toml` at 3bdf220 ", section, re.MULTILINE)


def test_pixel_hand_miss_shown(tmp_path):
    build = make_build(tmp_path)

    def miss(data):
        data["compared"][-1].update(hand=0.06, error=0.06 / 0.0411 - 1, met=False)

    pixel_hand_output(build, miss)
    assert "| T_pulse at 30 nA (us) | 0.06 | 0.0411 | +46.0% | 30% | no |" in results.render(build)


def test_pixel_hand_missing_output_fails(tmp_path):
    build = make_build(tmp_path)
    (build / "hand" / "pixel.json").unlink()
    with pytest.raises(ResultsError, match="pixel.json: missing; run make pixel-hand first"):
        results.render(build)


def test_pixel_hand_missing_figure_fails(tmp_path):
    build = make_build(tmp_path)
    pixel_hand_output(build, lambda data: data["compared"].pop(3))
    with pytest.raises(ResultsError, match="no hand figure for transfer.k_3na_hz_per_na"):
        results.render(build)


@pytest.mark.parametrize("change", [
    lambda data: data.pop("loop"),
    lambda data: data["capacitance_f"].update(total="5.6 pF"),
    lambda data: data["compared"][0].pop("tolerance"),
    lambda data: data.pop("cap_quarter_step_pf"),
])
def test_pixel_hand_garbled_output_fails(tmp_path, change):
    build = make_build(tmp_path)
    pixel_hand_output(build, change)
    with pytest.raises(ResultsError, match="not the output of make pixel-hand"):
        results.render(build)


def test_pixel_hand_output_of_another_run_fails(tmp_path):
    build = make_build(tmp_path)
    pixel_hand_output(build, lambda data: data.update(values_sha256="1" * 64))
    with pytest.raises(ResultsError, match="compared with another values.csv than the run's"):
        results.render(build)


def test_earlier_hand_check_without_verdict_fails(tmp_path):
    build = make_build(tmp_path)
    (build / "hand" / "sizing.txt").write_text("figure hand bench\n")
    with pytest.raises(ResultsError, match="sizing.txt: the last line 'figure hand bench' gives no verdict"):
        results.render(build)
