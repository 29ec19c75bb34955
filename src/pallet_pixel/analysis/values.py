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
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValuesError(f"{path}: {error.strerror}") from error

    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != HEADER:
        found = ",".join(lines[0]) if lines else "nothing"
        raise ValuesError(f"{path}: header is {found!r}, expected {','.join(HEADER)!r}")

    found: dict[str, list[float]] = {row: [] for row in units}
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
        if row not in found or place != where or source != netlist:
            continue
        if unit != units[row]:
            raise ValuesError(f"{path}:{number}: {row} is in {unit!r}, expected {units[row]}")
        found[row].append(figure)

    values = {}
    for row, figures in found.items():
        if len(figures) != 1:
            count = "no" if not figures else f"{len(figures)}"
            raise ValuesError(f"{path}: {count} {row} row at {where!r} from the {netlist} netlist")
        values[row] = figures[0]
    return values
