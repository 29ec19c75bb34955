"""The transfer bench: the whole pixel at ten photocurrents, probed at its ports only."""

from .cells import pfm_pixel
from .loop_bench import K_TARGET, SOLVER, VPD_START, _greatest
from .variant import Variant

# photocurrent of each point in nA
POINTS = (1, 2, 3, 5, 7, 10, 14, 20, 25, 30)
ENDS = (1, 30)
SUPPLY_POINT = 20
PULSE_POINT = 30
# The loop bench's rule on the same cells: T / 2000 against T / 8000 holds k,
# the period spread and the VPD extremes at both ends (make transfer).
STEP_DIV = 2000
MEASURED = 3
# From VPD = 1.0 V the first rising OUT comes after about 1.3 periods. On the
# pixel's schematic the third measured period ended by 4.14 target periods at
# 1.8 V (ss, 37 C) and by 4.44 at 2.0 V (tt, k 314 Hz/nA), so 5 leave room for
# a k about 12% lower before a measure fails the run.
STOP_PERIODS = 5.0

PERIOD_FIGURES = ("k_{p}_hz_per_na", "period_spread_{p}_pct", "vpd_max_{p}_v", "vpd_min_{p}_v")
SUPPLY_FIGURES = ("idd_{p}_ua",)
PULSE_FIGURES = ("duty_{p}_pct", "pulse_{p}_us", "vpd_fall_{p}_us", "vpd_rise_{p}_us")
WHOLE_FIGURES = ("linearity_pct", "gain_hz_per_na")


def label(point: int) -> str:
    return f"{point}na"


def figures(point: int) -> list[str]:
    names = PERIOD_FIGURES
    if point == SUPPLY_POINT:
        names += SUPPLY_FIGURES
    if point == PULSE_POINT:
        names += PULSE_FIGURES
    return [name.format(p=label(point)) for name in names]


def order() -> list[int]:
    """The points in the order they run: the ends first, so that they hold the same plots with ends_only."""
    return [*ENDS, *(point for point in POINTS if point not in ENDS)]


def plot(point: int) -> str:
    """The ngspice plot that holds a point's figures; each transient opens the next."""
    return f"tran{order().index(point) + 1}"


def _pulses(p: str, rises: list[str]) -> list[str]:
    """OUT's time above VDD/2 and VPD's fall and rise times over the measured periods."""
    lines = []
    widths = []
    for index, rise in enumerate(rises[:-1], 1):
        lines.append(f"meas tran drop_{p}_{index} when v(out)=half_vdd fall=1 td=$&{rise}")
        lines.append(f"let width_{p}_{index} = drop_{p}_{index} - {rise}")
        widths.append(f"width_{p}_{index}")
    high = " + ".join(widths)
    lines.append(f"let duty_{p}_pct = 100 * ({high}) / ({rises[-1]} - {rises[0]})")
    lines.append(f"let pulse_{p}_us = 1e6 * ({high}) / {MEASURED}")

    # VPD turns at its top once in each measured period, just after the charge
    tops = [f"top_{p}_{index}" for index in range(1, MEASURED + 1)]
    for index, top in enumerate(tops):
        lines.append(f"meas tran {top} max_at v(vpd) from=$&{rises[index]} to=$&{rises[index + 1]}")
    falls, climbs = [], []
    for index in range(1, MEASURED):
        bottom = f"bottom_{p}_{index}"
        lines.append(f"meas tran {bottom} min_at v(vpd) from=$&{tops[index - 1]} to=$&{tops[index]}")
        lines.append(f"let fall_{p}_{index} = {bottom} - {tops[index - 1]}")
        lines.append(f"let climb_{p}_{index} = {tops[index]} - {bottom}")
        falls.append(f"fall_{p}_{index}")
        climbs.append(f"climb_{p}_{index}")
    lines.append(f"let vpd_fall_{p}_us = 1e6 * ({' + '.join(falls)}) / {len(falls)}")
    lines.append(f"let vpd_rise_{p}_us = 1e6 * ({' + '.join(climbs)}) / {len(climbs)}")
    return lines


def measurements(point: int) -> list[str]:
    """The control lines that follow a point's transient and print its figures."""
    p = label(point)
    k, spread, high, low = figures(point)[:len(PERIOD_FIGURES)]
    rises = [f"rise_{p}_{index}" for index in range(1, MEASURED + 2)]
    lines = [f"meas tran {rise} when v(out)=half_vdd rise={index}" for index, rise in enumerate(rises, 1)]
    periods = [f"period_{p}_{index}" for index in range(1, MEASURED + 1)]
    for index, name in enumerate(periods):
        lines.append(f"let {name} = {rises[index + 1]} - {rises[index]}")
    lines.append(f"let {k} = {MEASURED} / ({rises[-1]} - {rises[0]}) / {point}")
    lines += _greatest(f"longest_{p}", periods)
    lines += _greatest(f"shortest_{p}", periods, least=True)
    lines.append(f"let {spread} = 100 * (longest_{p} - shortest_{p}) * {MEASURED} / ({rises[-1]} - {rises[0]})")
    # A measure prints its own name, so the figures take other names, and only
    # the print line below gives them: a failed measure must leave no figure.
    lines.append(f"meas tran highest_{p} max v(vpd) from=$&{rises[0]} to=$&{rises[-1]}")
    lines.append(f"meas tran lowest_{p} min v(vpd) from=$&{rises[0]} to=$&{rises[-1]}")
    lines.append(f"let {high} = highest_{p}")
    lines.append(f"let {low} = lowest_{p}")
    if point == SUPPLY_POINT:
        # i(vdd) is negative while the source delivers current
        lines.append(f"meas tran idd_mean_{p} avg i(vdd) from=$&{rises[0]} to=$&{rises[-1]}")
        lines.append(f"let idd_{p}_ua = -1e6 * idd_mean_{p}")
    if point == PULSE_POINT:
        lines += _pulses(p, rises)
    lines.append(f"let simulated_periods_{p} = stop_{p} * {k} * {point}")
    lines.append(f"print {' '.join(figures(point))}")
    return lines


def _point(point: int) -> list[str]:
    p = label(point)
    return [f"* {point} nA",
            f"alter iph dc = {point}e-9",
            f"tran $&step_{p} $&stop_{p} 0 $&step_{p}",
            *measurements(point)]


def whole() -> list[str]:
    """The least-squares slope through the origin over every point, and the largest |f - k Iph| / f."""
    ks = {point: f"{plot(point)}.k_{label(point)}_hz_per_na" for point in POINTS}
    squares = sum(point * point for point in POINTS)
    fit = " + ".join(f"{ks[point]} * {point * point}" for point in POINTS)
    lines = [f"let gain_hz_per_na = ({fit}) / {squares}"]
    # |f - k Iph| / f is |k_point - k| / k_point at each point
    lines += _greatest("linearity_pct", [f"(100 * abs({ks[point]} - gain_hz_per_na) / {ks[point]})"
                                         for point in POINTS])
    lines.append(f"print {' '.join(WHOLE_FIGURES)}")
    return lines


def _simulated(points) -> str:
    return " + ".join(f"{plot(point)}.simulated_periods_{label(point)}" for point in points)


def bench(variant: Variant, step_div: int = STEP_DIV) -> str:
    lines = [
        "transfer: the whole pixel at Iph = " + ", ".join(map(str, POINTS)) + " nA",
        f"* Generated by python -m pallet_pixel.build benches from variants/{variant.name}.yaml;",
        "* edit pallet_pixel.transfer_bench, not this file.",
        "* Each point is a transient of stop_periods target periods T = 1 / (k_target * Iph)",
        "* with a maximum step of T / step_div. It starts from VPD above every corner's VH,",
        "* so the operating point holds the Schmitt trigger on its falling branch. The time",
        f"* to the first rising OUT at VDD/2 is dropped and the next {MEASURED} periods are",
        "* measured. Only the pixel's ports are probed, because a planted layout fault",
        "* labels no other net. ends_only = 1 runs the 1 and 30 nA points alone, for the",
        "* quarter step.",
        SOLVER,
        f".param k_target = {K_TARGET}",
        f".param step_div = {step_div}",
        f".param stop_periods = {STOP_PERIODS:g}",
        ".param ends_only = 0",
        ".csparam vdd = {vdd}",
        "* k_target in Hz/A in the control section",
        ".csparam k_target = {k_target * 1e9}",
        ".csparam step_div = {step_div}",
        ".csparam stop_periods = {stop_periods}",
        ".csparam ends_only = {ends_only}",
        "",
        "vdd vdd 0 {vdd}",
        f"xpix vdd 0 out vpd {pfm_pixel.CELL}",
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
    lines.append("* the points that run")
    for point in POINTS:
        chosen = "1" if point in ENDS else "(ends_only eq 0)"
        lines.append(f"let run_{label(point)} = {chosen}")
    for point in order():
        lines += [f"if run_{label(point)}", *_point(point), "end"]
    lines += [f"let simulated_periods = {_simulated(ENDS)}",
              "if ends_only eq 0",
              *whole(),
              f"let simulated_periods = simulated_periods + {_simulated(p for p in POINTS if p not in ENDS)}",
              "end",
              "print simulated_periods",
              "rusage time",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"
