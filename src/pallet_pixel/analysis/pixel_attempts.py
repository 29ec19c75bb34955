"""The budgets of one pixel sizing attempt from its run: python -m pallet_pixel.analysis.pixel_attempts --set SET."""

import argparse
import pathlib
import sys
from dataclasses import dataclass

from .. import build, loop_bench
from . import headroom, loop, values
from .results import LOOP_SPREAD_PCT, LOOP_TIME_S, ResultsError, read_report

CONFIG = "signoff/attempts/pfm_pixel.toml"
RUN_PREFIX = "pfm_pixel-"
NETLIST = "layout"

# the sizing issue's budgets beside those of the headroom and loop checks
K_SPREAD_PCT = 4.0
CHARGE_PC = (2.7, 3.3)
CHARGE_CORNER = "tt"
ST_CURRENT_UA = 4.0
VL_SHIFT_MV = 10.0

K_ROWS = {point: f"loop_k_{point}na" for point in loop_bench.POINTS}
LOOP_ROWS = {**{row: "Hz/nA" for row in K_ROWS.values()}, "loop_period_spread": "%",
             "loop_time_per_period": "s"}
ST_ROWS = {"st_high_threshold": "V", "st_low_threshold": "V", "st_hysteresis": "V", "st_vl_shift": "mV",
           "st_fall_current": "uA"}
# printed beside the loop, no budget: OUTI drives the gate of Mx
DELAY_ROWS = {"delay_t_wait": "ns"}


class AttemptError(Exception):
    pass


def run_folder(build_dir: pathlib.Path, name: str) -> pathlib.Path:
    return build_dir / "signoff" / f"{RUN_PREFIX}{name}"


def k_spread(ks: dict[int, float]) -> float:
    """The greatest k over the least, less 1, in %: the loop bench's own k_spread_pct."""
    if len(ks) < 2:
        raise AttemptError(f"k spread needs two points or more, got {len(ks)}")
    figures = list(ks.values())
    if min(figures) <= 0:
        raise AttemptError(f"k of {min(figures):g} Hz/nA is not positive")
    return 100 * (max(figures) / min(figures) - 1)


def charge_pc(k: float) -> float:
    """C_total * dV in pC from k in Hz/nA: one period moves Iph / f = 1 / k of charge."""
    if not k > 0:
        raise AttemptError(f"k of {k:g} Hz/nA is not positive")
    return 1000 / k


@dataclass(frozen=True)
class Budget:
    what: str
    bound: str
    value: float
    text: str
    where: str
    met: bool


def _place(key: tuple[str, float]) -> str:
    return f"{key[0]}, {key[1]:g} C"


def _worst(figures: dict, pick=max) -> tuple[tuple[str, float], float]:
    """The key of the greatest (or least) figure, the first of equal ones, and the figure."""
    if not figures:
        raise AttemptError("no figures to choose from")
    key = pick(figures, key=lambda item: figures[item])
    return key, figures[key]


def _rows(path, units: dict[str, str], corners) -> dict[str, dict[tuple[str, float], float]]:
    try:
        table = values.table(path, units, NETLIST)
        return {row: loop.by_temperature(table[row], corners, {}, row) for row in units}
    except (values.ValuesError, loop.LoopError) as error:
        raise AttemptError(str(error)) from None


def budgets(path, supplies: dict[str, float]) -> tuple[list[Budget], dict]:
    """Each budget's worst figure, and the tables behind them."""
    corners = [corner for corner, vdd in supplies.items() if vdd == loop.VDD]
    try:
        headrooms = headroom.read(path, supplies)
        joins = loop.join(path, supplies)
        agreements = loop.convergence(path, list(supplies))
    except (headroom.HeadroomError, loop.LoopError) as error:
        raise AttemptError(str(error)) from None
    loop_rows = _rows(path, LOOP_ROWS, list(supplies))
    st_rows = _rows(path, {**ST_ROWS, **DELAY_ROWS}, list(supplies))
    places = [(corner, temperature) for corner in corners for temperature in loop.TEMPERATURES]
    for row, found in {**loop_rows, **st_rows}.items():
        lacking = [_place(place) for place in places if place not in found]
        if lacking:
            raise AttemptError(f"{row}: no figure at {', '.join(lacking)}")

    spreads = {place: k_spread({point: loop_rows[row][place] for point, row in K_ROWS.items()})
               for place in places}
    charges = {(place, point): charge_pc(loop_rows[row][place])
               for place in places if place[0] == CHARGE_CORNER for point, row in K_ROWS.items()}
    if not charges:
        raise AttemptError(f"no loop figures at {CHARGE_CORNER}")

    found = []
    for vdd, (bound, _) in headroom.BUDGETS.items():
        least = headroom.worst(headrooms, vdd)
        key = least.condition
        found.append(Budget(f"headroom at {vdd:g} V", f"at least {bound:g} V", least.margin,
                            f"{least.margin:+.3f} V", f"{key.corner}, {key.temp:g} C", least.margin >= bound - 1e-9))
    furthest = loop.worst_join(joins)
    row, margin = furthest.worst
    found.append(Budget(f"VPD maximum of the loop against VH ({loop.PEAK_ROWS[row]})",
                        f"within {1000 * loop.VH_BUDGET_V:g} mV either way", margin, f"{1000 * margin:+.1f} mV",
                        _place((furthest.corner, furthest.temperature)), abs(margin) <= loop.VH_BUDGET_V + 1e-9))
    key, value = _worst(loop_rows["loop_period_spread"])
    found.append(Budget("period spread", f"at most {LOOP_SPREAD_PCT:g}%", value, f"{value:.3f}%", _place(key),
                        value <= LOOP_SPREAD_PCT))
    key, value = _worst(spreads)
    found.append(Budget("k spread over the four points", f"at most {K_SPREAD_PCT:g}%", value, f"{value:.2f}%",
                        _place(key), value <= K_SPREAD_PCT))
    low, high = CHARGE_PC
    for pick, sense in ((min, "least"), (max, "greatest")):
        (place, point), value = _worst(charges, pick)
        found.append(Budget(f"C_total * dV at {CHARGE_CORNER}, {sense}", f"{low:g} to {high:g} pC", value,
                            f"{value:.3f} pC ({1000 / value:.1f} Hz/nA)", f"{_place(place)}, {point} nA",
                            low <= value <= high))
    key, value = _worst(loop_rows["loop_time_per_period"])
    converged = all(item.met for item in agreements)
    found.append(Budget("cost of one period at T / " + str(loop_bench.STEP_DIV),
                        f"at most {LOOP_TIME_S:g} s, at a step that converges", value,
                        f"{value:.2f} s, quarter step {'agrees' if converged else 'DISAGREES'}", _place(key),
                        value <= LOOP_TIME_S and converged))
    key, value = _worst(st_rows["st_fall_current"])
    found.append(Budget("ST current on the falling branch", f"at most {ST_CURRENT_UA:g} uA", value,
                        f"{value:.2f} uA", _place(key), value <= ST_CURRENT_UA))
    key, value = _worst(st_rows["st_vl_shift"])
    found.append(Budget("VL shift between 1 and 30 nA", f"at most {VL_SHIFT_MV:g} mV", value, f"{value:.2f} mV",
                        _place(key), value <= VL_SHIFT_MV))
    return found, {"headrooms": headrooms, "joins": joins, "loop": loop_rows, "st": st_rows, "spreads": spreads,
                   "agreements": agreements}


def inputs_text(report: dict, name: str) -> str:
    """The run's input digests of the attempt's own files and the benches."""
    inputs = sorted(report.get("inputs", {}).items())
    kept = [(path, digest) for path, digest in inputs
            if path.startswith(f"build/attempts/{name}/") or path.startswith("benches/")]
    if not kept:
        raise AttemptError(f"the run's inputs hold no file of build/attempts/{name} or benches")
    return ", ".join(f"{path} {digest[:12]}" for path, digest in kept)


def table(build_dir: pathlib.Path, name: str, limits=headroom.LIMITS) -> list[str]:
    run = run_folder(build_dir, name)
    try:
        report = read_report(run)
        supplies = headroom.corner_supplies(limits)
    except (ResultsError, headroom.HeadroomError) as error:
        raise AttemptError(str(error)) from None
    found, tables = budgets(run / "spec" / "values.csv", supplies)
    target = "attempt-" + name.replace("headroom_1v6_", "headroom-")
    lines = [f"Run: make {target} (`signoff run {CONFIG} -D set={name}`, signoff {report.get('version', '?')}, "
             f"verdict {report.get('verdict', '?')}; inputs by sha256: {inputs_text(report, name)})", "",
             "| budget | bound | worst | at | met |", "|---|---|---|---|---|"]
    for item in found:
        lines.append(f"| {item.what} | {item.bound} | {item.text} | {item.where} | {'yes' if item.met else 'no'} |")

    lines += ["", "| VDD (V) | corner | temp (C) | VH (V) | 1 uA point (V) | headroom (V) |", "|---|---|---|---|---|---|"]
    for item in tables["headrooms"]:
        key = item.condition
        lines.append(f"| {key.vdd:g} | {key.corner} | {key.temp:g} | {item.vh:.4f} | {item.point:.4f} "
                     f"| {item.margin:+.4f} |")

    loop_rows, st_rows = tables["loop"], tables["st"]
    lines += ["", "| corner | temp (C) | " + " | ".join(f"k {point} nA" for point in K_ROWS)
              + " | k spread (%) | period spread (%) | VH (V) | VPD max - VH (mV) | lowest max - VH (mV) "
              "| VL shift (mV) | ST current (uA) | T_wait (ns) | s per period |", "|---" * 15 + "|"]
    for item in tables["joins"]:
        key = (item.corner, item.temperature)
        ks = " | ".join(f"{loop_rows[row][key]:.1f}" for row in K_ROWS.values())
        lines.append(f"| {item.corner} | {item.temperature:g} | {ks} | {tables['spreads'][key]:.2f} "
                     f"| {loop_rows['loop_period_spread'][key]:.3f} | {item.vh:.4f} "
                     f"| {1000 * item.margin('loop_vpd_max'):+.1f} | {1000 * item.margin('loop_vpd_max_lowest'):+.1f} "
                     f"| {st_rows['st_vl_shift'][key]:.2f} | {st_rows['st_fall_current'][key]:.2f} "
                     f"| {st_rows['delay_t_wait'][key]:.1f} "
                     f"| {loop_rows['loop_time_per_period'][key]:.2f} |")
    missed = [item.what for item in found if not item.met]
    lines += ["", "Every budget is met." if not missed else "Missed: " + "; ".join(missed) + "."]
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m pallet_pixel.analysis.pixel_attempts")
    parser.add_argument("--set", required=True, help="the attempt, variants/attempts/SET.yaml")
    parser.add_argument("--build", default=str(build.ROOT / "build"))
    parser.add_argument("--limits", default=str(headroom.LIMITS), help="the limits file that gives each corner's VDD")
    args = parser.parse_args(argv)
    try:
        lines = table(pathlib.Path(args.build), args.set, args.limits)
    except AttemptError as error:
        print(f"pixel attempts: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
