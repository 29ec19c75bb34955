"""The loop bench's convergence check, its VPD maximum against the ST's VH, its supply current against a hand
estimate, and its cost per period.

python -m pallet_pixel.analysis.loop check --values VALUES.csv   (make loop)
python -m pallet_pixel.analysis.loop cost                        (the loop bench's post, in $SIGNOFF_DIR)
"""

import argparse
import math
import os
import pathlib
import re
import sys
from dataclasses import dataclass

from . import headroom, values
from .. import build, loop_bench, variant

NETLIST = "layout"
TEMPERATURES = (27.0, 37.0)
VDD = 1.8
CONVERGENCE_CORNER = "tt"
QUARTER = {"step_div": 4.0 * loop_bench.STEP_DIV, "ends_only": 1.0}

# convergence bounds between the bench's step and a quarter of it
K_BOUND_PCT = 0.5
VPD_BOUND_V = 0.002
# The spread bound is absolute. A partial firing (PX4) spreads the periods by
# percent, while four regular periods agree within a few hundredths of a percent.
SPREAD_BOUND_PCT = 0.1

# the loop's VPD maximum against the ST's DC VH, either way (PX3)
VH_BUDGET_V = 0.020

VH_ROW = "st_high_threshold"
PEAK_ROWS = {"loop_vpd_max": "highest VPD maximum", "loop_vpd_max_lowest": "lowest VPD maximum"}

# The 10 nA point alone at 1.6 V against the ST's VH at 1.6 V. The plan states
# the budget at 1.8 V, so a miss here is printed and gates nothing.
LOW_VDD = 1.6
LOW_VH_ROW = "st_high_threshold_1v6"
LOW_PEAK_ROWS = {f"loop_vpd_max_{loop_bench.SUPPLY_POINT}na_1v6": f"VPD maximum at {loop_bench.SUPPLY_POINT} nA"}
LONE = {"vdd": LOW_VDD, "lone_point": float(loop_bench.SUPPLY_POINT)}

# each compared figure: the row at the bench's step, the row at the quarter step,
# its unit, and how the two are compared
COMPARED = tuple(
    (f"{kind}_{point}na", f"{kind}_{point}na_quarter", unit, rule)
    for point in loop_bench.ENDS
    for kind, unit, rule in (("loop_k", "Hz/nA", "relative"), ("loop_period_spread", "%", "spread"),
                             ("loop_vpd_max", "V", "vpd"), ("loop_vpd_min", "V", "vpd")))
BOUNDS = {"relative": (K_BOUND_PCT, "%"), "spread": (SPREAD_BOUND_PCT, " points"), "vpd": (1000 * VPD_BOUND_V, " mV")}


class LoopError(Exception):
    pass


# where columns

def settings(where: str, corners) -> tuple[str, dict[str, float]]:
    """The corner of a where column and each of its NAME=number settings."""
    corner, *rest = where.split()
    if corner not in corners:
        raise LoopError(f"where {where!r}: corner {corner!r} is not one of {', '.join(corners)}")
    found = {}
    for setting in rest:
        key, equals, text = setting.partition("=")
        if not equals or not key or key in found:
            raise LoopError(f"where {where!r}: {setting!r} is not a NAME=number setting")
        try:
            found[key] = float(text)
        except ValueError:
            raise LoopError(f"where {where!r}: {setting!r} is not a number") from None
        if not math.isfinite(found[key]):
            raise LoopError(f"where {where!r}: {setting!r} is not finite")
    if "temp" not in found:
        raise LoopError(f"where {where!r}: no temp=")
    return corner, found


def by_temperature(places: dict[str, float], corners, extra: dict[str, float], row: str) -> dict[tuple[str, float], float]:
    """The figure of one row by (corner, temperature), taking only the places whose other settings are `extra`."""
    found = {}
    for where, figure in places.items():
        corner, given = settings(where, corners)
        temperature = given.pop("temp")
        if given != extra:
            raise LoopError(f"{row} at {where!r}: expected the settings {_settings_text(extra)}")
        found[(corner, temperature)] = figure
    return found


def _settings_text(extra: dict[str, float]) -> str:
    return " ".join(f"{key}={value:g}" for key, value in sorted(extra.items())) or "temp= alone"


def _require(found: dict, row: str, corners, temperatures=TEMPERATURES) -> None:
    lacking = [f"{corner} {temperature:g} C" for corner in corners for temperature in temperatures
               if (corner, temperature) not in found]
    if lacking:
        raise LoopError(f"{row}: no figure at {', '.join(lacking)}")


# convergence

@dataclass(frozen=True)
class Agreement:
    row: str
    temperature: float
    normal: float
    quarter: float
    rule: str

    @property
    def difference(self) -> float:
        """In the unit of the bound: % of the normal k, percentage points, or mV."""
        if self.rule == "relative":
            return 100 * (self.quarter - self.normal) / self.normal
        if self.rule == "spread":
            return self.quarter - self.normal
        return 1000 * (self.quarter - self.normal)

    @property
    def met(self) -> bool:
        return abs(self.difference) <= BOUNDS[self.rule][0] + 1e-9


def convergence(path, corners) -> list[Agreement]:
    units = {}
    for normal, quarter, unit, _ in COMPARED:
        units[normal] = units[quarter] = unit
    rows = _table(path, units)
    agreements = []
    for normal, quarter, _, rule in COMPARED:
        at_normal = _at_corner(by_temperature(rows[normal], corners, {}, normal), CONVERGENCE_CORNER)
        at_quarter = _at_corner(by_temperature(rows[quarter], corners, QUARTER, quarter), CONVERGENCE_CORNER)
        _require(at_normal, normal, [CONVERGENCE_CORNER])
        _require(at_quarter, quarter, [CONVERGENCE_CORNER])
        for temperature in TEMPERATURES:
            key = (CONVERGENCE_CORNER, temperature)
            agreements.append(Agreement(normal, temperature, at_normal[key], at_quarter[key], rule))
    return agreements


def _at_corner(found: dict, corner: str) -> dict:
    return {key: figure for key, figure in found.items() if key[0] == corner}


def _table(path, units: dict[str, str]) -> dict[str, dict[str, float]]:
    try:
        return values.table(path, units, NETLIST)
    except values.ValuesError as error:
        raise LoopError(str(error)) from None


# the VPD maximum against VH

@dataclass(frozen=True)
class Join:
    corner: str
    temperature: float
    vh: float
    peaks: dict[str, float]

    def margin(self, row: str) -> float:
        return self.peaks[row] - self.vh

    @property
    def worst(self) -> tuple[str, float]:
        """The peak row furthest from VH and its margin; the first of equal ones."""
        row = max(self.peaks, key=lambda name: abs(self.margin(name)))
        return row, self.margin(row)


def join(path, supplies: dict[str, float]) -> list[Join]:
    """The four points' VPD maxima against VH at 1.8 V."""
    return _join(path, supplies, VH_ROW, {}, PEAK_ROWS, {})


def join_low(path, supplies: dict[str, float]) -> list[Join]:
    """The 10 nA point's VPD maximum against VH, both at 1.6 V, at each corner of 1.8 V."""
    return _join(path, supplies, LOW_VH_ROW, {"vdd": LOW_VDD}, LOW_PEAK_ROWS, LONE)


def _join(path, supplies: dict[str, float], vh_row: str, vh_settings: dict[str, float],
          peak_rows: dict[str, str], peak_settings: dict[str, float]) -> list[Join]:
    corners = [corner for corner, vdd in supplies.items() if vdd == VDD]
    if not corners:
        raise LoopError(f"no corner at {VDD:g} V")
    rows = _table(path, {vh_row: "V", **{row: "V" for row in peak_rows}})
    vh = by_temperature(rows[vh_row], supplies, vh_settings, vh_row)
    _require(vh, vh_row, corners)
    peaks = {}
    for row in peak_rows:
        peaks[row] = by_temperature(rows[row], supplies, peak_settings, row)
        _require(peaks[row], row, corners)
    return [Join(corner, temperature, vh[(corner, temperature)],
                 {row: peaks[row][(corner, temperature)] for row in peak_rows})
            for corner in corners for temperature in TEMPERATURES]


def worst_join(joins: list[Join]) -> Join:
    """The condition whose VPD maximum lies furthest from VH; the first of equal ones."""
    if not joins:
        raise LoopError("no join")
    return max(joins, key=lambda item: abs(item.worst[1]))


# the supply current at 10 nA against a hand estimate at tt, 27 C

SUPPLY_ROW = f"loop_supply_current_{loop_bench.SUPPLY_POINT}na"
SUPPLY_PLACE = "tt temp=27"
# The rows of the other benches that the estimate takes, with their units, and
# the where column of each; the charge bench runs at both supplies.
SUPPLY_INPUTS = {SUPPLY_ROW: ("uA", SUPPLY_PLACE),
                 f"loop_k_{loop_bench.SUPPLY_POINT}na": ("Hz/nA", SUPPLY_PLACE),
                 "st_fall_mean_current": ("uA", SUPPLY_PLACE),
                 "charge_mean_current": ("uA", f"{SUPPLY_PLACE} vdd={VDD:g}"),
                 "delay_td_fall": ("ns", SUPPLY_PLACE),
                 "delay_driver_resistance": ("Ohm", SUPPLY_PLACE)}
SUPPLY_TOLERANCE = 0.25
# the electrode load in series, and the gate oxide of the 1.8 V devices (tox 4.15 nm)
ELECTRODE_OHM = 10e3
ELECTRODE_F = 1e-9
COX_F_PER_UM2 = 8.3e-15


@dataclass(frozen=True)
class Supply:
    """The mean supply current of the loop at one point, the hand estimate and the bench's figure.

    The charging path delivers exactly Iph on average, because VPD returns to
    where it started each period. The ST draws its DC current of the falling
    branch for nearly the whole period, and each pulse charges the electrode's
    1 nF through 10 kOhm for T_pulse = Td_f + C_total dV / I0_avg, with
    C_total dV = Iph / f. The plates on inverter 1's output swing once a period.
    """

    bench_ua: float
    iph_na: float
    k_hz_per_na: float
    st_mean_ua: float
    i0_mean_ua: float
    td_fall_ns: float
    driver_ohm: float
    plates_pf: float
    vdd: float = VDD

    @property
    def frequency(self) -> float:
        return self.k_hz_per_na * self.iph_na

    @property
    def pulse_s(self) -> float:
        return 1e-9 * self.td_fall_ns + 1e-9 * self.iph_na / self.frequency / (1e-6 * self.i0_mean_ua)

    @property
    def electrode_c(self) -> float:
        tau = (ELECTRODE_OHM + self.driver_ohm) * ELECTRODE_F
        return ELECTRODE_F * self.vdd * (1 - math.exp(-self.pulse_s / tau))

    @property
    def plates_c(self) -> float:
        return 1e-12 * self.plates_pf * self.vdd

    @property
    def hand_ua(self) -> float:
        return 1e-3 * self.iph_na + self.st_mean_ua + 1e6 * self.frequency * (self.electrode_c + self.plates_c)

    @property
    def error(self) -> float:
        """The hand figure off the bench, as a share of the bench."""
        return (self.hand_ua - self.bench_ua) / self.bench_ua

    @property
    def met(self) -> bool:
        return abs(self.error) <= SUPPLY_TOLERANCE + 1e-9


def plates_pf(base: variant.Variant) -> float:
    """Gate area of the MOS loads on inverter 1's output at the oxide's capacitance."""
    area = sum(device.w * device.l * device.nf for device in (base.delay_cell.mc1, base.delay_cell.mc2))
    return 1e12 * COX_F_PER_UM2 * area


def supply(path, base_path=build.VARIANT) -> Supply:
    figures = {}
    for row, (unit, where) in SUPPLY_INPUTS.items():
        try:
            figures.update(values.read(path, {row: unit}, where, NETLIST))
        except values.ValuesError as error:
            raise LoopError(str(error)) from None
    try:
        base = variant.load(base_path)
    except (OSError, variant.VariantError) as error:
        raise LoopError(f"{base_path}: {error}") from None
    return Supply(figures[SUPPLY_ROW], float(loop_bench.SUPPLY_POINT), figures[f"loop_k_{loop_bench.SUPPLY_POINT}na"],
                  figures["st_fall_mean_current"], figures["charge_mean_current"], figures["delay_td_fall"],
                  figures["delay_driver_resistance"], plates_pf(base))


def supply_lines(item: Supply) -> list[str]:
    share = {"Iph through the charging path": 1e-3 * item.iph_na, "ST, falling branch": item.st_mean_ua,
             "electrode": 1e6 * item.frequency * item.electrode_c, "load plates": 1e6 * item.frequency * item.plates_c}
    return ([f"Supply current at {item.iph_na:g} nA, {SUPPLY_PLACE.replace(' temp=', ', ')} C, "
             f"f {item.frequency:.1f} Hz, T_pulse {1e9 * item.pulse_s:.1f} ns, "
             f"electrode {1e12 * item.electrode_c:.2f} pC a pulse"]
            + [f"  {name:<30} {value:.4f} uA" for name, value in share.items()]
            + [f"  {'hand':<30} {item.hand_ua:.4f} uA",
               f"  {'bench':<30} {item.bench_ua:.4f} uA",
               f"hand off the bench by {100 * item.error:+.1f}% (tolerance {100 * SUPPLY_TOLERANCE:g}%): "
               f"{'met' if item.met else 'FAIL'}"])


# the report

def agreement_lines(agreements: list[Agreement], bounds: dict, width: int) -> tuple[list[str], list[str]]:
    """The table of a convergence check, rows padded to width, and a line for each miss."""
    lines = [f"{'row':<{width}} temp C  normal       quarter      difference   bound        verdict"]
    failing = []
    for item in agreements:
        bound, unit = bounds[item.rule]
        verdict = "met" if item.met else "FAIL"
        lines.append(f"{item.row:<{width}} {item.temperature:6g}  {item.normal:<12.6g} {item.quarter:<12.6g} "
                     f"{item.difference:+.4f}{unit:<7} {bound:g}{unit:<8} {verdict}")
        if not item.met:
            failing.append(f"{item.row} at {item.temperature:g} C moved {item.difference:+.4f}{unit} "
                           f"(bound {bound:g}{unit})")
    return lines, failing


def report(agreements: list[Agreement], joins: list[Join], low_joins: list[Join],
           current: Supply) -> tuple[list[str], list[str], list[str], list[str]]:
    """The printed lines, the misses that fail (convergence, supply estimate) and the VH misses at 1.8 V and
    at 1.6 V, which are printed only."""
    lines = [f"Convergence at {CONVERGENCE_CORNER}: T / {loop_bench.STEP_DIV} against T / {QUARTER['step_div']:g}"]
    table, failing = agreement_lines(agreements, BOUNDS, 26)
    lines += table
    lines += ["", f"VPD maximum of the loop against the ST's DC VH at {VDD:g} V",
              "corner  temp C  VH V     highest max V  minus VH mV  lowest max V  minus VH mV"]
    for item in joins:
        high, low = item.peaks["loop_vpd_max"], item.peaks["loop_vpd_max_lowest"]
        lines.append(f"{item.corner:<7} {item.temperature:6g}  {item.vh:.4f}   {high:.4f}         "
                     f"{1000 * item.margin('loop_vpd_max'):+7.1f}      {low:.4f}        "
                     f"{1000 * item.margin('loop_vpd_max_lowest'):+7.1f}")
    furthest = worst_join(joins)
    row, margin = furthest.worst
    met = abs(margin) <= VH_BUDGET_V + 1e-9
    lines += ["", f"worst: the {PEAK_ROWS[row]} {1000 * margin:+.1f} mV from VH at {furthest.corner}, "
              f"{furthest.temperature:g} C; budget {1000 * VH_BUDGET_V:g} mV either way: {'met' if met else 'UNMET'}"]
    unmet = [] if met else [f"the {PEAK_ROWS[row]} {1000 * margin:+.1f} mV from VH at {furthest.corner}, "
                            f"{furthest.temperature:g} C against {1000 * VH_BUDGET_V:g} mV"]

    (low_row, low_name), = LOW_PEAK_ROWS.items()
    lines += ["", f"{low_name[0].upper()}{low_name[1:]} against the ST's DC VH, both at {LOW_VDD:g} V",
              "corner  temp C  VH V     max V    minus VH mV"]
    for item in low_joins:
        lines.append(f"{item.corner:<7} {item.temperature:6g}  {item.vh:.4f}   {item.peaks[low_row]:.4f}   "
                     f"{1000 * item.margin(low_row):+7.1f}")
    furthest = worst_join(low_joins)
    margin = furthest.margin(low_row)
    met = abs(margin) <= VH_BUDGET_V + 1e-9
    lines += ["", f"worst at {LOW_VDD:g} V: the {low_name} {1000 * margin:+.1f} mV from VH at {furthest.corner}, "
              f"{furthest.temperature:g} C; budget {1000 * VH_BUDGET_V:g} mV either way: {'met' if met else 'MISS'}"]
    missed = [] if met else [f"the {low_name} {1000 * margin:+.1f} mV from VH at {furthest.corner}, "
                             f"{furthest.temperature:g} C, {LOW_VDD:g} V against {1000 * VH_BUDGET_V:g} mV"]

    lines += ["", *supply_lines(current)]
    if not current.met:
        failing.append(f"the hand supply current at {current.iph_na:g} nA is {100 * current.error:+.1f}% off the "
                       f"bench (tolerance {100 * SUPPLY_TOLERANCE:g}%)")
    return lines, failing, unmet, missed


# the cost per period, read from the bench's own log

ANALYSIS_TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.M)
SIMULATED = re.compile(r"^simulated_periods = (\S+)\s*$", re.M)


def cost(log: pathlib.Path) -> tuple[float, float]:
    """ngspice's analysis time of the whole run and the periods it simulated.

    rusage prints the time summed over every analysis of the run, so the
    last line is the whole.
    """
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise LoopError(f"{log}: {error.strerror}") from error
    times, periods = ANALYSIS_TIME.findall(text), SIMULATED.findall(text)
    if not times:
        raise LoopError(f"{log}: no 'Total analysis time' line")
    if len(periods) != 1:
        raise LoopError(f"{log}: {len(periods)} simulated_periods lines, expected one")
    try:
        seconds, count = float(times[-1]), float(periods[0])
    except ValueError:
        raise LoopError(f"{log}: {times[-1]!r} or {periods[0]!r} is not a number") from None
    if not (math.isfinite(seconds) and seconds > 0 and math.isfinite(count) and count > 0):
        raise LoopError(f"{log}: analysis time {seconds:g} s over {count:g} periods")
    return seconds, count


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m pallet_pixel.analysis.loop")
    commands = parser.add_subparsers(dest="command", required=True)
    check = commands.add_parser("check", help="the convergence check and the VPD maximum against VH")
    check.add_argument("--values", required=True, help="values.csv of the pfm_pixel signoff run")
    check.add_argument("--limits", default=str(headroom.LIMITS), help="the limits file that gives each corner's VDD")
    check.add_argument("--variant", default=str(build.VARIANT), help="the variant that sizes the delay cell's plates")
    spent = commands.add_parser("cost", help="analysis seconds per simulated period of one run")
    spent.add_argument("--log", default=None, help="the run's log (default $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)

    if args.command == "cost":
        folder = os.environ.get("SIGNOFF_DIR")
        if args.log is None and not folder:
            print("loop cost ERROR: no --log and no SIGNOFF_DIR", file=sys.stderr)
            return 2
        try:
            seconds, count = cost(pathlib.Path(args.log or pathlib.Path(folder) / "run.log"))
        except LoopError as error:
            print(f"loop cost ERROR: {error}", file=sys.stderr)
            return 2
        print(f"analysis_s = {seconds:.6g}")
        print(f"analysis_s_per_period = {seconds / count:.6g}")
        return 0

    try:
        supplies = headroom.corner_supplies(args.limits)
        agreements = convergence(args.values, list(supplies))
        joins = join(args.values, supplies)
        low_joins = join_low(args.values, supplies)
        current = supply(args.values, args.variant)
        lines, failing, unmet, missed = report(agreements, joins, low_joins, current)
    except (LoopError, headroom.HeadroomError) as error:
        print(f"loop ERROR: {error}")
        return 2
    print("\n".join(lines))
    print()
    if unmet:
        print("loop UNMET (printed, gates nothing): " + "; ".join(unmet))
    if missed:
        print(f"loop MISS at {LOW_VDD:g} V (printed, gates nothing): " + "; ".join(missed))
    if failing:
        print("loop FAIL: " + "; ".join(failing))
        return 1
    print("loop PASS: the quarter step and the supply estimate agree"
          + (", the VH budget is unmet" if unmet else "") + (f", missed at {LOW_VDD:g} V" if missed else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
