"""Headroom of the charging path (its 1 uA point minus the ST's VH) from a signoff values.csv."""

import argparse
import pathlib
import sys
import tomllib
from dataclasses import dataclass

from . import values

ROOT = pathlib.Path(__file__).resolve().parents[3]
LIMITS = ROOT / "signoff" / "pfm_pixel.limits.toml"
NETLIST = "layout"

VH_ROWS = ("st_high_threshold", "st_high_threshold_1v6")
POINT_ROW = "charge_1ua_point"

# Least headroom at the worst corner in V, by VDD, and whether a miss fails the
# command. The specification binds 1.8 V only, so a miss at 1.6 V is printed
# as MISS and gates nothing, like a stretch row.
BUDGETS = {1.8: (0.2, True), 1.6: (0.15, False)}


class HeadroomError(Exception):
    pass


@dataclass(frozen=True)
class Condition:
    vdd: float
    corner: str
    temp: float

    def __str__(self) -> str:
        return f"{self.corner} {self.temp:g} C {self.vdd:g} V"


@dataclass(frozen=True)
class Headroom:
    condition: Condition
    vh: float
    point: float

    @property
    def margin(self) -> float:
        return self.point - self.vh


def corner_supplies(path=LIMITS) -> dict[str, float]:
    """The VDD of each [[corner]] of a limits file."""
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise HeadroomError(f"{path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise HeadroomError(f"{path}: not TOML ({error})") from error
    corners = data.get("corner")
    if not isinstance(corners, list) or not corners:
        raise HeadroomError(f"{path}: no [[corner]] table")
    supplies = {}
    for corner in corners:
        name, vdd = corner.get("name"), corner.get("vdd")
        if not isinstance(name, str) or isinstance(vdd, bool) or not isinstance(vdd, (int, float)):
            raise HeadroomError(f"{path}: a [[corner]] without a name and a numeric vdd: {corner!r}")
        supplies[name] = float(vdd)
    return supplies


def condition(where: str, supplies: dict[str, float]) -> Condition:
    """The corner, temperature and VDD of a where column such as 'fs temp=37 vdd=1.6'.

    A where without vdd= is at the corner's own supply.
    """
    corner, *settings = where.split()
    if corner not in supplies:
        raise HeadroomError(f"where {where!r}: corner {corner!r} is not one of {', '.join(supplies)}")
    found = {}
    for setting in settings:
        key, equals, text = setting.partition("=")
        if not equals or key not in ("temp", "vdd") or key in found:
            raise HeadroomError(f"where {where!r}: {setting!r} is not a temp= or vdd= setting")
        try:
            found[key] = float(text)
        except ValueError:
            raise HeadroomError(f"where {where!r}: {setting!r} is not a number") from None
    if "temp" not in found:
        raise HeadroomError(f"where {where!r}: no temp=")
    return Condition(found.get("vdd", supplies[corner]), corner, found["temp"])


def by_condition(rows: dict[str, dict[str, float]], supplies: dict[str, float]) -> dict[Condition, float]:
    """One figure per condition from one or more rows of the same figure."""
    found: dict[Condition, tuple[str, float]] = {}
    for row, places in rows.items():
        for where, figure in places.items():
            key = condition(where, supplies)
            if key in found:
                raise HeadroomError(f"{key}: given by both {found[key][0]} and {row}")
            found[key] = (row, figure)
    return {key: figure for key, (_, figure) in found.items()}


def join(vh: dict[Condition, float], point: dict[Condition, float]) -> list[Headroom]:
    """The headroom at each condition; a condition that one bench lacks fails."""
    lacking = [f"{key} has no VH" for key in _ordered(set(point) - set(vh))]
    lacking += [f"{key} has no 1 uA point" for key in _ordered(set(vh) - set(point))]
    if lacking:
        raise HeadroomError("; ".join(lacking))
    return [Headroom(key, vh[key], point[key]) for key in _ordered(vh)]


def _ordered(keys) -> list[Condition]:
    return sorted(keys, key=lambda key: (-key.vdd, key.corner, key.temp))


def worst(headrooms: list[Headroom], vdd: float) -> Headroom:
    """The least headroom at one VDD; the first of equal ones."""
    at_vdd = [headroom for headroom in headrooms if headroom.condition.vdd == vdd]
    if not at_vdd:
        raise HeadroomError(f"no figures at VDD {vdd:g} V")
    return min(at_vdd, key=lambda headroom: headroom.margin)


def read(path, supplies: dict[str, float]) -> list[Headroom]:
    units = {row: "V" for row in VH_ROWS + (POINT_ROW,)}
    try:
        rows = values.table(path, units, NETLIST)
    except values.ValuesError as error:
        raise HeadroomError(str(error)) from None
    vh = by_condition({row: rows[row] for row in VH_ROWS}, supplies)
    point = by_condition({POINT_ROW: rows[POINT_ROW]}, supplies)
    return join(vh, point)


def report(headrooms: list[Headroom]) -> tuple[list[str], list[str], list[str]]:
    """The printed lines, the misses that fail and the misses that are printed only."""
    lines = ["corner  temp C  VDD V  VH V     1 uA point V  headroom V"]
    for headroom in headrooms:
        key = headroom.condition
        lines.append(f"{key.corner:<7} {key.temp:6g}  {key.vdd:5g}  {headroom.vh:.4f}   {headroom.point:.4f}"
                     f"        {headroom.margin:+.4f}")
    lines.append("")
    failing, printed = [], []
    for vdd, (budget, gates) in BUDGETS.items():
        least = worst(headrooms, vdd)
        met = least.margin >= budget - 1e-9
        verdict = "met" if met else ("FAIL" if gates else "MISS")
        lines.append(f"worst at {vdd:g} V: {least.margin:+.4f} V at {least.condition.corner}, "
                     f"{least.condition.temp:g} C; budget {budget:g} V: {verdict}")
        if not met:
            miss = f"{least.margin:+.4f} V at {least.condition} against {budget:g} V"
            (failing if gates else printed).append(miss)
    return lines, failing, printed


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m pallet_pixel.analysis.headroom")
    parser.add_argument("--values", required=True, help="values.csv of the pfm_pixel signoff run")
    parser.add_argument("--limits", default=str(LIMITS), help="the limits file that gives each corner's VDD")
    args = parser.parse_args(argv)

    try:
        headrooms = read(args.values, corner_supplies(args.limits))
        lines, failing, printed = report(headrooms)
    except HeadroomError as error:
        print(f"headroom ERROR: {error}")
        return 2

    print("\n".join(lines))
    print()
    if printed:
        print("headroom MISS (printed, gates nothing): " + "; ".join(printed))
    if failing:
        print("headroom FAIL: " + "; ".join(failing))
        return 1
    print("headroom PASS" + (" at 1.8 V" if printed else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
