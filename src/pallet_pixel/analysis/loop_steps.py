"""The loop bench's two ends at the bench's step and a quarter of it, at corners CI does not rerun.

python -m pallet_pixel.analysis.loop_steps --signoff build/signoff/pfm_pixel --out build/loop_steps
    --table doc/studies/loop_steps.tsv   (make loop-steps, outside make test)
"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

from . import loop, shrunk, values
from .. import loop_bench

CORNERS = ("ff", "fs")
TEMPERATURE = 27
# the deck's parameters of each run: the bench's step and a quarter of it, the two ends alone
STEPS = {"normal": loop_bench.STEP_DIV, "quarter": 4 * loop_bench.STEP_DIV}
SELECTOR = {"ends_only": 1}
FIGURES = [(point, kind, unit, rule)
           for point in loop_bench.ENDS
           for kind, unit, rule in (("k", "Hz/nA", "relative"), ("period_spread", "%", "spread"),
                                    ("vpd_max", "V", "vpd"), ("vpd_min", "V", "vpd"))]
HEADER = ["corner", "temp", "figure", "unit", "normal", "quarter", "difference", "bound", "verdict"]
PRINTED = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
# ngspice as signoff sets it up for sky130, so that the normal step repeats signoff's figures
START_UP = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


# the normal step's k must repeat signoff's row of the same corner, or the copied deck is not the bench
REPEAT_PCT = 0.01


class StepsError(Exception):
    pass


def figure_name(point: int, kind: str) -> str:
    """The name the deck prints a figure under."""
    label = loop_bench.label(point)
    return {"k": f"k_{label}_hz_per_na", "period_spread": f"period_spread_{label}_pct",
            "vpd_max": f"vpd_max_{label}_v", "vpd_min": f"vpd_min_{label}_v"}[kind]


def deck(text: str, settings: dict[str, float]) -> str:
    """signoff's run deck of one corner with each `.param NAME = value` of settings replaced; each exactly once."""
    for name, value in settings.items():
        pattern = re.compile(rf"^\.param {name} = \S+\s*$", re.M)
        found = pattern.findall(text)
        if len(found) != 1:
            raise StepsError(f"{len(found)} '.param {name} = ...' lines in the deck, expected one")
        text = pattern.sub(f".param {name} = {value:g}", text)
    return text


def printed(log: str, names: list[str]) -> dict[str, float]:
    """The finite value of each name printed once in an ngspice log."""
    found: dict[str, list[str]] = {}
    for name, text in PRINTED.findall(log):
        found.setdefault(name, []).append(text)
    figures = {}
    for name in names:
        texts = found.get(name, [])
        if len(texts) != 1:
            raise StepsError(f"{name} printed {len(texts)} times, expected once")
        try:
            figures[name] = float(texts[0])
        except ValueError:
            raise StepsError(f"{name} = {texts[0]!r} is not a number") from None
        if not math.isfinite(figures[name]):
            raise StepsError(f"{name} = {texts[0]} is not finite")
    return figures


def run(source: pathlib.Path, out: pathlib.Path, settings: dict[str, float]) -> str:
    """ngspice on a copy of signoff's deck of one corner, in a folder of its own; the log."""
    try:
        text = (source / "run.sp").read_text()
        cells = (source / "cells.spice").read_text()
    except OSError as error:
        raise StepsError(f"{source}: {error.strerror} ({error.filename})") from None
    out.mkdir(parents=True, exist_ok=True)
    (out / "cells.spice").write_text(cells)
    (out / "run.sp").write_text(deck(text, settings))
    (out / ".spiceinit").write_text("\n".join(START_UP) + "\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(out.resolve())})
    log = done.stdout + done.stderr
    (out / "run.log").write_text(log)
    if done.returncode != 0:
        raise StepsError(f"{out}: ngspice exited with {done.returncode}")
    return log


def compare(corner: str, normal: dict[str, float], quarter: dict[str, float]) -> list[loop.Agreement]:
    agreements = []
    for point, kind, _, rule in FIGURES:
        name = figure_name(point, kind)
        agreements.append(loop.Agreement(f"{corner} {name}", TEMPERATURE, normal[name], quarter[name], rule))
    return agreements


def rows(corner: str, agreements: list[loop.Agreement]) -> list[list[str]]:
    lines = []
    for (_, _, unit, rule), item in zip(FIGURES, agreements):
        bound, bound_unit = loop.BOUNDS[rule]
        lines.append([corner, f"{TEMPERATURE}", item.row.split()[1], unit, f"{item.normal:.6g}",
                      f"{item.quarter:.6g}", f"{item.difference:+.4f}{bound_unit}",
                      f"{bound:g}{bound_unit}", "met" if item.met else "MISS"])
    return lines


def repeats(corner: str, normal: dict[str, float], signoff: dict[str, dict[str, float]]) -> None:
    """The normal run's k at both ends against signoff's rows of the same corner; a miss raises."""
    where = f"{corner} temp={TEMPERATURE}"
    for point in loop_bench.ENDS:
        row = f"loop_k_{loop_bench.label(point)}"
        if where not in signoff.get(row, {}):
            raise StepsError(f"signoff's values hold no {row} at {where!r}")
        theirs, ours = signoff[row][where], normal[figure_name(point, "k")]
        if abs(ours - theirs) > REPEAT_PCT / 100 * abs(theirs):
            raise StepsError(f"{row} at {where}: {ours:.6g} here against {theirs:.6g} in signoff's run")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m pallet_pixel.analysis.loop_steps")
    parser.add_argument("--signoff", default="build/signoff/pfm_pixel", help="a finished pfm_pixel signoff run")
    parser.add_argument("--out", default="build/loop_steps", help="one folder per run below this")
    parser.add_argument("--table", required=True, help="the tab-separated table to write")
    args = parser.parse_args(argv)

    names = [figure_name(point, kind) for point, kind, _, _ in FIGURES]
    table, failing = [], []
    try:
        try:
            made_at = shrunk.commit()
        except shrunk.ShrunkError as error:
            raise StepsError(str(error)) from None
        rows_by_name = {f"loop_k_{loop_bench.label(point)}": "Hz/nA" for point in loop_bench.ENDS}
        try:
            signoff = values.table(pathlib.Path(args.signoff) / "spec" / "values.csv", rows_by_name, loop.NETLIST)
        except values.ValuesError as error:
            raise StepsError(str(error)) from None
        for corner in CORNERS:
            source = pathlib.Path(args.signoff) / "spec" / "loop" / f"{corner}_temp_{TEMPERATURE}"
            found = {}
            for step, divider in STEPS.items():
                folder = pathlib.Path(args.out) / f"{corner}_temp_{TEMPERATURE}_{step}"
                found[step] = printed(run(source, folder, {"step_div": divider, **SELECTOR}), names)
            repeats(corner, found["normal"], signoff)
            agreements = compare(corner, found["normal"], found["quarter"])
            table += rows(corner, agreements)
            failing += [item.row for item in agreements if not item.met]
    except StepsError as error:
        print(f"loop steps ERROR: {error}", file=sys.stderr)
        return 2

    text = [f"# generated by make loop-steps (python -m pallet_pixel.analysis.loop_steps) at {made_at};",
            f"# the 1 and 30 nA points of the loop bench at T / {STEPS['normal']} and T / {STEPS['quarter']}; "
            "a + after the commit marks local changes",
            "\t".join(HEADER), *("\t".join(line) for line in table)]
    pathlib.Path(args.table).write_text("\n".join(text) + "\n")
    print("\n".join(text))
    if failing:
        print("loop steps MISS: " + ", ".join(failing))
        return 1
    print("loop steps PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
