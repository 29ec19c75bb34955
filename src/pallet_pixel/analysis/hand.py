"""Hand calculation of the Schmitt trigger thresholds against the extracted hysteresis bench."""

import argparse
import json
import math
import pathlib
import sys
from dataclasses import asdict, dataclass

from ..cells import schmitt
from . import values
from .fits import (Fit, FitError as HandError, Sweep, around, first_threshold, fit_device, model_library,
                   run_deck, sweep_deck)
from ..variant import Variant, VariantError, load

CORNER = "tt"
TEMPERATURE = 27
WHERE = f"{CORNER} temp={TEMPERATURE}"
NETLIST = "layout"
ROWS = {"vh": "st_high_threshold", "vl": "st_low_threshold", "vhys": "st_hysteresis"}

# Fitted at each fold, the square law puts VL about 30 mV under the extracted
# DC threshold at tt, 27 C and VH about 20 mV over it. 60 mV covers that and
# still fails a halved VL, over 130 mV off.
TOLERANCE = 0.06

NAMES = ("m1", "m2", "m3", "m4", "m5", "m6")
# the devices of each fold
FOLDS = {"vh": ("m1", "m2", "m3", "m4"), "vl": ("m1", "m2", "m4", "m5", "m6")}

# fold iteration
SETTLED = 1e-5
MAX_ROUNDS = 40


@dataclass(frozen=True)
class Thresholds:
    vh: float
    vl: float

    @property
    def vhys(self) -> float:
        return self.vh - self.vl


@dataclass(frozen=True)
class Fold:
    """Both thresholds with the inner node that each one sets: X at VH and Y at VL."""

    vh: float
    x: float
    vl: float
    y: float

    @property
    def thresholds(self) -> Thresholds:
        return Thresholds(self.vh, self.vl)


# thresholds

def high_threshold(vdd: float, m1: Fit, m2: Fit, m3: Fit, m4: Fit) -> tuple[float, float]:
    """VH and X where M2 starts to sink the current that M4 feeds to STO.

    STO is at VDD, M1 and M3 in saturation set X, and M2 carries M4's
    current through M5: beta2 (VH - X - Vt2)^2 = beta4 (VDD - VH - Vt4)^2.
    Where M4 is off, M2 sits at threshold.
    """
    r_n = math.sqrt(m1.beta / m3.beta)
    for r in (math.sqrt(m4.beta / m2.beta), 0.0):
        vh = (vdd - m3.vt + r_n * m1.vt + m2.vt + r * (vdd - m4.vt)) / (1 + r_n + r)
        if r == 0.0 or vdd - vh - m4.vt >= 0:
            break
    return vh, vdd - m3.vt - r_n * (vh - m1.vt)


def low_threshold(vdd: float, m1: Fit, m2: Fit, m4: Fit, m5: Fit, m6: Fit) -> tuple[float, float]:
    """VL and Y where M5 passes as much as the input pair can sink.

    STO is at VSS, so X is too, and M1 and M2 act as one device of their
    summed length, 1 / beta = 1 / beta1 + 1 / beta2. M4 and M6 in saturation
    set Y, and M5 carries the pair's current:
    beta5 (Y - VL - Vt5)^2 = beta_pair (VL - Vt_pair)^2. Where the pair is
    off, M5 sits at threshold.
    """
    pair = Fit(0.0, (m1.vt + m2.vt) / 2, 1 / (1 / m1.beta + 1 / m2.beta))
    r_p = math.sqrt(m4.beta / m6.beta)
    for r in (math.sqrt(pair.beta / m5.beta), 0.0):
        vl = (r_p * (vdd - m4.vt) + m6.vt - m5.vt + r * pair.vt) / (1 + r_p + r)
        if r == 0.0 or vl - pair.vt >= 0:
            break
    return vl, m6.vt + r_p * (vdd - vl - m4.vt)


def high_threshold_equal(vdd: float, r: float, vt: float) -> float:
    return (vdd + r * vt) / (1 + r)


def low_threshold_equal(vdd: float, r: float, vt: float) -> float:
    return r * (vdd - vt) / (1 + r)


def fold(vdd: float, fits: dict[str, dict[str, Fit]]) -> Fold:
    high, low = fits["vh"], fits["vl"]
    vh, x = high_threshold(vdd, high["m1"], high["m2"], high["m3"], high["m4"])
    vl, y = low_threshold(vdd, low["m1"], low["m2"], low["m4"], low["m5"], low["m6"])
    return Fold(vh, x, vl, y)


def thresholds(vdd: float, fits: dict[str, dict[str, Fit]]) -> Thresholds:
    return fold(vdd, fits).thresholds


def thresholds_equal(vdd: float, fits: dict[str, dict[str, Fit]]) -> Thresholds:
    """The textbook forms: M2 and M5 at the threshold of M1 and M4, and no body effect."""
    high, low = fits["vh"], fits["vl"]
    r_n = math.sqrt(high["m1"].beta / high["m3"].beta)
    r_p = math.sqrt(low["m4"].beta / low["m6"].beta)
    return Thresholds(high_threshold_equal(vdd, r_n, high["m1"].vt), low_threshold_equal(vdd, r_p, low["m4"].vt))


def compare(hand: Thresholds, bench: Thresholds, tolerance: float = TOLERANCE) -> list[str]:
    """Each figure off the bench by more than the tolerance; empty when all agree."""
    misses = []
    for label, name in (("VH", "vh"), ("VL", "vl"), ("Vhys", "vhys")):
        ours = getattr(hand, name)
        theirs = getattr(bench, name)
        if not abs(ours - theirs) <= tolerance:
            misses.append(f"{label} hand {ours:.4f} V is {ours - theirs:+.4f} V from bench {theirs:.4f} V")
    return misses


# bench figures

def read_bench(path) -> Thresholds:
    """VH and VL of the extracted hysteresis bench at tt, 27 C from a signoff values.csv."""
    try:
        figures = values.read(path, {row: "V" for row in ROWS.values()}, WHERE, NETLIST)
    except values.ValuesError as error:
        raise HandError(str(error)) from None
    found = {name: figures[row] for name, row in ROWS.items()}
    bench = Thresholds(found["vh"], found["vl"])
    if abs(bench.vhys - found["vhys"]) > 1e-5:
        raise HandError(f"{path}: st_hysteresis {found['vhys']} is not st_high_threshold - st_low_threshold")
    return bench


# device fits

def fit_deck(variant: Variant, library: pathlib.Path) -> str:
    """Every device diode-connected; M1 and M4 keep their body at the source."""
    return sweep_deck("hand fit: the Schmitt trigger's kit devices, diode-connected", schmitt.devices(variant),
                      {"m1", "m4"}, variant.vdd, library, CORNER, TEMPERATURE)


def run_sweep(variant: Variant, runs) -> Sweep:
    return run_deck(fit_deck(variant, model_library()), list(NAMES), variant.vdd, runs)


def solve(sweep: Sweep, vdd: float) -> dict[str, dict[str, Fit]]:
    """Folds, body biases and fits in turn until the folds settle.

    Each device is fitted around the VGS it has at its fold, so a device that
    conducts in weak inversion there gets the square law of that region.
    """
    # A window set by a threshold guess far below the device's Vt sees only
    # leakage, and the fit then walks off, so the first guess is taken from the sweep.
    vh, vl = vdd / 2, vdd / 4
    point = Fold(vh, vh - first_threshold(sweep, "m2"), vl, vl + first_threshold(sweep, "m5"))
    for _ in range(MAX_ROUNDS):
        x, y = point.x, point.y
        windows = {
            "vh": {"m1": (0.0, around(point.vh)),
                   "m2": (x, around(point.vh - x)),
                   "m3": (x, around(vdd - x)),
                   "m4": (0.0, around(vdd - point.vh))},
            "vl": {"m1": (0.0, around(point.vl)),
                   "m2": (0.0, around(point.vl)),
                   "m4": (0.0, around(vdd - point.vl)),
                   "m5": (vdd - y, around(y - point.vl)),
                   "m6": (vdd - y, around(y))},
        }
        fits = {side: {name: fit_device(sweep, name, bias, *window) for name, (bias, window) in devices.items()}
                for side, devices in windows.items()}
        settled = fold(vdd, fits)
        if all(abs(getattr(settled, key) - getattr(point, key)) < SETTLED for key in ("vh", "x", "vl", "y")):
            return fits
        point = settled
    raise HandError(f"folds did not settle in {MAX_ROUNDS} rounds (VH {point.vh:.4f} V, VL {point.vl:.4f} V)")


def read_fits(path) -> dict[str, dict[str, Fit]]:
    path = pathlib.Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise HandError(f"{path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise HandError(f"{path}: not JSON ({error})") from error
    if not isinstance(data, dict) or sorted(data) != sorted(FOLDS):
        raise HandError(f"{path}: expected the fits of the folds {' and '.join(FOLDS)}")
    fits = {}
    for side, names in FOLDS.items():
        group = data[side]
        if not isinstance(group, dict) or sorted(group) != sorted(names):
            raise HandError(f"{path}: {side} needs one entry for each of {', '.join(names)}")
        fits[side] = {}
        for name in names:
            entry = group[name]
            if not isinstance(entry, dict) or sorted(entry) != ["beta", "bias", "vt"]:
                raise HandError(f"{path}: {side}.{name} needs bias, vt and beta")
            for key, value in entry.items():
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise HandError(f"{path}: {side}.{name}.{key} is {value!r}, not a number")
            if entry["beta"] <= 0:
                raise HandError(f"{path}: {side}.{name}.beta must be positive")
            fits[side][name] = Fit(float(entry["bias"]), float(entry["vt"]), float(entry["beta"]))
    return fits


def write_fits(path, fits: dict[str, dict[str, Fit]]) -> None:
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    data = {side: {name: asdict(fit) for name, fit in group.items()} for side, group in fits.items()}
    path.write_text(json.dumps(data, indent=2) + "\n")


# report

def report(variant: Variant, fits: dict[str, dict[str, Fit]], bench: Thresholds) -> tuple[list[str], list[str]]:
    table = schmitt.devices(variant)
    point = fold(variant.vdd, fits)
    lines = [f"Schmitt trigger at {CORNER}, {TEMPERATURE} C, VDD {variant.vdd:g} V"]
    for side, label, node in (("vh", "VH", f"X {point.x:.4f} V"), ("vl", "VL", f"Y {point.y:.4f} V")):
        lines += ["", f"fits at the {label} fold ({node})", "device  kind        |VSB| V   Vt V   beta uA/V^2"]
        for name, fit in fits[side].items():
            device = table[name]
            kind = f"{device.device[:4]} {device.w:g}/{device.l:g}"
            lines.append(f"{name.upper():<7} {kind:<11} {fit.bias:7.3f} {fit.vt:7.3f} {1e6 * fit.beta:11.2f}")

    hand = point.thresholds
    equal = thresholds_equal(variant.vdd, fits)
    lines += ["", "figure  hand V   bench V  hand - bench V"]
    for label, name in (("VH", "vh"), ("VL", "vl"), ("Vhys", "vhys")):
        ours = getattr(hand, name)
        theirs = getattr(bench, name)
        lines.append(f"{label:<7} {ours:7.4f}  {theirs:7.4f}  {ours - theirs:+8.4f}")
    lines += ["", f"textbook forms on the same fits: VH {equal.vh:.4f} V, VL {equal.vl:.4f} V, "
                  f"Vhys {equal.vhys:.4f} V",
              f"tolerance {1e3 * TOLERANCE:.0f} mV on VH, VL and Vhys"]
    return lines, compare(hand, bench)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m pallet_pixel.analysis.hand")
    parser.add_argument("--variant", required=True)
    parser.add_argument("--values", required=True, help="values.csv of the pfm_pixel signoff run")
    parser.add_argument("--fits", help="read Vt and beta from this JSON in place of running ngspice")
    parser.add_argument("--write-fits", help="write the Vt and beta used to this JSON")
    parser.add_argument("--runs", default="build/hand", help="folder for one fresh ngspice run folder per run")
    args = parser.parse_args(argv)

    try:
        variant = load(args.variant)
        bench = read_bench(args.values)
        if args.fits:
            fits = read_fits(args.fits)
        else:
            fits = solve(run_sweep(variant, args.runs), variant.vdd)
        if args.write_fits:
            write_fits(args.write_fits, fits)
        lines, misses = report(variant, fits, bench)
    except (HandError, VariantError) as error:
        print(f"hand check ERROR: {error}")
        return 2

    print("\n".join(lines))
    print()
    if misses:
        print("hand check FAIL: " + "; ".join(misses))
        return 1
    print("hand check PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
