"""The transfer bench's convergence check, its dead time at 30 nA against the plan's budget, the period spread of
every point, and its cost per period.

python -m pallet_pixel.analysis.transfer check --values VALUES.csv   (make transfer)
python -m pallet_pixel.analysis.transfer cost                        (the transfer bench's post, in $SIGNOFF_DIR)
"""

import argparse
import os
import pathlib
import sys
import tomllib
from dataclasses import dataclass

from . import headroom, loop, values
from .. import build, transfer_bench
from ..cells import pfm_pixel

CONFIG = build.ROOT / "signoff" / "pfm_pixel.toml"
TEMPERATURES = (27.0, 37.0)
VDD = 1.8
CONVERGENCE_CORNER = "tt"
QUARTER = {"step_div": 4.0 * transfer_bench.STEP_DIV, "ends_only": 1.0}

# convergence bounds between the bench's step and a quarter of it (LR2)
K_BOUND_PCT = 0.5
SPREAD_BOUND_PCT = 0.5
VPD_BOUND_V = 0.002
BOUNDS = {"relative": (K_BOUND_PCT, "%"), "spread": (SPREAD_BOUND_PCT, " points"), "vpd": (1000 * VPD_BOUND_V, " mV")}
COMPARED = tuple(
    (f"transfer_{kind}_{point}na", f"transfer_{kind}_{point}na_quarter", unit, rule)
    for point in transfer_bench.ENDS
    for kind, unit, rule in (("k", "Hz/nA", "relative"), ("period_spread", "%", "spread"),
                             ("vpd_max", "V", "vpd"), ("vpd_min", "V", "vpd")))

# The dead time at 30 nA against the plan's budget (DR7, WR2, LR5). A miss is
# printed and gates nothing, as the loop's VH budget is. The formula counts
# all of the VPD swing over the static Vhys as dead time, though only its
# change with Iph bends the line, which the linearity row judges.
DEAD_POINT = transfer_bench.PULSE_POINT
DEAD_BUDGET_PCT = 2.0
VHYS_ROW = "st_hysteresis"
DEAD_ROWS = {f"transfer_k_{DEAD_POINT}na": "Hz/nA", f"transfer_vpd_fall_{DEAD_POINT}na": "us",
             f"transfer_vpd_max_{DEAD_POINT}na": "V", f"transfer_vpd_min_{DEAD_POINT}na": "V"}

SPREAD_ROWS = {f"transfer_period_spread_{point}na": "%" for point in transfer_bench.POINTS}
# the plan's bound on the spread of the periods of one point, printed
SPREAD_BUDGET_PCT = 1.0
TIME_ROW = "transfer_time_per_period"
TIME_BUDGET_S = 1.0


class TransferError(Exception):
    pass


def pixel_netlist(config=CONFIG) -> str:
    """The netlist that the pixel's benches ran on: its extracted layout, or the schematic while it has none."""
    config = pathlib.Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except OSError as error:
        raise TransferError(f"{config}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise TransferError(f"{config}: not TOML ({error})") from error
    cells = [cell for cell in data.get("cell", []) if isinstance(cell, dict) and cell.get("name") == pfm_pixel.CELL]
    if len(cells) != 1:
        raise TransferError(f"{config}: {len(cells)} [[cell]] tables named {pfm_pixel.CELL}, expected one")
    layout = cells[0].get("layout")
    if not isinstance(layout, str):
        raise TransferError(f"{config}: the {pfm_pixel.CELL} cell has no layout key")
    return "layout" if layout else "schematic"


def _table(path, units: dict[str, str], netlist: str) -> dict[str, dict[str, float]]:
    try:
        return values.table(path, units, netlist)
    except values.ValuesError as error:
        raise TransferError(str(error)) from None


def by_temperature(places: dict[str, float], corners, extra: dict[str, float], row: str) -> dict[tuple[str, float], float]:
    try:
        return loop.by_temperature(places, corners, extra, row)
    except loop.LoopError as error:
        raise TransferError(str(error)) from None


def require(found: dict, row: str, corners) -> None:
    lacking = [f"{corner} {temperature:g} C" for corner in corners for temperature in TEMPERATURES
               if (corner, temperature) not in found]
    if lacking:
        raise TransferError(f"{row}: no figure at {', '.join(lacking)}")


def corners_at_vdd(supplies: dict[str, float]) -> list[str]:
    corners = [corner for corner, vdd in supplies.items() if vdd == VDD]
    if not corners:
        raise TransferError(f"no corner at {VDD:g} V")
    return corners


# convergence

class Agreement(loop.Agreement):
    """The loop's agreement of the two steps, held to this bench's bounds."""

    @property
    def met(self) -> bool:
        return abs(self.difference) <= BOUNDS[self.rule][0] + 1e-9


def convergence(path, corners, netlist: str) -> list[Agreement]:
    units = {}
    for normal, quarter, unit, _ in COMPARED:
        units[normal] = units[quarter] = unit
    rows = _table(path, units, netlist)
    agreements = []
    for normal, quarter, _, rule in COMPARED:
        at_normal = by_temperature(rows[normal], corners, {}, normal)
        at_quarter = by_temperature(rows[quarter], corners, QUARTER, quarter)
        require(at_normal, normal, [CONVERGENCE_CORNER])
        require(at_quarter, quarter, [CONVERGENCE_CORNER])
        for temperature in TEMPERATURES:
            key = (CONVERGENCE_CORNER, temperature)
            agreements.append(Agreement(normal, temperature, at_normal[key], at_quarter[key], rule))
    return agreements


# the dead time at 30 nA

@dataclass(frozen=True)
class DeadTime:
    """T_dead = T - t_fall Vhys / dV: the period less the time VPD would take to fall through the static Vhys."""

    corner: str
    temperature: float
    k_hz_per_na: float
    fall_us: float
    vpd_max: float
    vpd_min: float
    vhys: float

    @property
    def period_us(self) -> float:
        return 1e6 / (self.k_hz_per_na * DEAD_POINT)

    @property
    def swing(self) -> float:
        return self.vpd_max - self.vpd_min

    @property
    def dead_us(self) -> float:
        return self.period_us - self.fall_us * self.vhys / self.swing

    @property
    def share_pct(self) -> float:
        return 100 * self.dead_us / self.period_us

    @property
    def met(self) -> bool:
        return self.share_pct <= DEAD_BUDGET_PCT + 1e-9

    @property
    def outside_fall_pct(self) -> float:
        """The part of the period that VPD does not spend falling, in %: the charge and the flips."""
        return 100 * (self.period_us - self.fall_us) / self.period_us


def dead_times(path, supplies: dict[str, float], netlist: str) -> list[DeadTime]:
    """The dead time at each corner of 1.8 V and each temperature; a condition that either bench lacks fails."""
    corners = corners_at_vdd(supplies)
    rows = _table(path, DEAD_ROWS, netlist)
    figures = {}
    for row in DEAD_ROWS:
        figures[row] = by_temperature(rows[row], supplies, {}, row)
        require(figures[row], row, corners)
    vhys = by_temperature(_table(path, {VHYS_ROW: "V"}, headroom.NETLIST)[VHYS_ROW], supplies, {}, VHYS_ROW)
    require(vhys, VHYS_ROW, corners)
    k, fall, high, low = DEAD_ROWS
    found = []
    for corner in corners:
        for temperature in TEMPERATURES:
            key = (corner, temperature)
            item = DeadTime(corner, temperature, figures[k][key], figures[fall][key], figures[high][key],
                            figures[low][key], vhys[key])
            if not (item.k_hz_per_na > 0 and item.fall_us > 0 and item.swing > 0 and item.vhys > 0):
                raise TransferError(f"{corner} {temperature:g} C: k {item.k_hz_per_na:g} Hz/nA, fall "
                                    f"{item.fall_us:g} us, VPD swing {item.swing:g} V and Vhys {item.vhys:g} V "
                                    "must all be positive")
            found.append(item)
    return found


def worst_dead_time(items: list[DeadTime]) -> DeadTime:
    """The greatest share of the period; the first of equal ones."""
    if not items:
        raise TransferError("no dead time")
    return max(items, key=lambda item: item.share_pct)


# the period spread of every point and the cost per period

def spreads(path, supplies: dict[str, float], netlist: str) -> dict[str, dict[tuple[str, float], float]]:
    corners = corners_at_vdd(supplies)
    rows = _table(path, SPREAD_ROWS, netlist)
    found = {}
    for row in SPREAD_ROWS:
        found[row] = by_temperature(rows[row], supplies, {}, row)
        require(found[row], row, corners)
    return found


def times(path, supplies: dict[str, float], netlist: str) -> dict[tuple[str, float], float]:
    found = by_temperature(_table(path, {TIME_ROW: "s"}, netlist)[TIME_ROW], supplies, {}, TIME_ROW)
    require(found, TIME_ROW, corners_at_vdd(supplies))
    return found


def quarter_times(path, supplies: dict[str, float], netlist: str) -> dict[tuple[str, float], float]:
    row = f"{TIME_ROW}_quarter"
    found = by_temperature(_table(path, {row: "s"}, netlist)[row], supplies, QUARTER, row)
    require(found, row, [CONVERGENCE_CORNER])
    return found


# the report

def report(netlist: str, agreements: list[Agreement], deads: list[DeadTime],
           spread: dict[str, dict[tuple[str, float], float]], cost: dict[tuple[str, float], float],
           cost_quarter: dict[tuple[str, float], float]) -> tuple[list[str], list[str], list[str]]:
    """The printed lines, the convergence misses, which fail, and the dead-time miss, which is printed only."""
    lines = [f"Transfer bench on the pixel's {netlist} netlist",
             "",
             f"Convergence at {CONVERGENCE_CORNER}: T / {transfer_bench.STEP_DIV} against T / {QUARTER['step_div']:g}"]
    table, failing = loop.agreement_lines(agreements, BOUNDS, 29)
    lines += table

    lines += ["", f"Dead time at {DEAD_POINT} nA, T - t_fall * Vhys / dV, against {DEAD_BUDGET_PCT:g}% of T",
              "corner  temp C  T us      fall us   T - fall %  dV V     Vhys V   dV - Vhys mV  T_dead us  share %  verdict"]
    for item in deads:
        lines.append(f"{item.corner:<7} {item.temperature:6g}  {item.period_us:<9.3f} {item.fall_us:<9.3f} "
                     f"{item.outside_fall_pct:<11.3f} {item.swing:.4f}   {item.vhys:.4f}   "
                     f"{1000 * (item.swing - item.vhys):+8.1f}      {item.dead_us:+9.3f}  {item.share_pct:+7.3f}  "
                     f"{'met' if item.met else 'FAIL'}")
    worst = worst_dead_time(deads)
    lines += ["", f"worst: {worst.share_pct:+.3f}% of the {DEAD_POINT} nA period at {worst.corner}, "
              f"{worst.temperature:g} C; budget {DEAD_BUDGET_PCT:g}%: {'met' if worst.met else 'UNMET'}"]
    unmet = [] if worst.met else [f"the dead time at {DEAD_POINT} nA is {worst.share_pct:.3f}% of the period at "
                                  f"{worst.corner}, {worst.temperature:g} C against {DEAD_BUDGET_PCT:g}%"]

    keys = [(item.corner, item.temperature) for item in deads]
    lines += ["", "Period spread of each point, %",
              "corner  temp C  " + "  ".join(f"{point:>6g}" for point in transfer_bench.POINTS)]
    for key in keys:
        lines.append(f"{key[0]:<7} {key[1]:6g}  "
                     + "  ".join(f"{spread[f'transfer_period_spread_{point}na'][key]:6.3f}"
                                 for point in transfer_bench.POINTS))
    highest = max(((row, key) for row, found in spread.items() for key in found), key=lambda pair: spread[pair[0]][pair[1]])
    value = spread[highest[0]][highest[1]]
    lines += ["", f"widest: {value:.3f}% in {highest[0]} at {highest[1][0]}, {highest[1][1]:g} C; "
              f"the plan's {SPREAD_BUDGET_PCT:g}%: {'within' if value <= SPREAD_BUDGET_PCT + 1e-9 else 'outside'}"]

    # ngspice times the run on the wall clock, so a loaded machine reads high; the
    # cost is printed here and judged by its own row
    slowest = max(keys, key=lambda key: cost[key])
    within = cost[slowest] <= TIME_BUDGET_S + 1e-9
    lines += ["", f"Cost per simulated period at T / {transfer_bench.STEP_DIV}: highest {cost[slowest]:.3f} s at "
              f"{slowest[0]}, {slowest[1]:g} C, {'within' if within else 'over'} the plan's {TIME_BUDGET_S:g} s",
              f"at T / {QUARTER['step_div']:g} ({CONVERGENCE_CORNER}): "
              + ", ".join(f"{cost_quarter[key]:.3f} s at {key[1]:g} C" for key in sorted(cost_quarter))]
    return lines, failing, unmet


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m pallet_pixel.analysis.transfer")
    commands = parser.add_subparsers(dest="command", required=True)
    check = commands.add_parser("check", help="the convergence check, the dead time and the period spreads")
    check.add_argument("--values", required=True, help="values.csv of the pfm_pixel signoff run")
    check.add_argument("--limits", default=str(headroom.LIMITS), help="the limits file that gives each corner's VDD")
    check.add_argument("--config", default=str(CONFIG), help="the configuration that says whether the pixel is drawn")
    spent = commands.add_parser("cost", help="analysis seconds per simulated period of one run")
    spent.add_argument("--log", default=None, help="the run's log (default $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)

    if args.command == "cost":
        folder = os.environ.get("SIGNOFF_DIR")
        if args.log is None and not folder:
            print("transfer cost ERROR: no --log and no SIGNOFF_DIR", file=sys.stderr)
            return 2
        try:
            seconds, count = loop.cost(pathlib.Path(args.log or pathlib.Path(folder) / "run.log"))
        except loop.LoopError as error:
            print(f"transfer cost ERROR: {error}", file=sys.stderr)
            return 2
        print(f"analysis_s = {seconds:.6g}")
        print(f"analysis_s_per_period = {seconds / count:.6g}")
        return 0

    try:
        supplies = headroom.corner_supplies(args.limits)
        netlist = pixel_netlist(args.config)
        agreements = convergence(args.values, list(supplies), netlist)
        deads = dead_times(args.values, supplies, netlist)
        spread = spreads(args.values, supplies, netlist)
        cost = times(args.values, supplies, netlist)
        cost_quarter = quarter_times(args.values, supplies, netlist)
        lines, failing, unmet = report(netlist, agreements, deads, spread, cost, cost_quarter)
    except (TransferError, headroom.HeadroomError) as error:
        print(f"transfer ERROR: {error}")
        return 2
    print("\n".join(lines))
    print()
    if unmet:
        print("transfer UNMET (printed, gates nothing): " + "; ".join(unmet))
    if failing:
        print("transfer FAIL: " + "; ".join(failing))
        return 1
    print("transfer PASS: the quarter step agrees" + (", the dead-time budget is unmet" if unmet else
                                                       " and the dead time is within budget"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
