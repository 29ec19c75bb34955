"""One line per temperature of the feedback-shrunk Schmitt trigger's study into a kept table.

python -m pallet_pixel.analysis.shrunk --project build/shrunk/project --table doc/studies/feedback_shrunk.tsv
    (make feedback-shrunk, outside make test)
"""

import argparse
import pathlib
import re
import subprocess
import sys

import yaml

from . import values

NETLIST = "layout"
TEMPERATURES = (27, 37)
CORNER = "tt"
# each row's unit and the settings of its where column beside the temperature
QUARTER = " ends_only=1 step_div=8000"
ROWS = {
    "hysteresis": {"st_high_threshold": ("V", ""), "st_low_threshold": ("V", ""), "st_hysteresis": ("V", "")},
    "loop": {"loop_k_1na": ("Hz/nA", ""), "loop_k_30na": ("Hz/nA", ""), "loop_period_spread": ("%", ""),
             "loop_vpd_swing_least": ("V", ""), "loop_k_1na_quarter": ("Hz/nA", QUARTER),
             "loop_period_spread_1na_quarter": ("%", QUARTER), "loop_period_spread_30na_quarter": ("%", QUARTER)},
}
HEADER = ["m3", "m6", "temp", "vh_v", "vl_v", "vhys_v", "k_1na_hz_per_na", "k_30na_hz_per_na",
          "period_spread_pct", "swing_least_v", "k_1na_quarter_hz_per_na", "period_spread_1na_quarter_pct",
          "period_spread_30na_quarter_pct", "commit"]


class ShrunkError(Exception):
    pass


def feedback(variant_path: pathlib.Path) -> tuple[str, str]:
    """M3 and M6 of the copy's variant as W/L in um."""
    try:
        schmitt = yaml.safe_load(variant_path.read_text())["schmitt"]
        return tuple(f"{float(schmitt[name]['w']):g}/{float(schmitt[name]['l']):g}" for name in ("m3", "m6"))
    except (OSError, yaml.YAMLError, KeyError, TypeError, ValueError) as error:
        raise ShrunkError(f"{variant_path}: no W and L of M3 and M6 ({error!r})") from None


def figures(project: pathlib.Path) -> dict[int, list[float]]:
    """The figures of HEADER's middle columns at each temperature, from the two sim runs' values.csv."""
    found: dict[int, list[float]] = {temperature: [] for temperature in TEMPERATURES}
    for bench, rows in ROWS.items():
        path = project / "build" / "signoff" / f"pfm_pixel.sim.{bench}" / "spec" / "values.csv"
        try:
            table = values.table(path, {row: unit for row, (unit, _) in rows.items()}, NETLIST)
        except values.ValuesError as error:
            raise ShrunkError(str(error)) from None
        for temperature in TEMPERATURES:
            for row, (_, settings) in rows.items():
                where = f"{CORNER}{settings} temp={temperature}"
                if where not in table[row]:
                    raise ShrunkError(f"{path}: no {row} at {where!r}")
                found[temperature].append(table[row][where])
    return found


def merged(old: list[list[str]], new: list[list[str]]) -> list[list[str]]:
    """The kept lines with those of the same M3, M6 and temperature replaced, sorted by M3, M6, temperature."""
    key = {tuple(line[:3]) for line in new}
    lines = [line for line in old if tuple(line[:3]) not in key] + new
    return sorted(lines, key=lambda line: (line[0], line[1], int(line[2])))


def read_table(path: pathlib.Path) -> list[list[str]]:
    if not path.exists():
        return []
    lines = [line.split("\t") for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if not lines or lines[0] != HEADER:
        raise ShrunkError(f"{path}: the header is not {' '.join(HEADER)}")
    for line in lines[1:]:
        if len(line) != len(HEADER):
            raise ShrunkError(f"{path}: {len(line)} columns in {line!r}, expected {len(HEADER)}")
    return lines[1:]


def commit() -> str:
    """The short commit of this checkout, with a + when tracked files have local changes.

    The kept study tables are what the studies write, so their own changes are left out.
    """
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc/studies"],
                               capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise ShrunkError(f"no commit to name: {error}") from None
    return head.stdout.strip() + ("+" if dirty.stdout.strip() else "")


def run_commit(path: pathlib.Path) -> str:
    """The commit that make feedback-shrunk recorded when it copied the project: a short hash, then + for
    local changes."""
    try:
        words = path.read_text().split()
    except OSError as error:
        raise ShrunkError(f"{path}: {error.strerror}") from None
    if len(words) not in (1, 2) or not re.fullmatch(r"[0-9a-f]{7,40}", words[0]) or words[1:] not in ([], ["+"]):
        raise ShrunkError(f"{path}: {' '.join(words)!r} is not a short commit and an optional +")
    return "".join(words)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m pallet_pixel.analysis.shrunk")
    parser.add_argument("--project", required=True, help="the patched copy that make feedback-shrunk ran")
    parser.add_argument("--table", required=True, help="the kept table, one line per M3, M6 and temperature")
    args = parser.parse_args(argv)
    project, table = pathlib.Path(args.project), pathlib.Path(args.table)
    try:
        m3, m6 = feedback(project / "variants" / "base.yaml")
        made_at = run_commit(project.parent / "commit")
        new = [[m3, m6, f"{temperature}", *(f"{figure:.6g}" for figure in found), made_at]
               for temperature, found in figures(project).items()]
        lines = merged(read_table(table), new)
    except ShrunkError as error:
        print(f"shrunk ERROR: {error}", file=sys.stderr)
        return 2
    text = ["# generated by make feedback-shrunk (python -m pallet_pixel.analysis.shrunk), each line with the commit "
            "its run was made at; a + after the commit marks local changes",
            "\t".join(HEADER), *("\t".join(line) for line in lines)]
    table.parent.mkdir(parents=True, exist_ok=True)
    table.write_text("\n".join(text) + "\n")
    print("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
