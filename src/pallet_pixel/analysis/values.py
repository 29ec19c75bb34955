"""Figures of a signoff spec/values.csv, one row at one corner and netlist each."""

import csv
import math
import pathlib

HEADER = ["row", "where", "value", "unit", "netlist"]


class ValuesError(Exception):
    pass


def read(path, units: dict[str, str], where: str, netlist: str) -> dict[str, float]:
    """The value of each row (mapped to its unit) at `where` from `netlist`; exactly one each.

    Every line must have a finite number, whichever row it holds.
    """
    found: dict[str, list[float]] = {row: [] for row in units}
    for _, row, place, figure, _, source in _lines(path, units):
        if place == where and source == netlist:
            found[row].append(figure)

    values = {}
    for row, figures in found.items():
        if len(figures) != 1:
            count = "no" if not figures else f"{len(figures)}"
            raise ValuesError(f"{path}: {count} {row} row at {where!r} from the {netlist} netlist")
        values[row] = figures[0]
    return values


def table(path, units: dict[str, str], netlist: str) -> dict[str, dict[str, float]]:
    """Every value of each row (mapped to its unit) from `netlist`, by its where column.

    A row with no line from that netlist, or two lines at one place, fails.
    """
    found: dict[str, dict[str, float]] = {row: {} for row in units}
    for number, row, place, figure, _, source in _lines(path, units):
        if source != netlist:
            continue
        if place in found[row]:
            raise ValuesError(f"{path}:{number}: a second {row} row at {place!r}")
        found[row][place] = figure
    for row, places in found.items():
        if not places:
            raise ValuesError(f"{path}: no {row} row from the {netlist} netlist")
    return found


def _lines(path, units: dict[str, str]):
    """(line number, row, where, value, unit, netlist) of each line that holds a row of `units`.

    Every line must have a finite number, and a row of `units` its unit.
    """
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValuesError(f"{path}: {error.strerror}") from error

    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != HEADER:
        found = ",".join(lines[0]) if lines else "nothing"
        raise ValuesError(f"{path}: header is {found!r}, expected {','.join(HEADER)!r}")

    kept = []
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise ValuesError(f"{path}:{number}: expected {len(HEADER)} fields, got {len(fields)}")
        row, place, value, unit, source = fields
        try:
            figure = float(value)
        except ValueError:
            raise ValuesError(f"{path}:{number}: value {value!r} of {row} is not a number") from None
        if not math.isfinite(figure):
            raise ValuesError(f"{path}:{number}: value {value!r} of {row} is not finite")
        if row not in units:
            continue
        if unit != units[row]:
            raise ValuesError(f"{path}:{number}: {row} is in {unit!r}, expected {units[row]}")
        kept.append((number, row, place, figure, unit, source))
    return kept
