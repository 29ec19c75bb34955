import pathlib
import subprocess

import pytest

from pallet_pixel.analysis import shrunk
from pallet_pixel.analysis.shrunk import ShrunkError

VARIANT = "schmitt:\n  m3: {w: 0.42, l: 1.6, nf: 1}\n  m6: {w: 0.42, l: 0.8, nf: 1}\n"
UNITS = {row: unit for rows in shrunk.ROWS.values() for row, (unit, _) in rows.items()}
SETTINGS = {row: settings for rows in shrunk.ROWS.values() for row, (_, settings) in rows.items()}


def project(tmp_path, drop: str | None = None, garble: str | None = None) -> pathlib.Path:
    (tmp_path / "variants").mkdir(parents=True)
    (tmp_path / "variants" / "base.yaml").write_text(VARIANT)
    for bench, rows in shrunk.ROWS.items():
        folder = tmp_path / "build" / "signoff" / f"pfm_pixel.sim.{bench}" / "spec"
        folder.mkdir(parents=True)
        lines = ["row,where,value,unit,netlist"]
        for number, row in enumerate(rows):
            for temperature in shrunk.TEMPERATURES:
                where = f"tt{SETTINGS[row]} temp={temperature}"
                if (row, temperature) == (drop, 37):
                    continue
                value = "0.2x" if row == garble else f"{number + temperature / 100:g}"
                lines.append(f"{row},{where},{value},{UNITS[row]},layout")
        (folder / "values.csv").write_text("\n".join(lines) + "\n")
    return tmp_path


def test_figures_in_header_order(tmp_path):
    found = shrunk.figures(project(tmp_path))
    assert found[27] == [0.27, 1.27, 2.27, 0.27, 1.27, 2.27, 3.27, 4.27, 5.27, 6.27]
    assert found[37] == [0.37, 1.37, 2.37, 0.37, 1.37, 2.37, 3.37, 4.37, 5.37, 6.37]
    assert len(found[27]) == len(shrunk.HEADER) - 4


def test_a_missing_temperature_fails(tmp_path):
    with pytest.raises(ShrunkError, match="no st_hysteresis at 'tt temp=37'"):
        shrunk.figures(project(tmp_path, drop="st_hysteresis"))


def test_a_missing_quarter_step_fails(tmp_path):
    with pytest.raises(ShrunkError, match="no loop_k_1na_quarter at 'tt ends_only=1 step_div=8000 temp=37'"):
        shrunk.figures(project(tmp_path, drop="loop_k_1na_quarter"))


def test_a_garbled_figure_fails(tmp_path):
    with pytest.raises(ShrunkError):
        shrunk.figures(project(tmp_path, garble="loop_k_30na"))


def test_feedback_sizes(tmp_path):
    assert shrunk.feedback(project(tmp_path) / "variants" / "base.yaml") == ("0.42/1.6", "0.42/0.8")


def test_feedback_without_m6_fails(tmp_path):
    path = tmp_path / "base.yaml"
    path.write_text(VARIANT.split("  m6")[0])
    with pytest.raises(ShrunkError, match="no W and L"):
        shrunk.feedback(path)


def test_merged_replaces_the_same_sizes_and_sorts():
    old = [["0.42/2.4", "0.42/0.8", "27", "old"], ["0.42/1.6", "0.42/0.8", "37", "old"],
           ["0.42/1.6", "0.42/0.8", "27", "old"]]
    new = [["0.42/1.6", "0.42/0.8", "27", "new"], ["0.42/1.2", "0.42/0.8", "27", "new"]]
    assert shrunk.merged(old, new) == [["0.42/1.2", "0.42/0.8", "27", "new"], ["0.42/1.6", "0.42/0.8", "27", "new"],
                                       ["0.42/1.6", "0.42/0.8", "37", "old"], ["0.42/2.4", "0.42/0.8", "27", "old"]]


@pytest.mark.parametrize("text, message", [
    ("# note\nm3\tm6\n", "the header"),
    ("\t".join(shrunk.HEADER) + "\n0.42/1.6\t0.42/0.8\t27\n", "3 columns"),
])
def test_a_garbled_kept_table_fails(tmp_path, text, message):
    path = tmp_path / "table.tsv"
    path.write_text(text)
    with pytest.raises(ShrunkError, match=message):
        shrunk.read_table(path)


def test_main_writes_and_keeps_other_sizes(tmp_path, capsys):
    table = tmp_path / "table.tsv"
    kept = ["0.42/2.4", "0.42/0.8", "27", *["1"] * 10, "abc1234"]
    table.write_text("# earlier\n" + "\t".join(shrunk.HEADER) + "\n" + "\t".join(kept) + "\n")
    (tmp_path / "commit").write_text("84a1b9f\n")
    assert shrunk.main(["--project", str(project(tmp_path / "copy")), "--table", str(table)]) == 0
    lines = [line.split("\t") for line in table.read_text().splitlines()[2:]]
    assert [line[:3] for line in lines] == [["0.42/1.6", "0.42/0.8", "27"], ["0.42/1.6", "0.42/0.8", "37"],
                                            ["0.42/2.4", "0.42/0.8", "27"]]


def test_main_without_the_runs_fails(tmp_path, capsys):
    (tmp_path / "variants").mkdir()
    (tmp_path / "variants" / "base.yaml").write_text(VARIANT)
    table = tmp_path / "table.tsv"
    assert shrunk.main(["--project", str(tmp_path), "--table", str(table)]) == 2
    assert "shrunk ERROR" in capsys.readouterr().err
    assert not table.exists()


@pytest.mark.parametrize("text, commit", [("84a1b9f\n", "84a1b9f"), ("84a1b9f +\n", "84a1b9f+")])
def test_run_commit(tmp_path, text, commit):
    (tmp_path / "commit").write_text(text)
    assert shrunk.run_commit(tmp_path / "commit") == commit


@pytest.mark.parametrize("text", ["", "84a1b9f x\n", "main\n", "84a1b9f + +\n"])
def test_a_garbled_run_commit_fails(tmp_path, text):
    (tmp_path / "commit").write_text(text)
    with pytest.raises(ShrunkError, match="not a short commit"):
        shrunk.run_commit(tmp_path / "commit")


def test_a_missing_run_commit_fails(tmp_path):
    with pytest.raises(ShrunkError, match="commit"):
        shrunk.run_commit(tmp_path / "commit")


def test_commit_leaves_out_the_study_tables(tmp_path, monkeypatch):
    def git(*words):
        subprocess.run(["git", *words], cwd=tmp_path, check=True, capture_output=True)

    (tmp_path / "doc" / "studies").mkdir(parents=True)
    (tmp_path / "doc" / "studies" / "table.tsv").write_text("a\n")
    (tmp_path / "README.md").write_text("a\n")
    git("init", "-q")
    git("add", ".")
    git("-c", "user.name=test", "-c", "user.email=test@example.invalid", "commit", "-q", "-m", "first")
    monkeypatch.chdir(tmp_path)
    (tmp_path / "doc" / "studies" / "table.tsv").write_text("b\n")
    assert not shrunk.commit().endswith("+")
    (tmp_path / "README.md").write_text("b\n")
    assert shrunk.commit().endswith("+")
