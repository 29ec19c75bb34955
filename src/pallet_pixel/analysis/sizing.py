"""Hand sizing of the pixel against the extracted benches at tt, 27 C."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from ..cells import charge_path
from . import values
from .fits import Fit, FitError, Sweep, around, fit_device, model_library, run_deck, sweep_deck
from ..variant import Variant, VariantError, load

CORNER = "tt"
TEMPERATURE = 27
NETLIST = "layout"

# the ST's VL to its highest VH, as in the charge bench
WINDOW = (0.30, 0.87)
VPD_STEP = 0.002
ONE_MICROAMP = 1e-6
NEAR_VH = 0.8

SETTLED = 1e-4
MAX_ROUNDS = 60
BISECTIONS = 60


class SizingError(Exception):
    pass


@dataclass(frozen=True)
class Figure:
    """One figure of the comparison; `relative` tolerances are a share of the bench value."""

    name: str
    row: str
    unit: str
    hand: float
    tolerance: float
    relative: bool

    def miss(self, bench: float) -> str | None:
        off = self.hand - bench
        allowed = self.tolerance * abs(bench) if self.relative else self.tolerance
        if abs(off) <= allowed:
            return None
        return f"{self.name} hand {self.hand:.4g} {self.unit} is {off:+.4g} {self.unit} from bench {bench:.4g} {self.unit}"

    def allowed(self) -> str:
        return f"{100 * self.tolerance:.0f}%" if self.relative else f"{self.tolerance:g} {self.unit}"


# square law of the series pair

def saturated(fit: Fit, vgs: float) -> float:
    overdrive = vgs - fit.vt
    return fit.beta / 2 * overdrive ** 2 if overdrive > 0 else 0.0


def triode(fit: Fit, vgs: float, vds: float) -> float:
    overdrive = vgs - fit.vt
    if overdrive <= 0:
        return 0.0
    if vds >= overdrive:
        return fit.beta / 2 * overdrive ** 2
    return fit.beta * (overdrive - vds / 2) * vds


def middle(vdd: float, vpd: float, mx: Fit, mr: Fit) -> float:
    """MID where Mx (saturated, its drain on VDD) and Mr carry the same current, by bisection."""
    low, high = vpd, max(vpd, vdd - mx.vt)
    for _ in range(BISECTIONS):
        mid = (low + high) / 2
        if saturated(mx, vdd - mid) > triode(mr, vdd - vpd, mid - vpd):
            low = mid
        else:
            high = mid
    return (low + high) / 2


def current(sweep: Sweep, vdd: float, vpd: float) -> tuple[float, float]:
    """I0 and MID at one VPD, both gates at VDD.

    Each device is fitted at its own body bias (Mx at MID, Mr at VPD) around
    its own VGS, and MID is solved again until both carry the same current.
    """
    if vdd - vpd <= 0:
        return 0.0, vpd
    mid = (vdd + vpd) / 2
    for _ in range(MAX_ROUNDS):
        mx = fit_device(sweep, "mx", mid, *window(sweep, vdd - mid))
        mr = fit_device(sweep, "mr", vpd, *window(sweep, vdd - vpd))
        settled = middle(vdd, vpd, mx, mr)
        if abs(settled - mid) < SETTLED:
            return saturated(mx, vdd - settled), settled
        # Near cut-off the fit windows move with MID and a full step can
        # swing back and forth, so each step goes half way.
        mid = (mid + settled) / 2
    raise SizingError(f"MID did not settle in {MAX_ROUNDS} rounds at VPD {vpd:.3f} V")


def window(sweep: Sweep, vgs: float) -> tuple[float, float]:
    """The fit window around a VGS, kept inside the swept range."""
    low, high = around(vgs)
    shift = max(0.0, sweep.vgs[0] - low) - max(0.0, high - sweep.vgs[-1])
    return low + shift, high + shift


@dataclass(frozen=True)
class Curve:
    vpd: np.ndarray
    current: np.ndarray

    def mean(self, low: float, high: float) -> float:
        inside = (self.vpd >= low - 1e-9) & (self.vpd <= high + 1e-9)
        return float(np.trapezoid(self.current[inside], self.vpd[inside]) / (high - low))

    def at(self, vpd: float) -> float:
        return float(np.interp(vpd, self.vpd, self.current))

    def falls_to(self, level: float) -> float:
        """The first VPD at which I0 falls to `level`, linear between points."""
        below = np.nonzero(self.current <= level)[0]
        if not len(below) or below[0] == 0:
            raise SizingError(f"I0 does not fall through {level:g} A over the swept VPD")
        k = below[0]
        i0, i1 = self.current[k - 1], self.current[k]
        return float(self.vpd[k - 1] + (i0 - level) / (i0 - i1) * (self.vpd[k] - self.vpd[k - 1]))


def curve(sweep: Sweep, vdd: float) -> Curve:
    """I0 from VPD = 0 up, ending a step past the point where it falls below a tenth of 1 uA."""
    points, currents = [], []
    for vpd in np.round(np.arange(0, vdd + VPD_STEP / 2, VPD_STEP), 6):
        points.append(vpd)
        currents.append(current(sweep, vdd, vpd)[0])
        if vpd > WINDOW[1] and currents[-1] < ONE_MICROAMP / 10:
            break
    return Curve(np.array(points), np.array(currents))


# the comparison: figure, bench row, unit, tolerance and whether it is a share of the bench value

COMPARED = (
    # The square law holds while both devices are well above threshold,
    # over most of VL..VH, so the mean is held within 25%. A halved or
    # doubled I0 is 50% or 100% off.
    ("I0 mean over VL..VH", "charge_mean_current", "uA", 0.25, True),
    # At the 1 uA point Mr is near threshold, where the square law holds
    # only through its local fit. 0.1 V allows for that and still fails a
    # point halved to about 0.55 V.
    ("1 uA point", "charge_1ua_point", "V", 0.1, False),
)


def hand_figures(path: Curve) -> dict[str, float]:
    """The hand value of each compared bench row, in its unit."""
    return {"charge_mean_current": 1e6 * path.mean(*WINDOW), "charge_1ua_point": path.falls_to(ONE_MICROAMP)}


def figures(hand: dict[str, float]) -> list[Figure]:
    return [Figure(name, row, unit, hand[row], tolerance, relative)
            for name, row, unit, tolerance, relative in COMPARED]


def read_bench(path, vdd: float) -> dict[str, float]:
    where = f"{CORNER} temp={TEMPERATURE} vdd={vdd:g}"
    try:
        return values.read(path, {row: unit for _, row, unit, _, _ in COMPARED}, where, NETLIST)
    except values.ValuesError as error:
        raise SizingError(str(error)) from None


def compare(rows: list[Figure], bench: dict[str, float]) -> list[str]:
    return [miss for figure in rows if (miss := figure.miss(bench[figure.row])) is not None]


# device fits

def fit_sweep(variant: Variant, runs) -> Sweep:
    """Mx and Mr diode-connected, each swept over VGS and its reverse body bias."""
    table = charge_path.devices(variant)
    deck = sweep_deck("sizing fit: the charging path's kit devices, diode-connected", table, set(),
                      variant.vdd, model_library(), CORNER, TEMPERATURE)
    return run_deck(deck, list(table), variant.vdd, runs)


def report(variant: Variant, sweep: Sweep, bench: dict[str, float]) -> tuple[list[str], list[str]]:
    rows = figures(hand_figures(curve(sweep, variant.vdd)))
    sizes = variant.charge_path
    lines = [f"Charging path at {CORNER}, {TEMPERATURE} C, VDD {variant.vdd:g} V, both gates at VDD: "
             f"Mx {sizes.mx.w:g}/{sizes.mx.l:g} x{sizes.mx.nf}, Mr {sizes.mr.w:g}/{sizes.mr.l:g} x{sizes.mr.nf}",
             "", "VPD V   MID V   Vt Mx V  Vt Mr V  I0 hand uA"]
    for vpd in (0.0, WINDOW[0], 0.5, NEAR_VH, WINDOW[1], 1.0):
        i0, mid = current(sweep, variant.vdd, vpd)
        mx = fit_device(sweep, "mx", mid, *window(sweep, variant.vdd - mid))
        mr = fit_device(sweep, "mr", vpd, *window(sweep, variant.vdd - vpd))
        lines.append(f"{vpd:5.3f}   {mid:5.3f}   {mx.vt:7.3f}  {mr.vt:7.3f}  {1e6 * i0:10.2f}")
    lines += ["", "figure                 hand       bench      hand - bench  tolerance"]
    for figure in rows:
        theirs = bench[figure.row]
        lines.append(f"{figure.name:<22} {figure.hand:9.4g}  {theirs:9.4g}  {figure.hand - theirs:+12.4g}  "
                     f"{figure.allowed()}")
    return lines, compare(rows, bench)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m pallet_pixel.analysis.sizing")
    parser.add_argument("--variant", required=True)
    parser.add_argument("--values", required=True, help="values.csv of the pfm_pixel signoff run")
    parser.add_argument("--runs", default="build/hand", help="folder for one fresh ngspice run folder per run")
    args = parser.parse_args(argv)

    try:
        variant = load(args.variant)
        bench = read_bench(args.values, variant.vdd)
        lines, misses = report(variant, fit_sweep(variant, args.runs), bench)
    except (SizingError, FitError, VariantError) as error:
        print(f"sizing check ERROR: {error}")
        return 2

    print("\n".join(lines))
    print()
    if misses:
        print("sizing check FAIL: " + "; ".join(misses))
        return 1
    print("sizing check PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
