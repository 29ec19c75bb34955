"""Diode segments of the extracted netlist against the schematic: python -m pallet_pixel.checks.diode_check.

signoff's LVS merges parallel diodes and compares their summed area, but not
their perimeter, and so not the number of segments either. This check stands
in for both: every diode of the schematic must have one extracted diode of
the same model and nodes whose area and perimeter lie within 1%.
"""

import argparse
import pathlib
import re
import sys
from collections import defaultdict

TOLERANCE = 0.01
DIODE = re.compile(r"sky130_fd_pr__diode_\w+")
CONFIGS = ("primitives", "pfm_pixel")


class CheckError(Exception):
    pass


def cards(text: str) -> list[str]:
    """SPICE lines with their + continuations joined, comments dropped."""
    joined: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            joined.append(line.strip())
    return joined


def diodes(path: pathlib.Path, cell: str) -> dict[tuple[str, str, str], list[tuple[float, float]]]:
    """(model, anode, cathode) to the sorted (area, perim) of each diode in the cell's subcircuit."""
    if not path.is_file():
        raise CheckError(f"{path}: missing")
    found = defaultdict(list)
    inside = seen = False
    for card in cards(path.read_text(errors="replace")):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = seen = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "xd":
            models = [word for word in words[1:] if DIODE.fullmatch(word)]
            if not models:
                continue
            model = models[0]
            nodes = words[1:words.index(model)]
            if len(nodes) != 2:
                raise CheckError(f"{path}: {card!r} has {len(nodes)} nodes, a diode has 2")
            values = {}
            for word in words[words.index(model) + 1:]:
                name, equals, value = word.partition("=")
                if not equals:
                    raise CheckError(f"{path}: {card!r}: {word!r} is not name=value")
                try:
                    values[name.lower()] = float(value)
                except ValueError:
                    raise CheckError(f"{path}: {card!r}: {word!r} is not a number") from None
            if "area" not in values or "perim" not in values:
                raise CheckError(f"{path}: {card!r} lacks area or perim")
            found[(model, nodes[0], nodes[1])].append((values["area"], values["perim"]))
    if not seen:
        raise CheckError(f"{path}: no subcircuit {cell}")
    return {key: sorted(values) for key, values in found.items()}


def compare(schematic: dict, extracted: dict, tolerance: float = TOLERANCE) -> list[str]:
    """Each difference as a line; none when every segment matches."""
    if not schematic:
        return ["the schematic has no diode"]
    problems = []
    for key in sorted(set(schematic) | set(extracted)):
        model, anode, cathode = key
        mine, theirs = schematic.get(key, []), extracted.get(key, [])
        if len(mine) != len(theirs):
            problems.append(f"{model} {anode} {cathode}: {len(mine)} in the schematic, {len(theirs)} extracted")
            continue
        for number, ((area, perim), (got_area, got_perim)) in enumerate(zip(mine, theirs)):
            for name, want, got in (("area", area, got_area), ("perim", perim, got_perim)):
                if abs(got - want) > tolerance * abs(want):
                    problems.append(f"{model} {anode} {cathode} segment {number}: {name} {got:g} extracted "
                                    f"against {want:g}")
    return problems


def check_cell(schematic: pathlib.Path, extracted: pathlib.Path, cell: str) -> list[str]:
    return compare(diodes(schematic, cell), diodes(extracted, cell))


def built_jobs(build_dir: pathlib.Path):
    """Each built photodiode cell with its schematic and the netlist signoff extracted."""
    from .. import build
    for name, _, _ in build.cells():
        if name.split("_")[0] != "photodiode":
            continue
        runs = [build_dir / "signoff" / config / "netlists" / f"{name}.spice" for config in CONFIGS]
        present = [path for path in runs if path.is_file()]
        yield name, build_dir / "spice" / f"{name}.spice", present[0] if present else runs[-1]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m pallet_pixel.checks.diode_check")
    parser.add_argument("--built", default="build", help="the build folder after make signoff")
    args = parser.parse_args(argv)
    jobs = list(built_jobs(pathlib.Path(args.built)))
    failed = 0
    for cell, schematic, extracted in jobs:
        try:
            problems = check_cell(schematic, extracted, cell)
        except CheckError as error:
            problems = [f"cannot check: {error}"]
        if problems:
            failed += 1
            for problem in problems:
                print(f"FAIL {cell}: {problem}")
        else:
            print(f"pass {cell}: every diode segment matches in area and perimeter")
    print(f"diode check: {len(jobs) - failed} passed, {failed} failed")
    return 1 if failed or not jobs else 0


if __name__ == "__main__":
    sys.exit(main())
