"""The loop bench: the pixel assembled from the drawn cells, an ideal Iph on VPD."""

from .cells import charge_path, delay_cell, schmitt
from .primitives import mim, photodiode
from .variant import Variant

# photocurrent of each point in nA, and the label of its figures
POINTS = (1, 3, 10, 30)
ENDS = (1, 30)
# the point whose mean supply current is measured, and the only one run at 1.6 V
SUPPLY_POINT = 10
# the target pixel's gain in Hz/nA, which sizes every transient
K_TARGET = 340
# The maximum step is T / STEP_DIV. T / 1000 agreed with T / 4000 in k, but one
# firing at T / 4000 stopped 1.3 mV low and spread the 1 nA periods by 0.26%
# (tt, 27 C), past the check's 0.1 points; T / 2000 against T / 8000 passes.
STEP_DIV = 2000
MEASURED = 4
# From VPD = 1.0 V the first rising OUT comes after about 1.3 target periods,
# and the fourth measured period ends by 5.44 at every corner (fs, 30 nA, k
# 326 Hz/nA). 6 target periods leave room for a k down to about 295 Hz/nA
# before a measure fails the run.
STOP_PERIODS = 6.0
VPD_START = 1.0
SOLVER = ".options trtol=1 chgtol=1e-18 reltol=1e-4"

PERIOD_FIGURES = ("k_{p}_hz_per_na", "period_spread_{p}_pct", "vpd_max_{p}_v", "vpd_min_{p}_v",
                  "vpd_swing_least_{p}_v")
SUPPLY_FIGURE = "idd_{p}_ua"
WHOLE_FIGURES = ("linearity_pct", "gain_fit_hz_per_na", "period_spread_worst_pct", "vpd_max_highest_v",
                 "vpd_max_lowest_v", "vpd_min_lowest_v", "vpd_swing_least_v", "k_spread_pct")


def label(point: int) -> str:
    return f"{point}na"


def figures(point: int) -> list[str]:
    names = PERIOD_FIGURES + ((SUPPLY_FIGURE,) if point == SUPPLY_POINT else ())
    return [name.format(p=label(point)) for name in names]


def _greatest(name: str, terms: list[str], least: bool = False) -> list[str]:
    """let lines that leave the greatest (or least) of the terms in `name`; ngspice has no max of two scalars."""
    pick = "lt" if least else "gt"
    other = "ge" if least else "le"
    lines = [f"let {name} = {terms[0]}"]
    for term in terms[1:]:
        lines.append(f"let {name} = ({term} {pick} {name}) * {term} + ({term} {other} {name}) * {name}")
    return lines


def _point(point: int) -> list[str]:
    p = label(point)
    k, spread, high, low, swing = figures(point)[:len(PERIOD_FIGURES)]
    rises = [f"rise_{p}_{index}" for index in range(1, MEASURED + 2)]
    lines = [f"* {point} nA",
             f"alter iph dc = {point}e-9",
             f"tran $&step_{p} $&stop_{p} 0 $&step_{p}"]
    for index, rise in enumerate(rises, 1):
        lines.append(f"meas tran {rise} when v(out)=half_vdd rise={index}")
    periods = [f"period_{p}_{index}" for index in range(1, MEASURED + 1)]
    for index, name in enumerate(periods):
        lines.append(f"let {name} = {rises[index + 1]} - {rises[index]}")
        lines.append(f"meas tran vpd_high_{p}_{index + 1} max v(vpd) from=$&{rises[index]} to=$&{rises[index + 1]}")
        lines.append(f"meas tran vpd_low_{p}_{index + 1} min v(vpd) from=$&{rises[index]} to=$&{rises[index + 1]}")
    lines.append(f"let k_{p}_hz_per_na = {MEASURED} / ({rises[-1]} - {rises[0]}) / {point}")
    lines += _greatest(f"longest_{p}", periods)
    lines += _greatest(f"shortest_{p}", periods, least=True)
    lines.append(f"let {spread} = 100 * (longest_{p} - shortest_{p}) * {MEASURED} / ({rises[-1]} - {rises[0]})")
    lines += _greatest(high, [f"vpd_high_{p}_{index}" for index in range(1, MEASURED + 1)])
    lines += _greatest(low, [f"vpd_low_{p}_{index}" for index in range(1, MEASURED + 1)], least=True)
    for index in range(1, MEASURED + 1):
        lines.append(f"let vpd_swing_{p}_{index} = vpd_high_{p}_{index} - vpd_low_{p}_{index}")
    lines += _greatest(swing, [f"vpd_swing_{p}_{index}" for index in range(1, MEASURED + 1)], least=True)
    if point == SUPPLY_POINT:
        # i(vdd) is negative while the source delivers current
        lines.append(f"meas tran idd_mean_{p} avg i(vdd) from=$&{rises[0]} to=$&{rises[-1]}")
        lines.append(f"let {SUPPLY_FIGURE.format(p=p)} = -1e6 * idd_mean_{p}")
    lines.append(f"let simulated_periods_{p} = stop_{p} * k_{p}_hz_per_na * {point}")
    lines.append(f"print {' '.join(figures(point))}")
    return lines


def order() -> list[int]:
    """The points in the order they run: the ends first, so that they hold the same plots with ends_only."""
    return [*ENDS, *(point for point in POINTS if point not in ENDS)]


def plot(point: int) -> str:
    """The ngspice plot that holds a point's figures; each transient opens the next."""
    return f"tran{order().index(point) + 1}"


def _whole() -> list[str]:
    """The figures over the four points; linearity as the transfer bench's row defines it."""
    ks = {point: f"{plot(point)}.k_{label(point)}_hz_per_na" for point in POINTS}

    def each(index: int) -> list[str]:
        return [f"{plot(point)}.{figures(point)[index]}" for point in POINTS]

    squares = sum(point * point for point in POINTS)
    fit = " + ".join(f"{ks[point]} * {point * point}" for point in POINTS)
    lines = [f"let gain_fit_hz_per_na = ({fit}) / {squares}"]
    # |f - k_fit Iph| / f is |k - k_fit| / k at each point
    lines += _greatest("linearity_pct", [f"100 * abs({ks[point]} - gain_fit_hz_per_na) / {ks[point]}"
                                         for point in POINTS])
    lines += _greatest("period_spread_worst_pct", each(1))
    lines += _greatest("vpd_max_highest_v", each(2))
    lines += _greatest("vpd_max_lowest_v", each(2), least=True)
    lines += _greatest("vpd_min_lowest_v", each(3), least=True)
    lines += _greatest("vpd_swing_least_v", each(4), least=True)
    lines += _greatest("k_highest", list(ks.values()))
    lines += _greatest("k_lowest", list(ks.values()), least=True)
    lines.append("let k_spread_pct = 100 * (k_highest / k_lowest - 1)")
    lines.append(f"print {' '.join(WHOLE_FIGURES)}")
    return lines


def _selection() -> list[str]:
    """let lines that set run_<point> for each point that runs: all four, the ends alone, or one alone."""
    lines = ["* the points that run"]
    for point in POINTS:
        chosen = "(lone_point eq 0)" if point in ENDS else "(lone_point eq 0) * (ends_only eq 0)"
        lines.append(f"let run_{label(point)} = {chosen} + (lone_point eq {point})")
    return lines


def _simulated(points) -> str:
    return " + ".join(f"{plot(point)}.simulated_periods_{label(point)}" for point in points)


def bench(variant: Variant, step_div: int = STEP_DIV) -> str:
    lines = [
        "loop: the pixel loop of the extracted cells at Iph = " + ", ".join(map(str, POINTS)) + " nA",
        f"* Generated by python -m pallet_pixel.build benches from variants/{variant.name}.yaml;",
        "* edit pallet_pixel.loop_bench, not this file.",
        "* Each point is a transient of stop_periods target periods T = 1 / (k_target * Iph)",
        "* with a maximum step of T / step_div. It starts from VPD above every corner's VH,",
        "* so the operating point holds the Schmitt trigger on its falling branch. The time",
        f"* to the first rising OUT at VDD/2 is dropped and the next {MEASURED} periods are",
        "* measured. ends_only = 1 runs the 1 and 30 nA points alone, for the quarter step,",
        "* and lone_point = N runs the N nA point alone, for the rows at another VDD.",
        "* Without these options the solver steps over the flips of the small STO and",
        "* inverter nodes, and k scatters by up to 20% at any practical step.",
        SOLVER,
        f".param k_target = {K_TARGET}",
        f".param step_div = {step_div}",
        f".param stop_periods = {STOP_PERIODS:g}",
        ".param ends_only = 0",
        ".param lone_point = 0",
        ".csparam vdd = {vdd}",
        "* k_target in Hz/A in the control section",
        ".csparam k_target = {k_target * 1e9}",
        ".csparam step_div = {step_div}",
        ".csparam stop_periods = {stop_periods}",
        ".csparam ends_only = {ends_only}",
        ".csparam lone_point = {lone_point}",
        "",
        "vdd vdd 0 {vdd}",
        f"xst vpd sto vdd 0 {schmitt.CELL}",
        f"xcp vdd outi sto vpd 0 {charge_path.CELL}",
        f"xdelay sto out outi vdd 0 {delay_cell.CELL}",
        f"xpd vpd 0 {photodiode.CELL}",
        f"xmim vpd 0 {mim.CELL}",
        "iph vpd 0 1n",
        "xload out 0 electrode",
        f".ic v(vpd)={VPD_START:g}",
        "",
        ".control",
        "set num_threads=1",
        "save vpd out vdd#branch",
        "* times of every point, in the const plot that each transient's plot can read",
        "let half_vdd = 0.5 * vdd",
    ]
    for point in POINTS:
        p = label(point)
        lines += [f"let period_{p} = 1 / (k_target * {point}e-9)",
                  f"let step_{p} = period_{p} / step_div",
                  f"let stop_{p} = stop_periods * period_{p}"]
    lines += _selection()
    for point in order():
        lines += [f"if run_{label(point)}", *_point(point), "end"]
    lines += ["if lone_point eq 0",
              f"let simulated_periods = {_simulated(ENDS)}",
              "if ends_only eq 0",
              *_whole(),
              f"let simulated_periods = simulated_periods + {_simulated(p for p in POINTS if p not in ENDS)}",
              "end",
              "end"]
    for point in POINTS:
        lines += [f"if lone_point eq {point}", f"let simulated_periods = simulated_periods_{label(point)}", "end"]
    lines += [
              "print simulated_periods",
              "rusage time",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"
