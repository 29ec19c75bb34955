"""Hand calculation of the Schmitt trigger thresholds against the extracted hysteresis bench."""

import argparse
import json
import math
import pathlib
import sys
from dataclasses import asdict, dataclass

from ..cells import schmitt
from . import values
from .fits import (Fit, FitError as HandError, Sweep, above, around, first_threshold, fit_device, model_library,
                   run_deck, sweep_deck)
from ..variant import Variant, VariantError, load

CORNER = "tt"
TEMPERATURE = 27
WHERE = f"{CORNER} temp={TEMPERATURE}"
NETLIST = "layout"
ROWS = {"vh": "st_high_threshold", "vl": "st_low_threshold", "vhys": "st_hysteresis"}

# Taking M2 and M5 at threshold leaves the hand VL about 40 mV low and Vhys
# 50 mV high. 60 mV covers that and still fails a halved VL, 117 mV off.
TOLERANCE = 0.06

NAMES = ("m1", "m2", "m3", "m4", "m5", "m6")

# trip point iteration
SETTLED = 1e-5
MAX_ROUNDS = 40


@dataclass(frozen=True)
class Thresholds:
    vh: float
    vl: float

    @property
    def vhys(self) -> float:
        return self.vh - self.vl


# thresholds

def high_threshold(vdd: float, beta1: float, beta3: float, vt1: float, vt2: float, vt3: float) -> float:
    """VH where M1 in saturation carries the current of M3, with M2 at threshold."""
    # the textbook (VDD + r Vt) / (1 + r) is the case of equal thresholds
    r = math.sqrt(beta1 / beta3)
    return (vdd + r * vt1 + vt2 - vt3) / (1 + r)


def low_threshold(vdd: float, beta4: float, beta6: float, vt4: float, vt5: float, vt6: float) -> float:
    """VL where M4 in saturation carries the current of M6, with M5 at threshold."""
    r = math.sqrt(beta4 / beta6)
    return (r * (vdd - vt4) + vt6 - vt5) / (1 + r)


def high_threshold_equal(vdd: float, r: float, vt: float) -> float:
    return (vdd + r * vt) / (1 + r)


def low_threshold_equal(vdd: float, r: float, vt: float) -> float:
    return r * (vdd - vt) / (1 + r)


def thresholds(vdd: float, fits: dict[str, Fit]) -> Thresholds:
    vt = {name: fit.vt for name, fit in fits.items()}
    return Thresholds(
        high_threshold(vdd, fits["m1"].beta, fits["m3"].beta, vt["m1"], vt["m2"], vt["m3"]),
        low_threshold(vdd, fits["m4"].beta, fits["m6"].beta, vt["m4"], vt["m5"], vt["m6"]))


def thresholds_equal(vdd: float, fits: dict[str, Fit]) -> Thresholds:
    """The textbook forms, with the Vt of M1 and M4 for every device and so no body effect."""
    r_n = math.sqrt(fits["m1"].beta / fits["m3"].beta)
    r_p = math.sqrt(fits["m4"].beta / fits["m6"].beta)
    return Thresholds(high_threshold_equal(vdd, r_n, fits["m1"].vt), low_threshold_equal(vdd, r_p, fits["m4"].vt))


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


def solve(sweep: Sweep, vdd: float) -> dict[str, Fit]:
    """Trip points, body biases and fits in turn until the trip points settle."""
    # A window set by a threshold guess far below the device's Vt sees only
    # leakage, and the fit then walks off, so the first guess is taken from the sweep.
    vt = {name: first_threshold(sweep, name) for name in NAMES}
    trip = Thresholds(vdd / 2, vdd / 4)
    for _ in range(MAX_ROUNDS):
        x = trip.vh - vt["m2"]
        y = trip.vl + vt["m5"]
        # body bias and VGS window of each device at the trip points
        windows = {
            "m1": (0.0, around(trip.vh)),
            "m2": (x, above(vt["m2"])),
            "m3": (x, around(vdd - x)),
            "m4": (0.0, around(vdd - trip.vl)),
            "m5": (vdd - y, above(vt["m5"])),
            "m6": (vdd - y, around(y)),
        }
        fits = {name: fit_device(sweep, name, bias, *window) for name, (bias, window) in windows.items()}
        vt = {name: fit.vt for name, fit in fits.items()}
        settled = thresholds(vdd, fits)
        if abs(settled.vh - trip.vh) < SETTLED and abs(settled.vl - trip.vl) < SETTLED:
            return fits
        trip = settled
    raise HandError(f"trip points did not settle in {MAX_ROUNDS} rounds (VH {trip.vh:.4f} V, VL {trip.vl:.4f} V)")


def read_fits(path) -> dict[str, Fit]:
    path = pathlib.Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise HandError(f"{path}: {error.strerror}") from error
    except json.JSONDecodeError as error:
        raise HandError(f"{path}: not JSON ({error})") from error
    if not isinstance(data, dict) or sorted(data) != sorted(NAMES):
        raise HandError(f"{path}: expected one entry for each of {', '.join(NAMES)}")
    fits = {}
    for name in NAMES:
        entry = data[name]
        if not isinstance(entry, dict) or sorted(entry) != ["beta", "bias", "vt"]:
            raise HandError(f"{path}: {name} needs bias, vt and beta")
        for key, value in entry.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise HandError(f"{path}: {name}.{key} is {value!r}, not a number")
        if entry["beta"] <= 0:
            raise HandError(f"{path}: {name}.beta must be positive")
        fits[name] = Fit(float(entry["bias"]), float(entry["vt"]), float(entry["beta"]))
    return fits


def write_fits(path, fits: dict[str, Fit]) -> None:
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({name: asdict(fit) for name, fit in fits.items()}, indent=2) + "\n")


# report

def report(variant: Variant, fits: dict[str, Fit], bench: Thresholds) -> tuple[list[str], list[str]]:
    table = schmitt.devices(variant)
    lines = [f"Schmitt trigger at {CORNER}, {TEMPERATURE} C, VDD {variant.vdd:g} V",
             "", "device  kind        |VSB| V   Vt V   beta uA/V^2"]
    for name in NAMES:
        device = table[name]
        fit = fits[name]
        kind = f"{device.device[:4]} {device.w:g}/{device.l:g}"
        lines.append(f"{name.upper():<7} {kind:<11} {fit.bias:7.3f} {fit.vt:7.3f} {1e6 * fit.beta:11.2f}")

    hand = thresholds(variant.vdd, fits)
    equal = thresholds_equal(variant.vdd, fits)
    lines += ["", "figure  hand V   bench V  hand - bench V"]
    for label, name in (("VH", "vh"), ("VL", "vl"), ("Vhys", "vhys")):
        ours = getattr(hand, name)
        theirs = getattr(bench, name)
        lines.append(f"{label:<7} {ours:7.4f}  {theirs:7.4f}  {ours - theirs:+8.4f}")
    lines += ["", f"equal thresholds, Vt of M1 and M4: VH {equal.vh:.4f} V, VL {equal.vl:.4f} V, "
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
